* xo_sq: squarer of vanxo
.subckt xo_sq XS CKRAW VDD VSS
* coupling capacitor: 4.8 x 4.8 um, 46 fF on XS (budget 50 fF); bottom plate on SI
XCC XS SI sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
* bias resistor: about 4 Mohm; with ~60 fF at SI the coupling time constant is ~0.25 us (<= 2 us, R4)
XRB VB SI VSS sky130_fd_pr__res_high_po_0p35 l=700
* replica inverter, diode-connected: VB = the trip point, about 2.2 uA
XMPB VB VB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNB VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
* gain inverter: the replica's size, so it rests at its trip point
* L = 0.5 keeps its input near 12 fF, so CC passes about 70 % of the XS swing
XMPA SO SI VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNA SO SI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
* Schmitt inverter, skewed: thresholds about 1.10 and 0.97 V, both above VB (about 0.74 V),
* so CKRAW rests high while the crystal is still instead of mid-rail (R11)
* strong pfet stack, weak nfet stack
XMP1 PM SO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 CKRAW SO PM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 CKRAW SO NM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 NM SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hysteresis: long feedback devices keep the band narrow
XMPF PM CKRAW VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNF NM CKRAW VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends xo_sq
