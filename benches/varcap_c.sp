varcap_c: capacitance at XS at 12.8 MHz, TRIM_CAP 000
* XS driven by 1 V AC; the MIMs block DC, so XS's level does not matter
Vxs xs 0 dc 0 ac 1
Vctrl vctrl 0 dc 0.2
Vt0 t0 0 dc 0
Vt1 t1 0 dc 0
Vt2 t2 0 dc 0
Xvc xs vctrl t0 t1 t2 0 xo_varcap
.control
set num_threads=1
* switches off
echo "varcap_c: VCTRL 0.2 V"
ac lin 1 12.8meg 12.8meg
let c_lo_pf = -imag(i(vxs))/(2*pi*12.8e6)*1e12
set c_lo = "$&c_lo_pf"
* switches on
echo "varcap_c: VCTRL 1.2 V"
alter vctrl dc = 1.2
ac lin 1 12.8meg 12.8meg
let c_hi_pf = -imag(i(vxs))/(2*pi*12.8e6)*1e12
let span_pf = c_hi_pf - $c_lo
echo "c_lo_pf = $c_lo"
echo "c_hi_pf = $&c_hi_pf"
echo "span_pf = $&span_pf"
.endc
.end
