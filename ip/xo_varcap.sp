* xo_varcap: the variable load capacitance at XS of vanxo.
* Each element is a cap_mim_m3_1 from XS to a node n, a triode nfet_01v8 from n to VSS, and a
* res_high_po from n to VSS that holds n at 0 V DC (so the nfet's VGS = its gate voltage).
* With the nfet on (Ron << 1/(w*C)) the MIM loads XS; off, it floats on the nfet's junctions.
* Two fine segments with staggered W/L share VCTRL 0.2..1.2 V; a 3-bit binary coarse bank of the
* same element is switched fully on (1.8 V) or off (0 V) by TRIM_CAP[2:0] (R10).
.subckt xo_varcap XS VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2 VSS

* ---- fine segment A: 4 pF (45 x 45 um); wide switch, turns on first (Ron = 1/(w*C) = 3 kohm near VCTRL ~ 0.5 V).
XCFA XS NFA sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XMFA NFA VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRFA NFA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* ---- fine segment B: 4 pF; narrow switch, turns on later (near VCTRL ~ 0.85 V).
XCFB XS NFB sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XMFB NFB VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRFB NFB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* ---- coarse bank, binary: 0.5, 1, 2 pF; switches sized for Ron <= 0.05/(w*C) at 1.8 V.
XCC0 XS NC0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XMC0 NC0 TRIM_CAP0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC0 NC0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCC1 XS NC1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMC1 NC1 TRIM_CAP1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC1 NC1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCC2 XS NC2 sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3
XMC2 NC2 TRIM_CAP2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XRC2 NC2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
.ends xo_varcap
