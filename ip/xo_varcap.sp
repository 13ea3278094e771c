* xo_varcap: variable load capacitance
.subckt xo_varcap XS VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2 VSS

* Each element is a MIM from XS to n, a triode switch from n to VSS, and res_high_po holding n at
* 0 V DC. The fine switches turn on one after another, so one segment at a time is lossy; each is
* fully on (g >= 5 w*C) at 1.2 V and fully off (g <= 0.2 w*C) at 0.2 V at every corner.

* ---- fine segment 1
* 1.27 pF, smallest first: a lossy segment costs most at the least load
XCF1 XS NF1 sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
* widest lvt: on first, tt 0.51 V
XMF1 NF1 VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=2 ad=3.63 as=7.25 pd=25.58 ps=51.16
XRF1 NF1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* ---- fine segment 2
XCF2 XS NF2 sky130_fd_pr__cap_mim_m3_1 w=35.6 l=35.6
* narrow lvt: tt 0.62 V
XMF2 NF2 VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.6 l=0.15 nf=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XRF2 NF2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* ---- fine segment 3
XCF3 XS NF3 sky130_fd_pr__cap_mim_m3_1 w=39.8 l=39.8
* standard threshold: tt 0.71 V
XMF3 NF3 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XRF3 NF3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* ---- fine segment 4
XCF4 XS NF4 sky130_fd_pr__cap_mim_m3_1 w=39.8 l=39.8
* narrowest: tt 0.77 V, still 8.5 w*C at 1.2 V (ss)
XMF4 NF4 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
XRF4 NF4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* ---- coarse bank, binary
* 0.45 pF unit: a larger one compresses the code-111 span below 88 ppm
* switches: Ron <= 0.05/(w*C) at 1.62 V
XCC0 XS NC0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMC0 NC0 TRIM_CAP0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC0 NC0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCC1 XS NC1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
XMC1 NC1 TRIM_CAP1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC1 NC1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCC2 XS NC2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMC2 NC2 TRIM_CAP2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC2 NC2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
.ends xo_varcap
