sensor_dc: PTAT sensor and reference over -40 to 85 C
.include ../ip/ts_ptat.sp

* supply; the sensor's own through an ammeter
Vdd vdd 0 {vdd}
Vits vdd vdd_ts 0

* reference pair replica: the core's self-cascoded VBN diode at 5 uA
Iref vdd vbn 5u
Rref vdd vbn 100meg
Cref vdd vbn 0.2p
XMX vbn vbn nm 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=3 as=3 pd=24 ps=24
XMD nm vbn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24

* bias block; the generator's two bias diodes
Xbias vbn ib_ts ib_cfg0 ib_cfg1 vdd 0 bias
XL0 ib_cfg0 ib_cfg0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1 ib_cfg1 ib_cfg1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sensor
Xts vts vref ib_ts vdd_ts 0 ts_ptat

* VTS load: 2 pF and the V-to-I resistor (0.5 Mohm) to a node at the nominal VREF
Cload vts 0 2p
XRvi vts vi_far 0 sky130_fd_pr__res_high_po_0p35 l=500
Rvi vi_far vi_src 1k
Vvi vi_src 0 0.6

.control
set num_threads=1
save v(vts) v(vref) v(ib_ts) i(vits)
* temperature sweep, 1 K steps; index 67 is 27 C
dc temp -40 85 1
let tk = vector(length(v(vts))) - 40
let vts_t = v(vts)
let vref_t = v(vref)
* least-squares line of VTS against T
let tmean = mean(tk)
let vmean = mean(vts_t)
let slope = mean((tk - tmean)*(vts_t - vmean))/mean((tk - tmean)*(tk - tmean))
let deviation = vts_t - vmean - slope*(tk - tmean)
let nl_degc = vecmax(abs(deviation))/slope
let slope_mv_per_k = 1000*slope
let vts_27_v = vts_t[67]
* reference
let vref_27_v = vref_t[67]
let vref_tempco_per_k = (vecmax(vref_t) - vecmin(vref_t))/mean(vref_t)/125
* sensor and bias current, the largest over temperature
let idd_ua = 1e6*vecmax(i(vits))
echo "nl_degc = $&nl_degc"
echo "slope_mv_per_k = $&slope_mv_per_k"
echo "vts_27_v = $&vts_27_v"
let vts_min_v = vts_t[0]
let vts_max_v = vts_t[125]
echo "vts_min_v = $&vts_min_v"
echo "vts_max_v = $&vts_max_v"
echo "vref_27_v = $&vref_27_v"
echo "vref_tempco_per_k = $&vref_tempco_per_k"
* bias headroom: the least voltage on the sensor's bias pin
let ib_ts_min_v = vecmin(v(ib_ts))
echo "idd_ua = $&idd_ua"
echo "ib_ts_min_v = $&ib_ts_min_v"
.endc
.end
