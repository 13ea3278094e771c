* Bench crystal for vanxo: Butterworth-Van Dyke model of a 12.8 MHz AT-cut fundamental crystal.
* Not part of the IP. XI is the crystal terminal; the other terminal returns to VSS on the board.
*
* Motional arm L1, C1, R1 and shunt C0, as the specification gives: C1 = 6 fF, C0 = 2.5 pF,
* R1 = 50 ohm (low range) or 140 ohm (high range), passed as the parameter r1.
*
* Temperature drift of the series resonance (AT cut), from Gerber and Ballato, Precision Frequency
* Control, vol. 2 (1985):
*   fs(T) = fs0*(1 + A1*d + A2*d^2 + A3*d^3),  d = T - 25 C
*   A3 = 108.6e-12 /K^3,  A2 = -0.45e-9 /K^2,  A1 = -5.08e-6 /K per degree of cut-angle offset.
* The bench crystal has a cut-angle offset of +4 arcmin, so A1 = -5.08e-6*(4/60) = -3.3867e-7 /K.
* L1 follows fs(T) at the simulator's temperature (temper), with C1 held.
*
* fs0 is set so that the crystal reads 12.800 MHz into the load CL_spec at 25 C:
*   fs0 = 12.8 MHz / (1 + C1/(2*(C0 + CL_spec))).
* CL_spec is the load that the sustaining circuit presents at mid-span (VCTRL = 0.7 V), typical
* corner, 27 C, low range, TRIM_CAP 100, at its sustaining point: 8.795 pF (tools/xoac.py at tt,
* schematic, with the varcap of commit 304865c). It is a constant of this file, set once the varcap
* is sized.
*
* The 0.5 pF of package and board stray at XI belongs to the circuit, not the crystal: it is a
* separate instance (xtal_stray) so that measurements that remove the crystal keep it.

.param xt_c1 = 6f
.param xt_c0 = 2.5p
.param xt_clspec = 8.795p
.param xt_a1 = {-5.08e-6*4/60}
.param xt_a2 = -0.45e-9
.param xt_a3 = 108.6e-12
.param xt_fs0 = {12.8e6/(1 + xt_c1/(2*(xt_c0 + xt_clspec)))}

.subckt xtal XI XO r1=50
.param d = {temper - 25}
.param fs = {xt_fs0*(1 + xt_a1*d + xt_a2*d*d + xt_a3*d*d*d)}
.param l1 = {1/((2*3.14159265358979*fs)**2*xt_c1)}
Lm XI nm1 {l1}
Cm nm1 nm2 {xt_c1}
Rm nm2 XO {r1}
C0 XI XO {xt_c0}
.ends xtal

* Package and board stray at XI, 0.5 pF to VSS: a board capacitance, not an IP device.
.subckt xtal_stray XI VSS
Cs XI VSS 0.5p
.ends xtal_stray

* The same crystal with its motional arm pre-charged (R4): a source in series with the arm holds
* vpre before t = 0 and steps to zero at t = 0, which leaves C1 charged vpre away from its
* equilibrium, as a motional current of amplitude w*C1*vpre. A bench element only.
.subckt xtal_pre XI XO r1=50 vpre=0
.param d = {temper - 25}
.param fs = {xt_fs0*(1 + xt_a1*d + xt_a2*d*d + xt_a3*d*d*d)}
.param l1 = {1/((2*3.14159265358979*fs)**2*xt_c1)}
Lm XI nm1 {l1}
Cm nm1 nm2 {xt_c1}
Vpre nm2 nm3 pwl(0 {vpre} 1p 0)
Rm nm3 XO {r1}
C0 XI XO {xt_c0}
.ends xtal_pre

* The same crystal with a sine burst in series with the motional arm (R4, R17): vburst at 12.8 MHz
* for the first nburst whole cycles, then zero. The burst carries no DC, so XI's DC level stays put;
* the motional current builds up by about vburst*nburst/(2 L1 f). A bench element only.
.subckt xtal_burst XI XO r1=50 vburst=0 nburst=20
.param d = {temper - 25}
.param fs = {xt_fs0*(1 + xt_a1*d + xt_a2*d*d + xt_a3*d*d*d)}
.param l1 = {1/((2*3.14159265358979*fs)**2*xt_c1)}
.param tb = {nburst/12.8e6}
Lm XI nm1 {l1}
Cm nm1 nm2 {xt_c1}
Bb nm2 nm3 V = time < tb ? vburst*sin(2*3.14159265358979*12.8e6*time) : 0
Rm nm3 XO {r1}
C0 XI XO {xt_c0}
.ends xtal_burst
