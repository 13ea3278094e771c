start_sq: the squarer from a supply ramp
* supply ramp, 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
* XS at the core's level through about the core's output impedance
Vxs vxs 0 dc 0.59
Rxs vxs xs 1k
* VBN from IREF's 5 uA in a copy of the core's self-cascoded diode (ip/xo_core.sp)
Iref vdd iref 5u
XMR iref iref vbn vbn sky130_fd_pr__nfet_01v8 w=36 l=1 nf=4
XMX vbn vbn nm 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2
XMD nm vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
Xsq xs ckraw vbn vdd 0 xo_sq
* the CLK_OUT buffer and its load
Xbuf ckraw 0 0 vdd vdd clk_out sky130_fd_sc_hd__buf_2
Cclk clk_out 0 20f
* measurement only: the distance of the reference XR from XS
Bdist dist 0 V = abs(v(xsq.xr) - v(xs))
.control
set num_threads=1
tran 5n 60u 0 20n
* settled within 2 mV, half the comparator's hysteresis
meas tran t_settle when v(dist)=0.002 fall=last
meas tran ck_rest find v(ckraw) at=59u
let t_us = t_settle*1e6
let ckraw_rest_v = ck_rest
echo "t_us = $&t_us"
echo "ckraw_rest_v = $&ckraw_rest_v"
.endc
.end
