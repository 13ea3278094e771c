* xo_core: Colpitts sustaining core
.subckt xo_core XI XS IREF RANGE VBN VDD VSS

* ---- sustaining device
* W/L = 960/1 in 96 fingers: weak inversion at 67.5 uA for the most gm (rn_low), gm ~ 5.5 mS at 257.5 uA;
* L = 1 keeps gds (a loss at XS) small against 0.1*w*CB.
XM1 VDD XI XS XS sky130_fd_pr__nfet_01v8 w=960 l=1 nf=96 ad=144 as=144 pd=1152 ps=1152
* p-well to deep n-well junction of M1's isolated well (about 140 x 14 um), a load at XS.
* Its capacitance only, scaled from 0.19 pF for a 600 um^2 well (the kit's pw2dn model by AC at
* 1.2 V reverse): that model's DC current is discontinuous in ngspice and gave false operating points.
CDW XS VDD 0.63p

* ---- feedback capacitors (cap_mim_m3_1, 2.0 fF/um^2)
* CA ~ 16 pF (+ M1's 4 pF of gate capacitance): two 63 x 63 um plates; a larger CA pulls more
* but costs rn_low at the largest load.
XCA1 XI XS sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
XCA2 XI XS sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
* CB ~ 3.5 pF: one 42 x 42 um plate, bottom plate on the VSS side; the sink and well add ~1.6 pF.
XCB XS VSS sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8

* ---- gate bias: replica stack in the IREF path
* MR: M1 / 13.5 (71/1, 7 fingers), its own isolated p-well with body at its source, as M1.
* V(IREF) = VBN + VGS(MR), so XS = V(IREF) - VGS(M1) = VBN at equal current density.
XMR IREF IREF VBN VBN sky130_fd_pr__nfet_01v8 w=71 l=1 nf=7 ad=10.65 as=10.65 pd=85.2 ps=85.2
* reference diode, self-cascoded: MX (lvt) over MD, both gates at VBN
* the lvt/nfet threshold difference (~0.2 V) holds MD's VDS at VBN - VGS(MX), as in the sink.
XMX VBN VBN NM VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=3 as=3 pd=24 ps=24
XMD NM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
* bias resistor: 2 Mohm, 0.5 uS at XI costs a few ohm of Rn
XRB IREF XI VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* ---- bias current sink at XS, cascoded
* cascode gates: VBN through 400 kohm, so XS, coupled through the cascodes' Cgd, does not reach
* VBN and the mirror gates (that path cost half of Rn); the cascodes' own gate capacitance filters.
XRBC VBN VBC VSS sky130_fd_pr__res_high_po w=0.35 l=400
* VBC held by 20 pF (100 x 100 um, over the sink): with VBC free, XS moved the cascodes' sources
* and the sink's drain capacitance cost 500 ohm of rn_high; 10 pF still cost 20 ohm at ff.
XCBC VBC VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* low range: 13.5 x (MD, MX) = 67.5 uA at IREF = 5 uA, 70 uA budget less the mirror's spread
XMS1 NS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=270 l=1 nf=27 ad=40.5 as=40.5 pd=324 ps=324
XMC1 XS VBC NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=270 l=0.5 nf=27 ad=40.5 as=40.5 pd=324 ps=324
* RANGE leg: 38 x = 190 uA more, 257.5 uA in all: gm ~ 5.5 mS, at Rn's peak in gm
XMS2 NS2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=760 l=1 nf=76 ad=114 as=114 pd=912 ps=912
XMC2 XS VBC NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=760 l=0.5 nf=76 ad=114 as=114 pd=912 ps=912
* switches: RANGE = 1 passes VBN to G2; RANGE = 0 grounds G2 (minimum-size, DC only).
XSW1 G2 RANGE VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 G2 RANGEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter for RANGEB (minimum size; static input, no crowbar current at rest).
XIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends xo_core
