cfg_dc: DC transfer of the compensation generator
* The lead's trim search sets the codes by these parameters (0 / vdd on each pin through 1 kohm):
*   ofs_code 0..511 (TRIM_OFS8..0), lin_code 0..511 (TRIM_LIN8..0, magnitude), lin_neg 0/1
*   (TRIM_LIN9, 1 = negative), cub_code 0..127 (TRIM_CUB6..0), t0_code 0..127 (TRIM_T06..0);
*   vts (source Vts, through 1 kohm); VREF is 0.60 V through 1 kohm; the output is v(vctrl).
* x = VTS - VT0 is zero where the two log voltages meet, v(xcfg.logp) = v(xcfg.logn).
.include ../ip/cfg.sp
.param vts=0.60 ofs_code=256 lin_code=0 lin_neg=0 cub_code=64 t0_code=64
.func bit(c, i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
* supply, sensor, reference and bias pins
Vdd vdd 0 {vdd}
Vts vts_src 0 {vts}
Rts vts_src vts 1k
Vref vref_src 0 0.6
Rref vref_src vref 1k
Ib0 ib0 0 1u
Rb0 ib0 0 100meg
Ib1 ib1 0 1u
Rb1 ib1 0 100meg
Xcfg vts vref vctrl
+ ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 ofs7 ofs8
+ lin0 lin1 lin2 lin3 lin4 lin5 lin6 lin7 lin8 lin9
+ cub0 cub1 cub2 cub3 cub4 cub5 cub6
+ t00 t01 t02 t03 t04 t05 t06
+ ib0 ib1 vdd 0 cfg
* varactor gates and wire
Cload vctrl 0 90f
* trim pins, each through 1 kohm
Vofs0 ofs0_s 0 {vdd*bit(ofs_code,0)}
Rofs0 ofs0_s ofs0 1k
Vofs1 ofs1_s 0 {vdd*bit(ofs_code,1)}
Rofs1 ofs1_s ofs1 1k
Vofs2 ofs2_s 0 {vdd*bit(ofs_code,2)}
Rofs2 ofs2_s ofs2 1k
Vofs3 ofs3_s 0 {vdd*bit(ofs_code,3)}
Rofs3 ofs3_s ofs3 1k
Vofs4 ofs4_s 0 {vdd*bit(ofs_code,4)}
Rofs4 ofs4_s ofs4 1k
Vofs5 ofs5_s 0 {vdd*bit(ofs_code,5)}
Rofs5 ofs5_s ofs5 1k
Vofs6 ofs6_s 0 {vdd*bit(ofs_code,6)}
Rofs6 ofs6_s ofs6 1k
Vofs7 ofs7_s 0 {vdd*bit(ofs_code,7)}
Rofs7 ofs7_s ofs7 1k
Vofs8 ofs8_s 0 {vdd*bit(ofs_code,8)}
Rofs8 ofs8_s ofs8 1k
Vlin0 lin0_s 0 {vdd*bit(lin_code,0)}
Rlin0 lin0_s lin0 1k
Vlin1 lin1_s 0 {vdd*bit(lin_code,1)}
Rlin1 lin1_s lin1 1k
Vlin2 lin2_s 0 {vdd*bit(lin_code,2)}
Rlin2 lin2_s lin2 1k
Vlin3 lin3_s 0 {vdd*bit(lin_code,3)}
Rlin3 lin3_s lin3 1k
Vlin4 lin4_s 0 {vdd*bit(lin_code,4)}
Rlin4 lin4_s lin4 1k
Vlin5 lin5_s 0 {vdd*bit(lin_code,5)}
Rlin5 lin5_s lin5 1k
Vlin6 lin6_s 0 {vdd*bit(lin_code,6)}
Rlin6 lin6_s lin6 1k
Vlin7 lin7_s 0 {vdd*bit(lin_code,7)}
Rlin7 lin7_s lin7 1k
Vlin8 lin8_s 0 {vdd*bit(lin_code,8)}
Rlin8 lin8_s lin8 1k
Vcub0 cub0_s 0 {vdd*bit(cub_code,0)}
Rcub0 cub0_s cub0 1k
Vcub1 cub1_s 0 {vdd*bit(cub_code,1)}
Rcub1 cub1_s cub1 1k
Vcub2 cub2_s 0 {vdd*bit(cub_code,2)}
Rcub2 cub2_s cub2 1k
Vcub3 cub3_s 0 {vdd*bit(cub_code,3)}
Rcub3 cub3_s cub3 1k
Vcub4 cub4_s 0 {vdd*bit(cub_code,4)}
Rcub4 cub4_s cub4 1k
Vcub5 cub5_s 0 {vdd*bit(cub_code,5)}
Rcub5 cub5_s cub5 1k
Vcub6 cub6_s 0 {vdd*bit(cub_code,6)}
Rcub6 cub6_s cub6 1k
Vt00 t00_s 0 {vdd*bit(t0_code,0)}
Rt00 t00_s t00 1k
Vt01 t01_s 0 {vdd*bit(t0_code,1)}
Rt01 t01_s t01 1k
Vt02 t02_s 0 {vdd*bit(t0_code,2)}
Rt02 t02_s t02 1k
Vt03 t03_s 0 {vdd*bit(t0_code,3)}
Rt03 t03_s t03 1k
Vt04 t04_s 0 {vdd*bit(t0_code,4)}
Rt04 t04_s t04 1k
Vt05 t05_s 0 {vdd*bit(t0_code,5)}
Rt05 t05_s t05 1k
Vt06 t06_s 0 {vdd*bit(t0_code,6)}
Rt06 t06_s t06 1k
Vlin9 lin9_s 0 {vdd*lin_neg}
Rlin9 lin9_s lin9 1k
.control
set num_threads=1
* carried figures live in the const plot, set before any analysis
let vt0 = 0
let k3_mid_v = 0
let k1_mid = 0
let vctrl_mid_v = 0
let cube_dev_mv = 0
let cube_dev_pct = 0
let cube_min_v = 0
let cube_max_v = 0
let cub_step_mv = 0
let line_pos_v = 0
let line_neg_v = 0
let lin_step_mv = 0
let vctrl_ofs0_v = 0
let vctrl_ofs511_v = 0
let ofs_step_mv = 0
let vt0_max_v = 0
let vt0_min_v = 0
let t0_step_mv = 0
let vctrl_min_v = 0
let vctrl_max_v = 0
let idd_ua = 0
let idd_max_ua = 0
let psrr_db = 0
let vx = 0
let lo = 0
let hi = 0
let pa = 0
let ma = 0
let ph = 0
let mh = 0
let p0 = 0
let m0 = 0
let p1 = 0
let m1 = 0
let v1 = 0
let v2 = 0
let dv = 0
let dmax = 0
let vdn = 0
let vdu = 0
* 1: VT0 and the transfer at mid codes, fitted to a0 + a1 x + a3 x^3 over |x| <= 0.15 V
echo "transfer at mid codes"
alterparam ofs_code = 256
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 64
alterparam t0_code = 64
reset
dc vts 0.40 0.80 0.005
let vd = v(xcfg.logp) - v(xcfg.logn)
meas dc m_vt0 when vd=0
let vt0 = m_vt0
let lo = vt0 - 0.15
let hi = vt0 + 0.15
dc vts $&lo $&hi 0.005
let x = v(vts_src) - vt0
let y = v(vctrl)
let sxx = mean(x*x)
let sx4 = mean(x*x*x*x)
let sx6 = mean(x*x*x*x*x*x)
let sxy = mean(x*y)
let sx3y = mean(x*x*x*y)
let den = sxx*sx6 - sx4*sx4
let a1 = (sxy*sx6 - sx3y*sx4)/den
let a3 = (sxx*sx3y - sx4*sxy)/den
let a0 = mean(y - a1*x - a3*x*x*x)
let r = y - a0 - a1*x - a3*x*x*x
let cube_dev_mv = 1e3*vecmax(abs(r))
let cube_dev_pct = 100*vecmax(abs(r))/(2*abs(a3)*0.15^3)
let k3_mid_v = a3*0.13^3
let k1_mid = a1
let vctrl_mid_v = a0
let idd_ua = -1e6*mean(i(vdd))
echo "  VT0 $&vt0 V: VCTRL = $&a0 + $&a1 x + $&a3 x^3, worst deviation $&cube_dev_mv mV"
* 2: cube term at x = 0.13 V, CUB at its ends: odd part at a and a/2 removes the line
echo "cube at CUB 0"
alterparam ofs_code = 256
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 0
alterparam t0_code = 64
reset
let vx = vt0 + 0.13
alter vts dc = $&vx
op
let pa = v(vctrl)
let vx = vt0 + -0.13
alter vts dc = $&vx
op
let ma = v(vctrl)
let vx = vt0 + 0.065
alter vts dc = $&vx
op
let ph = v(vctrl)
let vx = vt0 + -0.065
alter vts dc = $&vx
op
let mh = v(vctrl)
let cube_min_v = (4/3)*((pa - ma)/2 - (ph - mh))
echo "cube at CUB 127"
alterparam ofs_code = 256
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 127
alterparam t0_code = 64
reset
let vx = vt0 + 0.13
alter vts dc = $&vx
op
let pa = v(vctrl)
let vx = vt0 + -0.13
alter vts dc = $&vx
op
let ma = v(vctrl)
let vx = vt0 + 0.065
alter vts dc = $&vx
op
let ph = v(vctrl)
let vx = vt0 + -0.065
alter vts dc = $&vx
op
let mh = v(vctrl)
let cube_max_v = (4/3)*((pa - ma)/2 - (ph - mh))
let cub_step_mv = 1e3*(cube_max_v - cube_min_v)/127
* 3: line term at x = 0.13 V, LIN at +-511 less LIN 0 (CUB 0), read at x = 0.05 V to stay off the rails
alterparam ofs_code = 256
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 0
alterparam t0_code = 64
reset
let vx = vt0 + 0.05
alter vts dc = $&vx
op
let p0 = v(vctrl)
let vx = vt0 + -0.05
alter vts dc = $&vx
op
let m0 = v(vctrl)
alterparam ofs_code = 256
alterparam lin_code = 511
alterparam lin_neg = 0
alterparam cub_code = 0
alterparam t0_code = 64
reset
let vx = vt0 + 0.05
alter vts dc = $&vx
op
let p1 = v(vctrl)
let vx = vt0 + -0.05
alter vts dc = $&vx
op
let m1 = v(vctrl)
let line_pos_v = ((p1 - p0) - (m1 - m0))/2*0.13/0.05
alterparam ofs_code = 256
alterparam lin_code = 511
alterparam lin_neg = 1
alterparam cub_code = 0
alterparam t0_code = 64
reset
let vx = vt0 + 0.05
alter vts dc = $&vx
op
let p1 = v(vctrl)
let vx = vt0 + -0.05
alter vts dc = $&vx
op
let m1 = v(vctrl)
let line_neg_v = ((p1 - p0) - (m1 - m0))/2*0.13/0.05
let lin_step_mv = 1e3*line_pos_v/511
* 4: VCTRL at x = 0, OFS at its ends
alterparam ofs_code = 0
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 64
alterparam t0_code = 64
reset
let vx = vt0 + 0
alter vts dc = $&vx
op
let vctrl_ofs0_v = v(vctrl)
alterparam ofs_code = 511
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 64
alterparam t0_code = 64
reset
let vx = vt0 + 0
alter vts dc = $&vx
op
let vctrl_ofs511_v = v(vctrl)
let ofs_step_mv = 1e3*(vctrl_ofs511_v - vctrl_ofs0_v)/511
* 5: VT0 range, T0 at its ends
alterparam ofs_code = 256
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 64
alterparam t0_code = 0
reset
dc vts 0.40 0.80 0.005
let vd = v(xcfg.logp) - v(xcfg.logn)
meas dc m_vt0_max_v when vd=0
let vt0_max_v = m_vt0_max_v
alterparam ofs_code = 256
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 64
alterparam t0_code = 127
reset
dc vts 0.40 0.80 0.005
let vd = v(xcfg.logp) - v(xcfg.logn)
meas dc m_vt0_min_v when vd=0
let vt0_min_v = m_vt0_min_v
let t0_step_mv = 1e3*(vt0_max_v - vt0_min_v)/127
* 6: output range: LIN -511 and +511 at x = 0.13 V with OFS at its ends
alterparam ofs_code = 0
alterparam lin_code = 511
alterparam lin_neg = 1
alterparam cub_code = 0
alterparam t0_code = 64
reset
let vx = vt0 + 0.13
alter vts dc = $&vx
op
let vctrl_min_v = v(vctrl)
alterparam ofs_code = 511
alterparam lin_code = 511
alterparam lin_neg = 0
alterparam cub_code = 127
alterparam t0_code = 64
reset
let vx = vt0 + 0.13
alter vts dc = $&vx
op
let vctrl_max_v = v(vctrl)
let idd_max_ua = -1e6*i(vdd)
* 7: supply rejection at x = 0 and 0.13 V (CUB 127), VDD up 20 mV
alterparam ofs_code = 256
alterparam lin_code = 0
alterparam lin_neg = 0
alterparam cub_code = 127
alterparam t0_code = 64
reset
let vx = vt0 + -0.13
alter vts dc = $&vx
op
let v1 = v(vctrl)
let vdn = v(vdd)
let vdu = vdn + 0.02
alter vdd dc = $&vdu
op
let v2 = v(vctrl)
alter vdd dc = $&vdn
let dv = abs(v2 - v1)
if dv > dmax
  let dmax = dv
end
let vx = vt0 + 0
alter vts dc = $&vx
op
let v1 = v(vctrl)
let vdn = v(vdd)
let vdu = vdn + 0.02
alter vdd dc = $&vdu
op
let v2 = v(vctrl)
alter vdd dc = $&vdn
let dv = abs(v2 - v1)
if dv > dmax
  let dmax = dv
end
let vx = vt0 + 0.13
alter vts dc = $&vx
op
let v1 = v(vctrl)
let vdn = v(vdd)
let vdu = vdn + 0.02
alter vdd dc = $&vdu
op
let v2 = v(vctrl)
alter vdd dc = $&vdn
let dv = abs(v2 - v1)
if dv > dmax
  let dmax = dv
end
let psrr_db = 20*log10(0.02/dmax)
echo "vt0 = $&vt0"
echo "k3_mid_v = $&k3_mid_v"
echo "k1_mid = $&k1_mid"
echo "vctrl_mid_v = $&vctrl_mid_v"
echo "cube_dev_mv = $&cube_dev_mv"
echo "cube_dev_pct = $&cube_dev_pct"
echo "cube_min_v = $&cube_min_v"
echo "cube_max_v = $&cube_max_v"
echo "cub_step_mv = $&cub_step_mv"
echo "line_pos_v = $&line_pos_v"
echo "line_neg_v = $&line_neg_v"
echo "lin_step_mv = $&lin_step_mv"
echo "vctrl_ofs0_v = $&vctrl_ofs0_v"
echo "vctrl_ofs511_v = $&vctrl_ofs511_v"
echo "ofs_step_mv = $&ofs_step_mv"
echo "vt0_max_v = $&vt0_max_v"
echo "vt0_min_v = $&vt0_min_v"
echo "t0_step_mv = $&t0_step_mv"
echo "vctrl_min_v = $&vctrl_min_v"
echo "vctrl_max_v = $&vctrl_max_v"
echo "idd_ua = $&idd_ua"
echo "idd_max_ua = $&idd_max_ua"
echo "psrr_db = $&psrr_db"
.endc
.end
