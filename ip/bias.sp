* bias: 1 uA sinks mirrored from VBN
.subckt bias VBN IB_TS IB_CFG0 IB_CFG1 VDD VSS
* each leg a 1/5 copy of the core's self-cascoded diode (20/1 under 20/0.5 lvt at 5 uA); W is 4.25,
* not 4: one 4 um finger against the diode's 10 um fingers gave 0.94 uA;
* the lvt on top holds the lower device's drain at the diode's, so the copy holds down to ~0.35 V
* sensor leg
XMN0 NTS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=1 ad=1.23 as=1.23 pd=9.08 ps=9.08
XMC0 IB_TS VBN NTS VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 ad=1.23 as=1.23 pd=9.08 ps=9.08
* generator leg 0
XMN1 NCFG0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=1 ad=1.23 as=1.23 pd=9.08 ps=9.08
XMC1 IB_CFG0 VBN NCFG0 VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 ad=1.23 as=1.23 pd=9.08 ps=9.08
* generator leg 1
XMN2 NCFG1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.25 l=1 ad=1.23 as=1.23 pd=9.08 ps=9.08
XMC2 IB_CFG1 VBN NCFG1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 ad=1.23 as=1.23 pd=9.08 ps=9.08
.ends bias
