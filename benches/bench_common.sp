* Loads of the sustaining circuit
* the bias block on VBN and the CLK_OUT buffer on CKRAW, as in the macro
.subckt xo_loads VBN CKRAW VDD VSS
Xbias VBN VDD VDD VDD VDD VSS bias
Xbuf CKRAW VSS VSS VDD VDD clk_out sky130_fd_sc_hd__buf_2
Cclk clk_out VSS 20f
.ends xo_loads
