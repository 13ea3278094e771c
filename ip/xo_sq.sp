* xo_sq: squarer of vanxo
.subckt xo_sq XS CKRAW VDD VSS

* ---- coupling, about 100 fF
* bottom plate on XS, which the core drives; the top plate is the high-impedance input
XCC IN XS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---- local supplies, 200 kohm and 0.5 pF each
* The self-biased inverters draw 6 uA at ff, 1.98 V, 85 C unlimited; the resistor holds them near
* 2 uA there and drops under 0.1 V at ss, -40 C, 1.62 V, where they draw about 0.5 uA
XR1 VDD VL1 VSS sky130_fd_pr__res_high_po_0p35 l=180
XC1 VL1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XR2 VDD VL2 VSS sky130_fd_pr__res_high_po_0p35 l=180
XC2 VL2 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- self-biased inverter
* lvt for gain at ss, -40 C, 1.62 V; L = 2 (13 times minimum) for matching and a DC gain near
* 100, short enough that the next stage's gate leaves a gain of 7 at 12.8 MHz there
XN1 O1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 O1 IN VL1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- feedback element: a complementary pseudo-resistor
* Each device runs in weak inversion at a copy of the bias device's gate-source voltage, so the
* pair conducts as a sinh of V(O1) - V(IN) about 10 Mohm and under 2 fF at either end; the nfet
* takes O1's low swings and the pfet its high ones alike, so a large swing shifts IN by
* millivolts only (one device alone rectifies it into tens of mV)
XFN O1 GN IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP O1 GP IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- bias of the feedback element
* A replica inverter at its own trip point VR with both diodes in its stack: GN and GP sit a
* diode drop either side of the trip point, which tracks IN's level over the corners
XRP GN VR VL1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN GN GN VR VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDP GP GP VR VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN GP VR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- second inverter
* the first one's twin, so it trips at the first one's bias point
XN2 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 O2 O1 VL2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- Schmitt inverter
* With the crystal still O2 rests inside the hysteresis or beyond it, so S holds a rail (R11)
XSN1 NX O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2 S O2 NX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3 VDD S NX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1 PX O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP2 S O2 PX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP3 VSS S PX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- output inverter
XON CKRAW S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOP CKRAW S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends xo_sq
