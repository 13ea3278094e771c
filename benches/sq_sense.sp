sq_sense: the squarer at the smallest regulated swing
* XS at 80 mVpp, the amplitude loop's least (85 mVpp at ss, -40 C) less 6 %, at the core's level
Vdd vdd 0 {vdd}
Vxs vxs 0 dc 0.59 sin(0.59 0.04 12.8e6)
Rxs vxs xs 1k
* VBN from IREF's 5 uA in a copy of the core's self-cascoded diode (ip/xo_core.sp)
Iref vdd iref 5u
XMR iref iref vbn vbn sky130_fd_pr__nfet_01v8 w=36 l=1 nf=4
XMX vbn vbn nm 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2
XMD nm vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
Xsq xs ckraw vbn vdd 0 xo_sq
Xbuf ckraw 0 0 vdd vdd clk_out sky130_fd_sc_hd__buf_2
Cclk clk_out 0 20f
.control
set num_threads=1
* 2.5 us to settle (XR's 0.78 us), then 16 cycles read
tran 0.5n 3.75u 0 0.5n
linearize v(clk_out) v(vdd)
let vhalf = v(vdd)[0] / 2
let window = time ge 2.5u
let high = v(clk_out) gt vhalf
let n = length(time)
let edges = (high[1,n-1] - high[0,n-2]) gt 0.5
let cycles = mean(edges * window[1,n-1]) * (n - 1)
let duty_pct = 100 * mean(high * window) / mean(window)
echo "cycles = $&cycles"
echo "duty_pct = $&duty_pct"
.endc
.end
