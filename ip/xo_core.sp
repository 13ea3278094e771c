* xo_core: single-NMOS Colpitts sustaining core of vanxo.
* M1 is a source follower (drain VDD, gate XI, source XS) in an isolated p-well over deep n-well with
* its body tied to XS, so gmb adds no loss at XS (design review R1). CA from XI to XS, CB from XS to
* VSS. The gate bias of XI is a replica referred to VSS: the 5 uA reference that enters IREF runs
* down a stack of a 1/12 replica of M1 (MR), the cascode-reference diode (MX) and the mirror diode
* (MD, gate = VBN). XS then sits at V(NA) + VGS(MR) - VGS(M1) = V(NA) at matched current density,
* which is exactly the cascode gate voltage plus one VGS of the cascode: the sink keeps VDS = VBN on
* its mirror device in the low range. The sink: 12x mirror (60 uA) plus a RANGE leg of 48x (240 uA),
* 300 uA in the high range. All currents scale with IREF.
* Ports: XI crystal; XS source node; IREF reference current in; RANGE 1.8 V logic (1 = high);
* VBN mirror diode gate (for the bias block); VDD; VSS.
.subckt xo_core XI XS IREF RANGE VBN VDD VSS

* ---- sustaining device
* W/L = 240/1 (24 fingers of 10 um): at 60 uA IC ~ 0.5 (gm/Id ~ 20, gm ~ 1.1 mS), at 300 uA
* gm ~ 3.5 mS; L = 1 keeps gds (a loss at XS) small against 0.1*w*CB = 48 uS.
XM1 VDD XI XS XS sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=36 as=36 pd=288 ps=288
* p-well to deep n-well junction of M1's isolated well (about 30 x 20 um), a load at XS.
* Its capacitance only (0.19 pF at 1.2 V reverse, from the kit's pw2dn model by AC): that model's
* DC current is discontinuous in ngspice and gave false operating points (doc/design-notes.md).
CDW XS VDD 0.19p

* ---- feedback capacitors (cap_mim_m3_1, 2.0 fF/um^2)
* CA ~ 12 pF: two 55 x 55 um plates.
XCA1 XI XS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCA2 XI XS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* CB ~ 6 pF: one 55 x 55 um plate, bottom plate on the VSS side.
XCB XS VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* ---- gate bias: replica stack in the IREF path
* MR: M1 / 12 (20/1, 2 fingers), its own isolated p-well with body at its source, as M1.
* V(IREF) = VBN + VGS(MR), so XS = V(IREF) - VGS(M1) = VBN at equal current density.
XMR IREF IREF VBN VBN sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
* Reference diode, self-cascoded: MX (lvt, gate VBN) over MD (gate VBN). The lvt/nfet threshold
* difference (~0.2 V) holds MD's VDS at VBN - VGS(MX), the same as the sink's mirror devices.
* MD W/L = 20 near weak inversion keeps VBN ~ 0.55 V for headroom; MX W/L = 40.
XMX VBN VBN NM VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=3 as=3 pd=24 ps=24
XMD NM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
* Bias resistor from the replica gate to XI: 2 Mohm res_high_po (0.35 x 2000 um, ~1 kohm/um);
* 0.5 uS at XI costs a few ohm of Rn.
XRB IREF XI VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* ---- bias current sink at XS, cascoded
* low range: 12 x (MD, MX) = 60 uA at IREF = 5 uA.
XMS1 NS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=36 as=36 pd=288 ps=288
XMC1 XS VBN NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=24 ad=36 as=36 pd=288 ps=288
* RANGE leg: 48 x = 240 uA more, its mirror gate switched between VBN and VSS.
XMS2 NS2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=960 l=1 nf=96 ad=144 as=144 pd=1152 ps=1152
XMC2 XS VBN NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=960 l=0.5 nf=96 ad=144 as=144 pd=1152 ps=1152
* switches: RANGE = 1 passes VBN to G2; RANGE = 0 grounds G2 (minimum-size, DC only).
XSW1 G2 RANGE VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 G2 RANGEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter for RANGEB (minimum size; static input, no crowbar current at rest).
XIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends xo_core
