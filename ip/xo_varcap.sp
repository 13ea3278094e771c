* xo_varcap: variable load capacitance
.subckt xo_varcap XS VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2 VSS

* Each element is a MIM from XS to n, a triode switch from n to VSS, and res_high_po holding n at
* 0 V DC. The fine switches turn on one after another, so one segment at a time is lossy; each is
* fully on (g >= 5 w*C) at 1.2 V and fully off (g <= 0.2 w*C) at 0.2 V at every corner.

* ---- fine segment 1
* 1.52 pF, smallest first: a lossy segment costs most at the least load
XCF1 XS NF1 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
* widest lvt: on first, tt 0.51 V
XMF1 NF1 VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XRF1 NF1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* ---- fine segment 2
* 3.04 pF
XCF2 XS NF2 sky130_fd_pr__cap_mim_m3_1 w=39 l=39
* narrow lvt: tt 0.62 V
XMF2 NF2 VCTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.1 l=0.15 nf=1 ad=2.64 as=2.64 pd=18.78 ps=18.78
XRF2 NF2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* ---- fine segment 3
* 3.8 pF
XCF3 XS NF3 sky130_fd_pr__cap_mim_m3_1 w=43.6 l=43.6
* standard threshold: tt 0.71 V
XMF3 NF3 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=9.1 l=0.15 nf=1 ad=2.64 as=2.64 pd=18.78 ps=18.78
XRF3 NF3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* ---- fine segment 4
* 3.8 pF
XCF4 XS NF4 sky130_fd_pr__cap_mim_m3_1 w=43.6 l=43.6
* narrowest: tt 0.77 V, still 8.5 w*C at 1.2 V (ss)
XMF4 NF4 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XRF4 NF4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* ---- coarse bank, binary
* 0.55 pF unit: a larger one compresses the code-111 span below 88 ppm
* switches: Ron <= 0.05/(w*C) at 1.62 V
XCC0 XS NC0 sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
XMC0 NC0 TRIM_CAP0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XRC0 NC0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCC1 XS NC1 sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45
XMC1 NC1 TRIM_CAP1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XRC1 NC1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCC2 XS NC2 sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2
XMC2 NC2 TRIM_CAP2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=1 ad=1.39 as=1.39 pd=10.18 ps=10.18
XRC2 NC2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
.ends xo_varcap
