stab_gen: phase margin of every feedback loop in cfg
.include ../ip/cfg.sp
* x at its ends and at 0 (VT0 0.55 to 0.65 V) and four code sets at their ends
.param vts=0.60 ofs_code=0 lin_code=0 lin_neg=0 cub_code=0 t0_code=0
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
* loop breaks: each OTA's input resistor is opened in turn; L keeps its DC, C injects.
* 1e9 H, 1 F and 1e15 ohm left the AC matrix ill-conditioned (loop gains read as noise)
Lb_ar xcfg.reftap xcfg.xar.inng 1e6
Cb_ar xcfg.xar.inng ac_ar 1e-18
Vac_ar ac_ar 0 dc 0 ac 1
Lb_a1 xcfg.n1 xcfg.xa1.inng 1e6
Cb_a1 xcfg.xa1.inng ac_a1 1e-18
Vac_a1 ac_a1 0 dc 0 ac 1
Lb_bu xcfg.logub xcfg.xbu.inng 1e6
Cb_bu xcfg.xbu.inng ac_bu 1e-18
Vac_bu ac_bu 0 dc 0 ac 1
Lb_sp xcfg.spm xcfg.xsp.inng 1e6
Cb_sp xcfg.xsp.inng ac_sp 1e-18
Vac_sp ac_sp 0 dc 0 ac 1
Lb_sn xcfg.snm xcfg.xsn.inng 1e6
Cb_sn xcfg.xsn.inng ac_sn 1e-18
Vac_sn ac_sn 0 dc 0 ac 1
Lb_inv xcfg.sumq xcfg.xinv.inng 1e6
Cb_inv xcfg.xinv.inng ac_inv 1e-18
Vac_inv ac_inv 0 dc 0 ac 1
Lb_tia xcfg.sum xcfg.xtia.inng 1e6
Cb_tia xcfg.xtia.inng ac_tia 1e-18
Vac_tia ac_tia 0 dc 0 ac 1
.control
set num_threads=1
let pm_deg = 1000
let pm_ar = 1000
let pm_a1 = 1000
let pm_bu = 1000
let pm_sp = 1000
let pm_sn = 1000
let pm_inv = 1000
let pm_tia = 1000
let loops_open = 0
foreach codes 1 2 3 4
  * code sets: all 0; all at the top; LIN -511 with CUB 127; LIN +511 with CUB 0
  if $codes = 1
    alterparam ofs_code = 0
    alterparam lin_code = 0
    alterparam lin_neg = 0
    alterparam cub_code = 0
    alterparam t0_code = 0
  end
  if $codes = 2
    alterparam ofs_code = 511
    alterparam lin_code = 0
    alterparam lin_neg = 0
    alterparam cub_code = 127
    alterparam t0_code = 127
  end
  if $codes = 3
    alterparam ofs_code = 256
    alterparam lin_code = 511
    alterparam lin_neg = 1
    alterparam cub_code = 127
    alterparam t0_code = 64
  end
  if $codes = 4
    alterparam ofs_code = 256
    alterparam lin_code = 511
    alterparam lin_neg = 0
    alterparam cub_code = 0
    alterparam t0_code = 64
  end
  foreach vt 0.45 0.60 0.75
    alterparam vts = $vt
    reset
    op
    let vc = v(vctrl)
    echo "codes $codes, VTS $vt V: VCTRL $&vc V"
    * reference
    let rb = @r.xcfg.xar.xrin.x0.rbody[resistance]
    let rh = @r.xcfg.xar.xrin.x0.rhead[resistance]
    set rbv = "$&rb"
    set rhv = "$&rh"
    alter r.xcfg.xar.xrin.x0.rbody = 1e12
    alter r.xcfg.xar.xrin.x0.rhead = 1e12
    alter cb_ar = 1e-6
    ac dec 20 10 1e9
    let t = -v(xcfg.reftap)/v(xcfg.xar.inng)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * phase taken as 0 at DC (negative feedback), whatever turn cph starts on
    let tph = tph - 360*floor(tph[0]/360 + 0.5)
    let g0 = tdb[0]
    if g0 > 0
      meas ac fc when tdb=0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      echo "  ar: dc gain $&g0 dB, crossover $&fc Hz, phase margin $&pm deg"
      if pm < pm_ar
        let pm_ar = pm
      end
    else
      let loops_open = loops_open + 1
      echo "  ar: dc gain $&g0 dB, no crossover (output at a rail)"
    end
    alter r.xcfg.xar.xrin.x0.rbody = $rbv
    alter r.xcfg.xar.xrin.x0.rhead = $rhv
    alter cb_ar = 1e-18
    * V-to-I
    let rb = @r.xcfg.xa1.xrin.x0.rbody[resistance]
    let rh = @r.xcfg.xa1.xrin.x0.rhead[resistance]
    set rbv = "$&rb"
    set rhv = "$&rh"
    alter r.xcfg.xa1.xrin.x0.rbody = 1e12
    alter r.xcfg.xa1.xrin.x0.rhead = 1e12
    alter cb_a1 = 1e-6
    ac dec 20 10 1e9
    let t = -v(xcfg.n1)/v(xcfg.xa1.inng)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * phase taken as 0 at DC (negative feedback), whatever turn cph starts on
    let tph = tph - 360*floor(tph[0]/360 + 0.5)
    let g0 = tdb[0]
    if g0 > 0
      meas ac fc when tdb=0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      echo "  a1: dc gain $&g0 dB, crossover $&fc Hz, phase margin $&pm deg"
      if pm < pm_a1
        let pm_a1 = pm
      end
    else
      let loops_open = loops_open + 1
      echo "  a1: dc gain $&g0 dB, no crossover (output at a rail)"
    end
    alter r.xcfg.xa1.xrin.x0.rbody = $rbv
    alter r.xcfg.xa1.xrin.x0.rhead = $rhv
    alter cb_a1 = 1e-18
    * Iu log buffer
    let rb = @r.xcfg.xbu.xrin.x0.rbody[resistance]
    let rh = @r.xcfg.xbu.xrin.x0.rhead[resistance]
    set rbv = "$&rb"
    set rhv = "$&rh"
    alter r.xcfg.xbu.xrin.x0.rbody = 1e12
    alter r.xcfg.xbu.xrin.x0.rhead = 1e12
    alter cb_bu = 1e-6
    ac dec 20 10 1e9
    let t = -v(xcfg.logub)/v(xcfg.xbu.inng)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * phase taken as 0 at DC (negative feedback), whatever turn cph starts on
    let tph = tph - 360*floor(tph[0]/360 + 0.5)
    let g0 = tdb[0]
    if g0 > 0
      meas ac fc when tdb=0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      echo "  bu: dc gain $&g0 dB, crossover $&fc Hz, phase margin $&pm deg"
      if pm < pm_bu
        let pm_bu = pm
      end
    else
      let loops_open = loops_open + 1
      echo "  bu: dc gain $&g0 dB, no crossover (output at a rail)"
    end
    alter r.xcfg.xbu.xrin.x0.rbody = $rbv
    alter r.xcfg.xbu.xrin.x0.rhead = $rhv
    alter cb_bu = 1e-18
    * summer I+
    let rb = @r.xcfg.xsp.xrin.x0.rbody[resistance]
    let rh = @r.xcfg.xsp.xrin.x0.rhead[resistance]
    set rbv = "$&rb"
    set rhv = "$&rh"
    alter r.xcfg.xsp.xrin.x0.rbody = 1e12
    alter r.xcfg.xsp.xrin.x0.rhead = 1e12
    alter cb_sp = 1e-6
    ac dec 20 10 1e9
    let t = -v(xcfg.spm)/v(xcfg.xsp.inng)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * phase taken as 0 at DC (negative feedback), whatever turn cph starts on
    let tph = tph - 360*floor(tph[0]/360 + 0.5)
    let g0 = tdb[0]
    if g0 > 0
      meas ac fc when tdb=0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      echo "  sp: dc gain $&g0 dB, crossover $&fc Hz, phase margin $&pm deg"
      if pm < pm_sp
        let pm_sp = pm
      end
    else
      let loops_open = loops_open + 1
      echo "  sp: dc gain $&g0 dB, no crossover (output at a rail)"
    end
    alter r.xcfg.xsp.xrin.x0.rbody = $rbv
    alter r.xcfg.xsp.xrin.x0.rhead = $rhv
    alter cb_sp = 1e-18
    * summer I-
    let rb = @r.xcfg.xsn.xrin.x0.rbody[resistance]
    let rh = @r.xcfg.xsn.xrin.x0.rhead[resistance]
    set rbv = "$&rb"
    set rhv = "$&rh"
    alter r.xcfg.xsn.xrin.x0.rbody = 1e12
    alter r.xcfg.xsn.xrin.x0.rhead = 1e12
    alter cb_sn = 1e-6
    ac dec 20 10 1e9
    let t = -v(xcfg.snm)/v(xcfg.xsn.inng)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * phase taken as 0 at DC (negative feedback), whatever turn cph starts on
    let tph = tph - 360*floor(tph[0]/360 + 0.5)
    let g0 = tdb[0]
    if g0 > 0
      meas ac fc when tdb=0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      echo "  sn: dc gain $&g0 dB, crossover $&fc Hz, phase margin $&pm deg"
      if pm < pm_sn
        let pm_sn = pm
      end
    else
      let loops_open = loops_open + 1
      echo "  sn: dc gain $&g0 dB, no crossover (output at a rail)"
    end
    alter r.xcfg.xsn.xrin.x0.rbody = $rbv
    alter r.xcfg.xsn.xrin.x0.rhead = $rhv
    alter cb_sn = 1e-18
    * current turn
    let rb = @r.xcfg.xinv.xrin.x0.rbody[resistance]
    let rh = @r.xcfg.xinv.xrin.x0.rhead[resistance]
    set rbv = "$&rb"
    set rhv = "$&rh"
    alter r.xcfg.xinv.xrin.x0.rbody = 1e12
    alter r.xcfg.xinv.xrin.x0.rhead = 1e12
    alter cb_inv = 1e-6
    ac dec 20 10 1e9
    let t = -v(xcfg.sumq)/v(xcfg.xinv.inng)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * phase taken as 0 at DC (negative feedback), whatever turn cph starts on
    let tph = tph - 360*floor(tph[0]/360 + 0.5)
    let g0 = tdb[0]
    if g0 > 0
      meas ac fc when tdb=0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      echo "  inv: dc gain $&g0 dB, crossover $&fc Hz, phase margin $&pm deg"
      if pm < pm_inv
        let pm_inv = pm
      end
    else
      let loops_open = loops_open + 1
      echo "  inv: dc gain $&g0 dB, no crossover (output at a rail)"
    end
    alter r.xcfg.xinv.xrin.x0.rbody = $rbv
    alter r.xcfg.xinv.xrin.x0.rhead = $rhv
    alter cb_inv = 1e-18
    * output transimpedance
    let rb = @r.xcfg.xtia.xrin.x0.rbody[resistance]
    let rh = @r.xcfg.xtia.xrin.x0.rhead[resistance]
    set rbv = "$&rb"
    set rhv = "$&rh"
    alter r.xcfg.xtia.xrin.x0.rbody = 1e12
    alter r.xcfg.xtia.xrin.x0.rhead = 1e12
    alter cb_tia = 1e-6
    ac dec 20 10 1e9
    let t = -v(xcfg.sum)/v(xcfg.xtia.inng)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    * phase taken as 0 at DC (negative feedback), whatever turn cph starts on
    let tph = tph - 360*floor(tph[0]/360 + 0.5)
    let g0 = tdb[0]
    if g0 > 0
      meas ac fc when tdb=0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      echo "  tia: dc gain $&g0 dB, crossover $&fc Hz, phase margin $&pm deg"
      if pm < pm_tia
        let pm_tia = pm
      end
    else
      let loops_open = loops_open + 1
      echo "  tia: dc gain $&g0 dB, no crossover (output at a rail)"
    end
    alter r.xcfg.xtia.xrin.x0.rbody = $rbv
    alter r.xcfg.xtia.xrin.x0.rhead = $rhv
    alter cb_tia = 1e-18
  end
end
if pm_ar < pm_deg
  let pm_deg = pm_ar
end
if pm_a1 < pm_deg
  let pm_deg = pm_a1
end
if pm_bu < pm_deg
  let pm_deg = pm_bu
end
if pm_sp < pm_deg
  let pm_deg = pm_sp
end
if pm_sn < pm_deg
  let pm_deg = pm_sn
end
if pm_inv < pm_deg
  let pm_deg = pm_inv
end
if pm_tia < pm_deg
  let pm_deg = pm_tia
end
echo "pm_ar_deg = $&pm_ar"
echo "pm_a1_deg = $&pm_a1"
echo "pm_bu_deg = $&pm_bu"
echo "pm_sp_deg = $&pm_sp"
echo "pm_sn_deg = $&pm_sn"
echo "pm_inv_deg = $&pm_inv"
echo "pm_tia_deg = $&pm_tia"
echo "loops_open = $&loops_open"
echo "pm_deg = $&pm_deg"
.endc
.end
