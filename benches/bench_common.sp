* Bench pieces shared by the sustaining-circuit benches (sustain_ac, supply, trim).
* xo_loads: the stages that load the sustaining circuit `xo` in the macro, when xo is simulated
* without the rest of vanxo: the bias block on VBN (its mirror gates) and the kit buffer that drives
* CLK_OUT into 20 fF on CKRAW. The bias outputs sink their currents from VDD here.
.subckt xo_loads VBN CKRAW VDD VSS
Xbias VBN VDD VDD VDD VDD VSS bias
Xbuf CKRAW VSS VSS VDD VDD clk_out sky130_fd_sc_hd__buf_2
Cclk clk_out VSS 20f
.ends xo_loads
