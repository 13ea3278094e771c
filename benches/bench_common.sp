* Loads of the sustaining circuit
* the bias block on VBN and the clock-ready logic's pins on CKRAW, as in the macro
* CKRAW drives the clkready netlist's clock pins; here their Liberty capacitance
* (build/logic/clkready_ckraw.sp), since the whole netlist slows each AC point about 25 times.
.subckt xo_loads VBN CKRAW VDD VSS
Xbias VBN VDD VDD VDD VDD VSS bias
Xckraw CKRAW VSS clkready_ckraw
.ends xo_loads
