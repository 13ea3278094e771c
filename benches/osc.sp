osc: the whole vanxo macro oscillating with the bench crystal
* A 20-cycle burst pre-charges the motional arm to about half the steady amplitude (XI about
* 0.35 V low, 0.75 V high) without moving XI's DC level (R4, R17).
.include ../ip/xo.sp
.include ../ip/ts_ptat.sp
.include ../ip/cfg.sp
.include ../ip/vanxo.sp
.include xtal.sp
* codes at mid-scale (the trim search sets them in the trim bench)
.param rng=0 r1x=50 vb=7.5 cap_code=4 ofs_code=256 lin_code=0 cub_code=64 t0_code=64 rdy_code=0
.include vanxo_pins.sp
Xc xi 0 xtal_burst r1={r1x} vburst={vb} nburst=20
.options method=trap
.control
set num_threads=1
save v(xc.nm3) v(clk_out) i(vdd)
echo "osc: low range, 300 cycles"
tran 0.390625n 23.4375u 0 0.390625n
wrdata osc_low.txt v(xc.nm3) v(clk_out) i(vdd)
alterparam rng=1
alterparam r1x=140
alterparam vb=9
reset
echo "osc: high range, 300 cycles"
tran 0.390625n 23.4375u 0 0.390625n
wrdata osc_high.txt v(xc.nm3) v(clk_out) i(vdd)
.endc
.end
