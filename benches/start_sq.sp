start_sq: the self-biased squarer from a supply ramp
* supply ramp, 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
* XS at the core's level through about the core's output impedance
Vxs vxs 0 dc 0.59
Rxs vxs xs 1k
Xsq xs ckraw vdd 0 xo_sq
* the CLK_OUT buffer and its load
Xbuf ckraw 0 0 vdd vdd clk_out sky130_fd_sc_hd__buf_2
Cclk clk_out 0 20f
* measurement only: the distance of SI from VB
Bdist dist 0 V = abs(v(xsq.si) - v(xsq.vb))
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
