* xo: sustaining circuit
.subckt xo XI IREF RANGE VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2 CKRAW VBN VDD VSS
Xcore XI XS IREF RANGE VBN VBS VDD VSS xo_core
* amplitude loop: drives the sink's gate only
Xagc XS VBN VBS RANGE VDD VSS xo_agc
Xvar XS VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2 VSS xo_varcap
Xsq XS CKRAW VDD VSS xo_sq
* p-well to deep n-well junction of M1, about 70 x 14 um: 0.315 pF at 1.2 V reverse (the kit's
* pw2dn by AC), of which Magic extracts 0.12 pF from the drawn xo_core as a plain overlap
* The kit's pw2dn, a D element inside a subcircuit, adds a false negative conductance at XS (Re Zc
* -111 against +23 ohm at 5 nA bias) and gave false operating points: the rest stays a capacitance.
CDW XS VDD 0.195p
* wire estimate: XI route from the drawn core to the pad, ~100 um of met3
CWXI XI VSS 10f
* wire estimate: XS route between the drawn core, varcap and squarer, ~300 um of met2/met3
CWXS XS VSS 30f
.ends xo
