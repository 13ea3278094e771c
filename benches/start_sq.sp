start_sq: the squarer from a supply ramp
* supply ramp, 1 us; XS's level rises with it
Vdd vdd 0 pwl(0 0 1u {vdd})
Vxs vxs 0 pwl(0 0 1u 0.59)
* about the core's output impedance
Rxs vxs xs 1k
Xsq xs ckraw vdd 0 xo_sq
* the CLK_OUT buffer and its load
Xbuf ckraw 0 0 vdd vdd clk_out sky130_fd_sc_hd__buf_2
Cclk clk_out 0 20f
* measurement only: the input's distance from the inverter's output
* Its trip point is where input and output are equal; |V(IN) - V(O1)| <= 20 mV is stricter than
* the input within 20 mV of it, since the output lies the gain times further off
Bdist dist 0 V = abs(v(xsq.in) - v(xsq.o1))
.control
set num_threads=1
tran 5n 60u 0 20n
meas tran t_settle when v(dist)=0.02 fall=last
meas tran ck_rest find v(ckraw) at=59u
let t_us = t_settle*1e6
let ckraw_rest_v = ck_rest
echo "t_us = $&t_us"
echo "ckraw_rest_v = $&ckraw_rest_v"
.endc
.end
