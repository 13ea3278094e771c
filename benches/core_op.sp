core_op: operating point of the sustaining core alone, both ranges
* supply, and a 0 V ammeter in the core's VDD
Vdd vdd 0 {vdd}
Vm vdd vddc 0
* bias current from VDD, as the MCU sinks it
Iref vdd iref 5u
* RANGE: 0 low, VDD high; VBS at VBN, as the amplitude loop leaves it at rest
Vrange range 0 0
Xdut xi xs iref range vbn vbn vddc 0 xo_core
.control
set num_threads=1
echo "core_op: RANGE low"
op
let i_low_ua = i(vm)*1e6
let xi_low_v = v(xi)
let xs_low_v = v(xs)
set il = "$&i_low_ua"
set xil = "$&xi_low_v"
set xsl = "$&xs_low_v"
echo "core_op: RANGE high"
alter vrange dc = $&v(vdd)
op
let i_high_ua = i(vm)*1e6
let ratio = i_high_ua / $il
echo "i_low_ua = $il"
echo "i_high_ua = $&i_high_ua"
echo "high_low_ratio = $&ratio"
echo "xi_low_v = $xil"
echo "xs_low_v = $xsl"
echo "xs_high_v = $&v(xs)"
.endc
.end
