* Clock-ready logic held ready
* CLK_OUT as the running part drives it: CKRAW through the mapped netlist's clock path in kit cells
* (build/logic/clkready.sp: the clkbuf_16 clock root, then the gate's and2_0), the gate's latch
* output high. The flops and the latch on the root are their pins' Liberty capacitance
* (build/logic/clkready_clock.sp): in kit cells they make a whole-macro run four to five times
* slower and miscount at a 0.39 ns step (doc/design-notes.md). READY is held high.
.subckt clkready_held CKRAW RST_N RDY_SEL0 RDY_SEL1 RDY_SEL2 RDY_SEL3 CLK_OUT READY VDD VSS
* clock root
Xroot CKRAW VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_16
* gate, enabled
Xgate clock VDD VSS VSS VDD VDD CLK_OUT sky130_fd_sc_hd__and2_0
* flops and latch on the root
Xclock clock VSS clkready_clock
Rready READY VDD 1meg
.ends clkready_held
