* xo: sustaining circuit
.subckt xo XI IREF RANGE VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2 CKRAW VBN VDD VSS
Xcore XI XS IREF RANGE VBN VDD VSS xo_core
Xvar XS VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2 VSS xo_varcap
Xsq XS CKRAW VDD VSS xo_sq
* wire estimate: XI route to the pad side of the core, ~100 um of met3.
CWXI XI VSS 10f
* wire estimate: XS net across the core, varcap and squarer, ~300 um of met2/met3.
CWXS XS VSS 30f
.ends xo
