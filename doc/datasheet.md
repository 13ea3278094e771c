# vanxo datasheet

vanxo gives your microcontroller a temperature-compensated 12.8 MHz clock from a plain crystal. A
single-NMOS Colpitts core sustains the crystal; a PTAT sensor reads the die temperature; a generator
of weak-inversion log and exponential amplifiers makes a cubic-plus-linear control voltage VCTRL;
VCTRL pulls the crystal through a variable capacitance at the core's source. You load the
coefficients once, per part and range, on static pins.

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 5 uA sunk from your bias |
| XI | analog | crystal terminal; the crystal's other terminal goes to VSS |
| RANGE | in | 0: low current, ESR up to 50 ohm; 1: high margin, ESR up to 140 ohm, cold start |
| TRIM_CAP[2:0] | in, static | coarse load; a higher code adds capacitance and lowers the frequency |
| TRIM_OFS[8:0] | in, static | offset; a higher code raises VCTRL and lowers the frequency |
| TRIM_LIN[9:0] | in, static | linear term: TRIM_LIN[9] the sign (1 negative), [8:0] the magnitude |
| TRIM_CUB[6:0] | in, static | cubic term's gain |
| TRIM_T0[6:0] | in, static | the cubic's centre: VT0 0.699 V (code 0) down to 0.516 V in 1.43 mV steps, about 0.75 K each |
| RDY_SEL[3:0] | in, static | clock-ready count: 2^(RDY_SEL+4) cycles |
| RST_N | in | asynchronous reset of the clock-ready logic, active low |
| CLK_OUT, READY | out | the gated clock into up to 20 fF; READY high once CLK_OUT runs |

## Clock-ready behaviour

- Asserting RST_N clears CLK_OUT and READY at once. A high phase of CLK_OUT in progress is cut
  short; this happens only at reset entry.
- After release, CLK_OUT stays low for 2^(RDY_SEL+4) + 2 cycles of CKRAW. Its first pulse is whole,
  and READY rises with it.
- The count runs from 16 cycles (1.25 us at RDY_SEL 0) to 524,288 cycles (41 ms at RDY_SEL 15).
  The crystal's start-up time constant 2 L1/(Rn - R1) is 0.08 to 0.3 ms; settling takes about
  4.6 of them, 4,700 to 17,700 cycles, so choose RDY_SEL 9 to 11 (arithmetic from the bench crystal,
  not yet from the model's per-corner figures).

## The bench crystal

Butterworth-Van Dyke: C1 = 6 fF, C0 = 2.5 pF, R1 = 50 ohm (low range) or 140 ohm (high range), plus
0.5 pF of package and board stray at XI. Its series resonance drifts as the AT-cut cubic
fs(T) = fs0 (1 + A1 d + A2 d^2 + A3 d^3), d = T - 25 C, with A3 = 108.6e-12 /K^3,
A2 = -0.45e-9 /K^2 and A1 = -5.08e-6 /K per degree of cut-angle offset (Gerber and Ballato, Precision
Frequency Control, vol. 2, 1985); the bench crystal is cut 4 arcmin off. It reads 12.800 MHz into
CL_spec = 8.795 pF, the load at mid-span at typical.

## Amplitude regulation

The oscillator starts with the full core current (about 67.5 uA low range, 257.5 uA high range);
as it grows, a weak-inversion detector on XS lowers the current of the core's sink through its own
mirror stage, so the bias of the sensor and the generator never moves with the oscillation. The
detector holds XS's swing in proportion to absolute temperature. In steady state XI swings
0.13 to 0.14 Vpp at ss, -40 C, 0.18 to 0.19 Vpp at tt and 0.25 Vpp at ff, 85 C at mid-codes, and at
most 0.28 Vpp with the heaviest load (TRIM_CAP 7, VCTRL 1.2 V); XS swings at least 90 mVpp (osc at
each corner, CI run of commit 7c69324). The amplitude loop settles from +-20 % of its regulated state without
ringing (make agc-settle, doc/design-notes.md).

## Clock squarer

CKRAW comes from a comparator of XS against its own mean (a 0.2 us RC), biased from the core's
mirror, with about 4 mV of hysteresis each way: while the crystal is still, CKRAW holds one rail,
never mid-rail. It toggles from about 20 mVpp on XS nominally and, with mismatch, in every sample
from 80 mVpp (own row sq_cycles_mc); it draws 5 to 9 uA and puts 31 to 38 fF on XS. The duty of
CLK_OUT is 46.4 to 52.4 % at the regulated swing over tt, ss and ff (osc, CI run of commit 7c69324),
but it spreads 36 to 59 % over mismatch samples at 80 mVpp (signoff/pending squarer_mismatch). Far
above the regulated swing, as after a disturbance, the loop cuts the core's sink, XS's level rises
and at ss the comparator stops (signoff/pending squarer_headroom).

## Layout

xo_core and xo_varcap are drawn in Magic from the kit's device generators (layout/xo_core.tcl,
layout/xo_varcap.tcl): M1 in an isolated p-well over deep n-well with its body tied to XS, the
mirror and sink interdigitated with dummies, CA in two mirrored halves with CB on the axis, and the
varcap's MIMs and switches mirrored about its centre. The core measures 214 x 209 um, the varcap
258 x 107 um.

![xo_core](xo_core.png)
![xo_varcap](xo_varcap.png)

## Results

The README's table lists every figure with the run that made it and whether it was simulated on
the schematic or with the drawn cells extracted. The trim bench searches the codes on block data at
1.80 V and checks them on the whole chain at 1.62, 1.80 and 1.98 V.

## Limits of this version

- The error after trim is 0.56 ppm at typical on the bench crystal, 1.30 and 1.21 ppm on crystals
  of 0 and 8 arcmin that sit half a coarse step off, and at most 1.52 ppm over 5 mismatch samples
  (CI run of commit 7c69324); the model misses the transistors by 0.65 ppm (signoff/pending).
- With mismatch the duty of CLK_OUT at the smallest regulated swing spreads beyond 45 to 55 %,
  and at twice the regulated swing the squarer stops at ss (signoff/pending).
- Rn misses at two crossing corners (ff, 85 C at 1.62 V, and ff with res and cap high;
  doc/crossings.md).
- The clock-ready logic acts in the model and the flow, not yet in the transistor run.
