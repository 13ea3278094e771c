* ts_core: PTAT pair, gain divider and reference
.subckt ts_core VTS VREF VA D2 NO IB VDD VSS
* feeds from the OTA's IB diode (4/4 at 1 uA)
* pair feeds: 1/10 of IB each, two 4/20 in series (W/L 0.1; the kit's models end at L = 20)
* 160 um^2 a feed: their current ratio enters VTS as n UT ln of it, x 8
XP1A FEED1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1B VA IB FEED1 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2A FEED2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2B D2 IB FEED2 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference diode feed: 1/4 of IB
XP3 G3 IB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink bias: 1/2 of IB into a 1/4 diode, 1 uA in the sink
XP4 GS IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD GS GS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT pair: unit 45/1.4, N = 8 units, ~0.12 uA each
* W/L 32 keeps the unit deep in weak inversion: at W/L 4 the moderate-inversion error gave
* 1.5 C of nonlinearity. The OTA makes the gates equal, so S - S1 = UT ln 8 (about 1.1 x).
* 63 um^2 a unit: XM1 is a single unit and its Vt mismatch enters VTS x 8.
XM1 VA VA S1 VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
XM2a D2 D2 S VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
XM2b D2 D2 S VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
XM2c D2 D2 S VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
XM2d D2 D2 S VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
XM2e D2 D2 S VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
XM2f D2 D2 S VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
XM2g D2 D2 S VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24
XM2h D2 D2 S VSS sky130_fd_pr__nfet_01v8 w=45 l=1.4 nf=4 ad=6.525 as=9.7875 pd=46.16 ps=69.24

* gain divider: R2 = 9 units, R1 = 1 unit of 125 um (~125 kohm)
XR2N1 VTS NR2_1 VSS sky130_fd_pr__res_high_po_0p35 l=125
XR2N2 NR2_1 NR2_2 VSS sky130_fd_pr__res_high_po_0p35 l=125
XR2N3 NR2_2 NR2_3 VSS sky130_fd_pr__res_high_po_0p35 l=125
XR2N4 NR2_3 NR2_4 VSS sky130_fd_pr__res_high_po_0p35 l=125
XR2N5 NR2_4 NR2_5 VSS sky130_fd_pr__res_high_po_0p35 l=125
XR2N6 NR2_5 NR2_6 VSS sky130_fd_pr__res_high_po_0p35 l=125
XR2N7 NR2_6 NR2_7 VSS sky130_fd_pr__res_high_po_0p35 l=125
XR2N8 NR2_7 NR2_8 VSS sky130_fd_pr__res_high_po_0p35 l=125
XR2N9 NR2_8 S VSS sky130_fd_pr__res_high_po_0p35 l=125
XR1 S VSS VSS sky130_fd_pr__res_high_po_0p35 l=125
* source resistor of M1: R1 parallel R2, one unit beside nine
* It carries the pair current as R1 and R2 do at S, so that current drops out of VTS.
XRP1 S1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN1 S1 NRP_1 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN2 NRP_1 NRP_2 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN3 NRP_2 NRP_3 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN4 NRP_3 NRP_4 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN5 NRP_4 NRP_5 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN6 NRP_5 NRP_6 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN7 NRP_6 NRP_7 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN8 NRP_7 NRP_8 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRPN9 NRP_8 VSS VSS sky130_fd_pr__res_high_po_0p35 l=125

* output follower and 1 uA sink
* Loaded by the dividers, the OTA's stage 2 lost gain and its offset bent VTS.
XMF VDD NO VTS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMS VTS GS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference: diode plus a sixth of VTS - G3
XM3 G3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRAN1 VTS NRA_1 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRAN2 NRA_1 NRA_2 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRAN3 NRA_2 NRA_3 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRAN4 NRA_3 NRA_4 VSS sky130_fd_pr__res_high_po_0p35 l=125
XRAN5 NRA_4 VREF VSS sky130_fd_pr__res_high_po_0p35 l=125
XRB1 VREF G3 VSS sky130_fd_pr__res_high_po_0p35 l=125
* 1 pF against gate coupling
XCR VREF VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends ts_core
