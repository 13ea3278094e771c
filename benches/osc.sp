osc: the whole vanxo macro oscillating with the bench crystal, low then high range (R4)
* Trapezoidal integration, step T/200, 300 cycles from a motional arm pre-charged to about half of
* the steady amplitude. env = peak-to-peak of V(XI) over the last 20 cycles / over cycles 20 to 40:
* at least 1 means the oscillation is sustained. idd_low_ua: mean supply current of the whole macro
* over the last 20 cycles, low range. duty_pct: mean of CLK_OUT over the last 20 cycles as a share
* of vdd, the one farther from 50 % of the two ranges.
.include ../ip/xo.sp
.include ../ip/ts_ptat.sp
.include ../ip/cfg.sp
.include ../ip/vanxo.sp
.include xtal.sp
* codes: coarse bank at its middle, generator at mid-scale codes (the trim search is not built yet)
.param rng=0 r1x=50 cap_code=4 ofs_code=256 lin_code=0 cub_code=64 t0_code=64 rdy_code=0
* pre-charge: vpre = Vx*(C0 + CL)/C1 for an amplitude Vx at XI, with C0 + CL of about 9 pF
.param vx_pre=0.15
.param vpre={vx_pre*9e-12/6e-15}
.include vanxo_pins.sp
Xc xi 0 xtal_pre r1={r1x} vpre={vpre}
.options method=trap
.control
set num_threads=1
save v(xi) v(clk_out) v(vdd) i(vdd)
let tp = 78.125e-9
tran 0.390625n 23.4375u 0 0.390625n
meas tran e_early pp v(xi) from=1.5625u to=3.125u
meas tran e_late pp v(xi) from=21.875u to=23.4375u
meas tran iavg avg i(vdd) from=21.875u to=23.4375u
meas tran vck avg v(clk_out) from=21.875u to=23.4375u
meas tran vdm avg v(vdd) from=21.875u to=23.4375u
let env_low = e_late/e_early
let idd_low_ua = -iavg*1e6
let duty_low = vck/vdm*100
alterparam rng=1
alterparam r1x=140
reset
tran 0.390625n 23.4375u 0 0.390625n
meas tran h_early pp v(xi) from=1.5625u to=3.125u
meas tran h_late pp v(xi) from=21.875u to=23.4375u
meas tran hck avg v(clk_out) from=21.875u to=23.4375u
let env_high = h_late/h_early
let duty_high = hck/vdm*100
let dl = abs(duty_low - 50)
let dh = abs(duty_high - 50)
let duty_pct = duty_low
if dh > dl
  let duty_pct = duty_high
end
echo "env_low = $&env_low"
echo "env_high = $&env_high"
echo "idd_low_ua = $&idd_low_ua"
echo "duty_pct = $&duty_pct"
.endc
.end
