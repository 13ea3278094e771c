sq_sense: the squarer at the smallest regulated swing
* XS at 60 mVpp: the least regulated swing is 85 mVpp (ss, -40 C), the amplitude loop's own mismatch
* scales it by 0.82 at worst (its threshold ratio spread 0.82 to 1.00 over 10 samples at tt), less
* 6 %: 65.5 mVpp; 60 mVpp is also 80 x 0.82 x 0.94 = 61.7 rounded down, from sq_swing's 80 mVpp
Vdd vdd 0 {vdd}
Vxs vxs 0 dc 0.59 sin(0.59 0.03 12.8e6)
* about the core's output impedance
Rxs vxs xs 1k
Xsq xs ckraw vdd 0 xo_sq
Xbuf ckraw 0 0 vdd vdd clk_out sky130_fd_sc_hd__buf_2
Cclk clk_out 0 20f
.control
set num_threads=1
* 2.5 us to settle (the input's 0.05 us and the local supplies' 0.1 us), then 16 cycles read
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
