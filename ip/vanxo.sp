* vanxo: top level
.subckt vanxo XI IREF RANGE TRIM_CAP0 TRIM_CAP1 TRIM_CAP2
+ TRIM_OFS0 TRIM_OFS1 TRIM_OFS2 TRIM_OFS3 TRIM_OFS4 TRIM_OFS5 TRIM_OFS6 TRIM_OFS7 TRIM_OFS8
+ TRIM_LIN0 TRIM_LIN1 TRIM_LIN2 TRIM_LIN3 TRIM_LIN4 TRIM_LIN5 TRIM_LIN6 TRIM_LIN7 TRIM_LIN8 TRIM_LIN9
+ TRIM_CUB0 TRIM_CUB1 TRIM_CUB2 TRIM_CUB3 TRIM_CUB4 TRIM_CUB5 TRIM_CUB6
+ TRIM_T00 TRIM_T01 TRIM_T02 TRIM_T03 TRIM_T04 TRIM_T05 TRIM_T06
+ RDY_SEL0 RDY_SEL1 RDY_SEL2 RDY_SEL3 RST_N CLK_OUT READY VDD VSS
* sustaining circuit: Colpitts core, varcap, squarer
Xxo XI IREF RANGE VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2 CKRAW VBN VDD VSS xo
* bias: 1 uA sinks mirrored from the core's IREF diode (VBN)
Xbias VBN IB_TS IB_CFG0 IB_CFG1 VDD VSS bias
* PTAT sensor and reference
Xts VTS VREF IB_TS VDD VSS ts_ptat
* compensation generator
Xcfg VTS VREF VCTRL
+ TRIM_OFS0 TRIM_OFS1 TRIM_OFS2 TRIM_OFS3 TRIM_OFS4 TRIM_OFS5 TRIM_OFS6 TRIM_OFS7 TRIM_OFS8
+ TRIM_LIN0 TRIM_LIN1 TRIM_LIN2 TRIM_LIN3 TRIM_LIN4 TRIM_LIN5 TRIM_LIN6 TRIM_LIN7 TRIM_LIN8 TRIM_LIN9
+ TRIM_CUB0 TRIM_CUB1 TRIM_CUB2 TRIM_CUB3 TRIM_CUB4 TRIM_CUB5 TRIM_CUB6
+ TRIM_T00 TRIM_T01 TRIM_T02 TRIM_T03 TRIM_T04 TRIM_T05 TRIM_T06
+ IB_CFG0 IB_CFG1 VDD VSS cfg
* clock-ready logic: rtl/clkready.sv in kit cells (build/logic/clkready.sp, make layout);
* CLK_OUT comes straight from its gate's kit cell, with no buffer after it
Xclkready CKRAW RST_N RDY_SEL0 RDY_SEL1 RDY_SEL2 RDY_SEL3 CLK_OUT READY VDD VSS clkready
* estimated wire loads (routing between blocks, about 0.1 fF/um): VCTRL ~300 um, VTS and VREF ~200 um,
* CKRAW ~100 um, VBN ~200 um
Cw_vctrl VCTRL VSS 30f
Cw_vts VTS VSS 20f
Cw_vref VREF VSS 20f
Cw_ckraw CKRAW VSS 10f
Cw_vbn VBN VSS 20f
.ends vanxo
