* xo_sq: squarer of vanxo
.subckt xo_sq XS CKRAW VDD VSS
* coupling capacitor: about 75 fF; XS sees it in series with SI's 20 fF, about 17 fF
XCC XS SI sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* bias resistor: 2000 squares of res_high_po (325 ohm/sq), about 0.7 Mohm;
* with about 95 fF at SI the coupling time constant is about 70 ns (<= 2 us, R4)
XRB VB SI VSS sky130_fd_pr__res_high_po_0p35 l=700
* replica inverter, diode-connected: VB = the trip point of A and B
* L = 0.25 for gain at 12.8 MHz at ss, -40 C, where these inverters run near 0.1 uA;
* 250 kohm in each source holds the current near 1 uA at ff, 85 C, 1.98 V
XRPR VDD PR VSS sky130_fd_pr__res_high_po_0p35 l=250
XRNR NR VSS VSS sky130_fd_pr__res_high_po_0p35 l=250
XMPR VB VB PR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR VB VB NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gain inverter A: the replica's copy, so SI and SA rest at VB
XRPA VDD PA VSS sky130_fd_pr__res_high_po_0p35 l=250
XRNA NA VSS VSS sky130_fd_pr__res_high_po_0p35 l=250
XMPA SA SI PA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA SA SI NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* source bypass: about 130 fF, 30 ns against the 250 kohm, so the edges are not starved
XCPA PA VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCNA NA VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* gain inverter B: DC-coupled copy, rests at VB too
XRPB VDD PB VSS sky130_fd_pr__res_high_po_0p35 l=250
XRNB NB VSS VSS sky130_fd_pr__res_high_po_0p35 l=250
XMPB SB SA PB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB SB SA NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPB PB VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* coupling to the slicer: A's mismatch, times the DC gain of A and B, would set SB's
* rest at either rail; IC rests at a second replica's VC instead
XCC2 SB IC sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRB2 VC IC VSS sky130_fd_pr__res_high_po_0p35 l=700
* second replica: its own node, so IC's swing does not reach SI through VB
XRPQ VDD PQ VSS sky130_fd_pr__res_high_po_0p35 l=250
XRNQ NQ VSS VSS sky130_fd_pr__res_high_po_0p35 l=250
XMPQ VC VC PQ VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQ VC VC NQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slicer C: long and with a weak pfet, so its trip lies 80 to 100 mV below VC;
* with the crystal still SC rests low and CKRAW high (R11)
XMPC SC IC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNC SC IC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter
XMPD CKRAW SC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND CKRAW SC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends xo_sq
