* cfg_dacleg_n: switched nfet leg of the cfg arrays
.subckt cfg_dacleg_n D G C VDD VSS mu=1
* leg: mu units of W=4 L=4, the unit of every log, exp and DAC nfet in cfg
XML  D    GK   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m={mu} mult={mu} ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate pass switch: carries gate charge only; L = 1 as a minimum-length switch leaks
* nanoamperes from the reference diode at ff, 85 C
XSP  GK   C    G    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate pull-down when off
XSD  GK   CB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit complement
XIN  CB   C    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP  CB   C    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cfg_dacleg_n
