* xo_core: Colpitts sustaining core
.subckt xo_core XI XS IREF RANGE VBN VBS VDD VSS

* ---- sustaining device
* 480/1 at 102.5 uA low and 322.5 uA high; wider only adds gate capacitance
XM1 VDD XI XS XS sky130_fd_pr__nfet_01v8 w=480 l=1 nf=48 ad=72 as=72 pd=576 ps=576
* The well junction (XS to VDD, about 0.3 pF) is in ip/xo.sp as a capacitance.

* ---- feedback capacitors
* CA 16 pF, plus 2 pF of M1's gate: more pulls further but costs rn_low at full load
XCA1 XI XS sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
XCA2 XI XS sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
* CB 3.75 pF, plus about 1.3 pF of sink and well: less loses rn_high at the least load
XCB XS VSS sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3

* ---- gate bias replica
* M1 / 20: XS = VBN at equal current density in the low range
XMR IREF IREF VBN VBN sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.6 as=3.6 pd=28.8 ps=28.8
* reference diode, self-cascoded
XMX VBN VBN NM VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=3 as=3 pd=24 ps=24
XMD NM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
* 2 Mohm to XI: 0.5 uS, a few ohm of Rn
XRB IREF XI VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* ---- cascode gate node
* 400 kohm from VBN
* XS reaches the cascode gates through their Cgd; on VBN that swing moved the mirror gates and
* cost half of Rn, so the cascodes get their own node.
XRBC VBN VBC VSS sky130_fd_pr__res_high_po w=0.35 l=400
* 20 pF hold, over the sink
* A free VBC let XS move the cascode sources onto the sink's drain capacitance (rn_high 487 ohm at
* tt); 10 pF still cost about 20 ohm at ff.
XCBC VBC VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ---- current sink at XS
* Its gate VBS comes from the amplitude loop's own mirror stage, never from VBN (R24).
* low range: 20.5 x = 102.5 uA
* M1 runs near weak inversion at a fixed current, so its gm falls with absolute temperature:
* this current holds rn_low at 85 C with slow transistors and high capacitance.
XMS1 NS1 VBS VSS VSS sky130_fd_pr__nfet_01v8 w=410 l=1 nf=41 ad=61.5 as=61.5 pd=492 ps=492
XMC1 XS VBC NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=410 l=0.5 nf=41 ad=61.5 as=61.5 pd=492 ps=492
* RANGE leg: 44 x, 322.5 uA in all, rn_high 700 ohm at ss, 85 C with margin
XMS2 NS2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=880 l=1 nf=88 ad=132 as=132 pd=1056 ps=1056
XMC2 XS VBC NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=880 l=0.5 nf=88 ad=132 as=132 pd=1056 ps=1056
* switches: RANGE = 1 passes VBS to G2; RANGE = 0 grounds G2 (minimum-size, DC only).
XSW1 G2 RANGE VBS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 G2 RANGEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter for RANGEB (minimum size; static input, no crowbar current at rest).
XIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends xo_core
