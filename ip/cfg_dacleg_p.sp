* cfg_dacleg_p: switched pfet leg of the cfg DACs
.subckt cfg_dacleg_p D G C VDD VSS mu=1
* leg: mu units of W=2 L=4 at a fraction of a nA; standard Vt, since a low-Vt leg
* leaks that much at VSG = 0 at ff, 85 C
XML  D    GK   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m={mu} mult={mu} ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate pass gate, on when C is high; L = 1 as a minimum-length switch leaks nanoamperes into
* the reference diode at ff, 85 C. The nfet half is needed at ss, -40 C: with G near 0.77 V the
* pfet alone stays below threshold and dropped tens of mV, halving the leg current
XSP  GK   CB   G    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN  GK   C    G    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate pull-up when off
XSU  GK   C    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit complement
XIN  CB   C    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP  CB   C    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cfg_dacleg_p
