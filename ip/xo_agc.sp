* xo_agc: amplitude regulation
.subckt xo_agc XS VBN VBS RANGE VDD VSS

* ---- second mirror stage
* The copy and the stage diode are one size, so VG2 = VBN whatever their length: long devices
* for matching (the 1/5 copies of the reference diode at L = 1 cost 20 ohm of rn_low_mc).
* copy of VBN, about 1 uA, self-cascoded like the reference
XMN2 N2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMC2 NP VBN N2 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* pfet mirror: long for its VDS mismatch and matching
XMP1 NP NP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMP2 VG2 NP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* stage diode, the copy's twin
XMBD NB VG2 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMBX VG2 VG2 NB VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ---- loop filter
* VBS is the filter node: VBS = VG2 - RD*IA, one pole of RD with the sink's gates and CF;
* benches .ic it to start regulated (R22)
XRD1 VG2 RM VSS sky130_fd_pr__res_high_po w=0.35 l=500
XRD2 RM VBS VSS sky130_fd_pr__res_high_po w=0.35 l=500
* high range: RD halved, for its larger dRn/dI and sink gates (R25)
XSWR VG2 RANGE RM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CF, about 0.8 pF: tau_f above 30 cycles in the low range
XCF VBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- detector bias
* IQ about 380 nA: seven VBN units; the threshold is eight of the same units (narrow devices of
* unequal width do not keep their ratio)
XMNQ1 GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNQ2 GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNQ3 GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNQ4 GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNQ5 GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNQ6 GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNQ7 GR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR GR GR VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* AC ground for the gate bias: a swing on GR would move the reference with the detector
XCGR GR VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* gate bias resistor, 150 kohm: the gate follows a ramp of XS by RG*CC*dV/dt, which the loop sees
XRG GR GD VSS sky130_fd_pr__res_high_po w=0.35 l=150
* coupling capacitor from XS, about 0.35 pF
XCC XS GD sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* ---- detector
* pfet in weak inversion: mean current IQ*I0(A/nUT)
* A pfet, since XS's DC rises as the sink's current falls: through CC a rising gate lowers its
* current, so that path opposes the loop. An nfet here latched the loop into a relaxation cycle.
XMD NA GD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* threshold, 8/7 IQ: I0(A/nUT) = 8/7 at A about 0.74 nUT, so XS's swing grows as T
XMNT1 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT2 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT3 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT4 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT5 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT6 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT7 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT8 NA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
* excess over the threshold, mirrored onto VBS
* 1.75/1: 48/7 of the excess, so that VBS's travel from the sink's 20.5 x IREF at rest keeps
* the regulated XI under 300 mVpp at ff
XMNA NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=1 ad=0.51 as=0.51 pd=4.08 ps=4.08
XMNB VBS NA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* high range: twice the excess, so that RD halved keeps the swing
XMNB2 NB2 NA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSWB VBS RANGE NB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends xo_agc
