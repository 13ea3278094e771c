stab_sensor: loop gain of the sensor's OTA loop at -40, 27 and 85 C
.include ../ip/ts_ptat.sp

* supply
Vdd vdd 0 {vdd}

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

* ts_ptat's two instances, its loop broken at the OTA's output:
* a large L closes it at DC, a large C injects the test signal
Xcore vts vref va d2 no ib_ts vdd 0 ts_core
Xota va d2 no_ota ib_ts vdd 0 ota
Lbreak no_ota no 1e9
Cinject no inject 1e3
Vinject inject 0 dc 0 ac 1
* the follower gate's load, which the break takes off the OTA's output
Cgate no_ota 0 5f

* VTS load: 2 pF and the V-to-I resistor (0.5 Mohm) to a node at the nominal VREF
Cload vts 0 2p
XRvi vts vi_far 0 sky130_fd_pr__res_high_po_0p35 l=500
Rvi vi_far vi_src 1k
Vvi vi_src 0 0.6

.control
set num_threads=1
save v(no) v(no_ota)
let pm_least = 360
foreach tc -40 27 85
  option temp=$tc
  ac dec 50 1 100meg
  * loop gain: the return at the OTA's output against the drive
  let loop_gain = -v(no_ota)/v(no)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=f_unity
  meas ac dc_gain_db find gain_db at=1
  let pm = 180 + phase_unity
  echo "temp $tc: dc gain $&dc_gain_db dB, unity $&f_unity Hz, margin $&pm deg"
  if pm < pm_least
    let pm_least = pm
  end
  destroy all
end
let pm_deg = pm_least
echo "pm_deg = $&pm_deg"
.endc
.end
