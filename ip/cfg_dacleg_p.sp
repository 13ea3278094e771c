* cfg_dacleg_p: gate-switched pfet current leg (sources current), the pfet twin of cfg_dacleg_n.
* Ports: D G C VDD VSS. mu unit pfets (W=2 L=4, the unit of every pfet mirror diode in cfg).
* C = 1 connects GK to G (a pfet diode's gate, ~VDD-0.6 V), C = 0 pulls GK to VDD.
.subckt cfg_dacleg_p D G C VDD VSS mu=1
* the leg: mu units, W=2 L=4 (weak inversion, long for output resistance and matching)
XML  D    GK   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate pass switch: pfet, on when CB = 0; G ~ 1.0-1.3 V so |VGS| >= 1.0 V when on
XSP  GK   CB   G    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* gate pull-up when off (C = 0): minimum pfet
XSU  GK   C    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* complement of the static trim bit: minimum inverter
XIN  CB   C    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP  CB   C    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cfg_dacleg_p
