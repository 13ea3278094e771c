* xo_sq: squarer of vanxo
.subckt xo_sq XS CKRAW VBN VDD VSS

* ---- reference: XS's own mean
* 390 kohm and 0.5 pF, 0.2 us (R4: <= 2 us). Short, because XS's level moves while the loop
* settles (4 mV/us at ss in osc), and XR's lag behind it is an offset; XR's ripple, 1/16 of XS's,
* lies in quadrature and moves both edges alike
XRL XS XR VSS sky130_fd_pr__res_high_po_0p35 l=350
XCR XR VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- bias: 1 uA from VBN, as the bias block's legs
XMB1 NB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=1 ad=1.23 as=1.23 pd=9.08 ps=9.08
XMB2 PD VBN NB1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 ad=1.23 as=1.23 pd=9.08 ps=9.08
XMPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 4 uA: four units as separate instances
XMT1 TL PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TL PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TL PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TL PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- comparator, first stage: XS against its mean
* lvt pfets: XS rests 0.47 to 0.65 V, so the tail keeps 0.2 V at 1.62 V, ss, -40 C;
* 16 um2 each for a few mV of offset, about 20 fF on XS in weak inversion
XMI1 D1 XS TL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI2 D2 XR TL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirror load: 8 um2 for matching, its pole near 60 MHz
XML1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- hysteresis, about 4 mV each way
* Ih / gm1 with Ih about 60 nA: more than twice the input noise's 3 sigma (0.6 mV rms over
* 50 MHz), so with XS still CKRAW holds one rail however small the offset (R11)
* CKRAW high (D3 low): into D2, which holds D2 high
XMH1 NH1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 D2 D3 NH1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CKRAW low: into the diode D1, whose mirror then holds D2 low
XMH3 NH3 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH4 D1 CKRAW NH3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- second stage, 4 uA
* W/L 6 at 4 uA: it trips near the middle of D2's swing at every corner (duty); small for
* D2's pole, its offset divided by the first stage's gain of about 40
XMS1 D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS2 D3 PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 D3 PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 D3 PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 D3 PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- output inverter
XMPO CKRAW D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO CKRAW D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends xo_sq
