* xo_sq: squarer of vanxo. XS drives, through a small MIM (CC), the input SI of a long-channel
* inverter that a diode-connected replica inverter biases at its trip point through a 2 Mohm
* res_high_po (RB). Coupling time constant RB*(CC + Cin) ~ 0.2 us (high-pass corner ~ 1 MHz, a
* decade under 12.8 MHz). A Schmitt inverter follows, so CKRAW rests at a rail while the crystal
* is still, instead of mid-rail (design review R11). Long channels hold the rest current down.
.subckt xo_sq XS CKRAW VDD VSS
* coupling capacitor: 4.5 x 4.5 um, ~42 fF on XS (budget 50 fF).
XCC XS SI sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* bias resistor: 2 Mohm (0.35 x 2000 um).
XRB VB SI VSS sky130_fd_pr__res_high_po w=0.35 l=2000
* replica inverter, diode-connected: VB = trip point; L = 4 keeps its rest current ~ 2 uA.
XMPB VB VB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gain inverter: same size as the replica, so it rests at its trip point.
XMPA SO SI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA SO SI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Schmitt inverter (6T): stacks of L = 2 to bound the crowbar current while SO rests mid-rail;
* MPF and MNF (feedback) set the hysteresis.
XMP1 PM SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 CKRAW SO PM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 CKRAW SO NM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 NM SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF PM CKRAW VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNF NM CKRAW VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends xo_sq
