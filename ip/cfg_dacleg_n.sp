* cfg_dacleg_n: gate-switched nfet current leg, the shared unit of cfg's DACs and exp arrays.
* Ports: D G C VDD VSS. The leg is mu unit nfets (W=1 L=2, the same unit as the log devices and
* every nfet mirror diode in cfg) with drain D and gate GK. C = 1 connects GK to G (the diode's
* or the summer's gate voltage), C = 0 pulls GK to VSS. No current flows in a switch, so the leg's
* VDS is that of D alone, which cfg keeps at a virtual ground.
.subckt cfg_dacleg_n D G C VDD VSS mu=1
* the leg: mu units, W=1 L=2 (weak inversion at nA to uA per unit; L=2 for low DIBL)
XML  D    GK   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m={mu} ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate pass switch: minimum nfet, carries only gate charge; G <= 0.7 V so VGS >= 0.9 V when on
XSP  GK   C    G    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate pull-down when off: minimum nfet
XSD  GK   CB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* complement of the static trim bit: minimum inverter
XIN  CB   C    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP  CB   C    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cfg_dacleg_n
