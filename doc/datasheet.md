# vanxo datasheet

vanxo gives your microcontroller a temperature-compensated 12.8 MHz clock from a plain crystal, in
place of an external TCXO. A single-NMOS Colpitts core sustains the crystal; an amplitude loop holds
its swing small; a PTAT sensor reads the die temperature; a generator of weak-inversion log and
exponential amplifiers turns that reading into a cubic-plus-linear control voltage VCTRL; VCTRL
pulls the crystal through a variable capacitance at the core's source. You load the coefficients
once, per part and range, on static pins. The target is within 2 ppm over -40 to 85 C from a 1.62
to 1.98 V supply.

## Design

```
 IREF ─► xo_core (Colpitts M1, body at XS; nfet mirror, cascoded sink with RANGE leg) ◄─► XI ── crystal ── VSS
            VBN ─► xo_agc (weak-inversion detector on XS, own mirror stage) ─VBS─► the sink's gate only
                 XS ─► xo_sq (AC-coupled self-biased inverter, twin, Schmitt) ─► CKRAW ─► clkready ─► CLK_OUT
                 XS ─► xo_varcap (staggered fine segments on VCTRL + 3-bit coarse bank TRIM_CAP)
 VBN ─► bias ─► ts_ptat ─VTS, VREF─► cfg (V-to-I, class-AB split, log/exp cubers, DACs) ─VCTRL─► xo_varcap
 CKRAW ─► clkready (rtl/clkready.sv, in the model and the flow) ─► CLK_OUT, READY
```

| block | file | what it does |
|---|---|---|
| xo_core | ip/xo_core.sp | M1 (480/1) in an isolated p-well with its body at XS; CA 16 pF from XI to XS, CB 3.75 pF from XS to VSS; a self-cascoded nfet mirror from IREF sinks 102.5 uA (low range) or 322.5 uA (high range) at rest |
| xo_agc | ip/xo_agc.sp | a weak-inversion pfet detector on XS that lowers the sink's gate VBS through its own mirror stage, so no other bias moves with the oscillation |
| xo_varcap | ip/xo_varcap.sp | four fine segments (1.52, 3.04, 3.8, 3.8 pF MIMs, each over a triode nfet with a staggered threshold) on VCTRL, and a binary coarse bank of 0.55 pF units on TRIM_CAP |
| xo_sq | ip/xo_sq.sp | XS AC-coupled into a self-biased lvt inverter (L = 2) held at its trip point by a complementary pseudo-resistor, its twin, a Schmitt inverter and an output inverter: CKRAW; no bias from VBN |
| ts_ptat | ip/ts_ptat.sp, ip/ts_core.sp, ip/ota.sp | a weak-inversion nfet pair of area ratio 8, its gates held equal by an OTA; a gain divider and a follower give VTS |
| cfg | ip/cfg.sp and its leaves | V-to-I of VTS - VT0, class-AB split, log and exponential arrays that cube each half, current DACs for the offset, the line and the cube, summed into a transimpedance output VCTRL (0.2 to 1.2 V) |
| bias | ip/bias.sp | 1 uA legs mirrored from the core's reference diode |
| clkready | rtl/clkready.sv | reset synchroniser, counter and latch-based clock gate (synthesised with the kit's cells) |

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 5 uA sunk from your bias; at ss, -40 C, 1.62 V your source keeps only about 0.35 V between VDD and IREF (design review R37) |
| XI | analog | crystal terminal; the crystal's other terminal goes to VSS |
| RANGE | in | 0: low current, ESR up to 50 ohm; 1: high margin, ESR up to 140 ohm, cold start |
| TRIM_CAP[2:0] | in, static | coarse load, binary in 0.55 pF units; a higher code adds capacitance and lowers the frequency |
| TRIM_OFS[8:0] | in, static | offset: VCTRL up about 1.7 mV a code (1.79 mV by design, 1.67 mV in the model's fit at tt); a higher code lowers the frequency |
| TRIM_LIN[9:0] | in, static | linear term: TRIM_LIN[9] the sign (1 negative), [8:0] the magnitude |
| TRIM_CUB[6:0] | in, static | cubic term: 32 + TRIM_CUB units of the exponential arrays |
| TRIM_T0[6:0] | in, static | the cubic's centre: VT0 0.699 V (code 0) down to 0.516 V in 1.43 mV steps |
| RDY_SEL[3:0] | in, static | clock-ready count: 2^(RDY_SEL+4) cycles of CKRAW |
| RST_N | in | asynchronous reset of the clock-ready logic, active low |
| CLK_OUT, READY | out | the gated clock into up to 20 fF; READY high once CLK_OUT runs |

Drive the static pins from your supply rails; the benches drive each through 1 kohm.

## Electrical characteristics

Corners: tt (1.80 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V,
85 C, resistors and capacitors low), as signoff/vanxo.limits.toml sets them; a bench that sweeps
temperature or supply does so at each corner's process. "Extracted" is xo_core and xo_varcap
extracted from their layouts with the rest of the macro as schematic. The per-corner cells and
the worst come from the CI run on a clean clone of commit aafefd2 (`.ci/run`, empty HOME), where
every row of signoff/vanxo.toml was met and each planted fault failed its row.

| figure | limit | tt | ss | ff | worst (where) | from |
|---|---|---|---|---|---|---|
| Rn, low range, worst over VCTRL and TRIM_CAP (sustain_ac) | >= 250 ohm | 409.2 ohm | 416.8 ohm | 410.9 ohm | 409.2 ohm (tt) | extracted |
| Rn, high range (sustain_ac) | >= 700 ohm | 816.2 ohm | 847.9 ohm | 794.7 ohm | 794.7 ohm (ff) | extracted |
| Rn at 85 C, 1.62 and 1.98 V, low and high (rn_low_hot, rn_high_hot; ss with res and cap high) | >= 250, 700 ohm | 351.2, 774.0 ohm | 296.9, 731.6 ohm | | 296.9, 731.6 ohm (ss, 1.62 V) | extracted |
| Rn over 10 mismatch samples, low and high (rn_*_mc) | >= 250, 700 ohm | 391.6, 811.3 ohm | | | 391.6, 811.3 ohm (samples 1, 3) | extracted |
| pulling span, worst code and range (sustain_ac) | >= 80 ppm | 85.2 ppm | 82.6 ppm | 86.7 ppm | 82.6 ppm (ss) | extracted |
| pulling span over 10 mismatch samples | >= 80 ppm | 85.20 ppm | | | 85.20 ppm (sample 3) | extracted |
| overlap of neighbouring TRIM_CAP windows, low and high | >= 66 ppm | 83.3, 83.7 ppm | 80.8, 80.7 ppm | 84.7, 86.1 ppm | 80.8, 80.7 ppm (ss) | extracted |
| error after trim, both ranges, 1.62 to 1.98 V (trim) | <= 2 ppm (stretch 1 ppm) | 0.53 ppm | | | 0.53 ppm | extracted core, schematic compensation |
| error after trim over 5 mismatch samples, each trimmed | <= 2 ppm | 0.64 to 1.83 ppm | | | 1.83 ppm (sample 3) | extracted |
| error after trim, crystals of 0 and 8 arcmin half a coarse step off (trim_0arcmin, trim_8arcmin) | <= 2 ppm | 1.30, 1.03 ppm | | | 1.30 ppm | extracted |
| frequency shift over 1.62 to 1.98 V, trim fixed (supply) | <= 1 ppm | 0.30 ppm | 0.43 ppm | 0.47 ppm | 0.47 ppm (ff) | extracted |
| supply current, low range, in regulation at mid-codes (osc) | <= 160 uA | 70.4 uA | | | 70.4 uA | extracted |
| envelope ratio from half the regulated amplitude, low and high (osc) | >= 1 | 1.133, 1.187 | 1.204, 1.268 | 1.120, 1.163 | 1.120, 1.163 (ff) | extracted |
| envelope ratio from twice, low and high (osc_twice) | <= 1 | 0.945, 0.915 | 0.957, 0.927 | 0.966, 0.936 | 0.966, 0.936 (ff) | extracted |
| CLK_OUT rises in the last 20 cycles from twice (osc_twice, clk_twice) | >= 20 | 20 | 20 | 20 | 20 | extracted |
| regulated XI swing, mid codes and the load's extremes (osc, regulated runs) | <= 300 mVpp | 248.5 mVpp | 198.9 mVpp | 277.4 mVpp | 277.4 mVpp (ff) | extracted |
| least regulated XS swing (osc, regulated runs) | >= 80 mVpp | 116.5 mVpp | 94.8 mVpp | 128.2 mVpp | 94.8 mVpp (ss) | extracted |
| CLK_OUT duty in the regulated runs (stretch) | 45 to 55 % | 51.6 % | 48.6 % | 49.4 % | 48.6 % (ss) | extracted |
| CKRAW edges in 16 cycles at 60 mVpp, 10 samples (sq_cycles_mc) | >= 16 | 16 | 16 | 16 | 16 in every sample | schematic |
| CLK_OUT duty in those samples (sq_duty_mc, stretch) | 45 to 55 % | 51.84 to 53.24 % | 45.84 to 49.16 % | 51.20 to 52.68 % | 45.84 % (ss sample 1) | schematic |
| squarer start-up from the supply ramp (start_sq) | <= 50 us | 2.25 us | 3.09 us | 1.82 us | 3.09 us (ss) | schematic |
| sensor nonlinearity after a gain and offset fit (sensor_dc) | <= 1.0 C | 0.11 C | 0.09 C | 0.14 C | 0.14 C (ff) | schematic |
| phase margin, sensor and generator loops (stab_sensor, stab_gen) | >= 45 deg | 66.9, 57.5 deg | 68.6, 64.2 deg | 65.0, 52.6 deg | 65.0, 52.6 deg (ff) | schematic |
| model against transistors, f(T) after trim (model) | <= 0.5 ppm | 0.24 ppm | | | 0.24 ppm | model against extracted |
| clock-ready logic: failures, unknowns (logic) | 0 | 0, 0 | | | 0, 0 | RTL with the model |
| routed logic: violations, setup and hold slack (flow) | 0, >= 0 | 0, 37.4 ns, 0.107 ns | | | 0, 37.4 ns, 0.107 ns | routed netlist |
| xo_core alone: core current at rest, low and high (signoff/xo_core.toml; 70 uA is the architecture's budget, not met) | <= 70, 400 uA | 102.5, 322.2 uA | 102.5, 322.3 uA | 102.5, 322.2 uA | 102.5 (ff), 322.3 uA (ss) | extracted |
| xo_varcap alone: fine swing (signoff/xo_varcap.toml) | >= 10 pF | 12.10 pF | 13.55 pF | 10.73 pF | 10.73 pF (ff) | extracted |
| time from power-up to the squarer's threshold, low and high range (not a row) | | 1.36, 0.68 ms | 1.59, 0.76 ms | 1.15, 0.60 ms | | model, Rn extracted (model records, aafefd2) |
| time from power-up to settled, low and high range (not a row) | | 1.99, 0.99 ms | 2.32, 1.11 ms | 1.71, 0.89 ms | | model, Rn extracted (model records, aafefd2) |
| error after trim, low and high range, 1.62 to 1.98 V (the model bench's trim; a row at tt only) | <= 2 ppm at tt | 0.40, 0.53 ppm | 0.49, 0.58 ppm | 1.30, 1.16 ppm | | extracted core, schematic compensation (model records, aafefd2) |
| model against transistors, low and high range (the model bench; model_dev is the worse at tt) | <= 0.5 ppm at tt | 0.09, 0.24 ppm | 0.15, 0.21 ppm | 0.68, 0.21 ppm | | model against extracted (model records, aafefd2) |

Cells left empty are rows that run at tt alone. CI ran each configuration's rows through `signoff
run`; the README's table names the same runs. The last four rows come from the model bench run at
each corner outside CI (`signoff sim signoff/vanxo.toml model --corner tt,ss,ff --samples 0 -j 3
--out build/records/model` on commit aafefd2's netlists, then tools/model_records.py;
doc/model-records.md);
the trim there ran at ss and ff as well as at tt.

## The bench crystal

The benches use a Butterworth-Van Dyke model (benches/xtal.sp): C1 = 6 fF, C0 = 2.5 pF, R1 = 50 ohm
(low range) or 140 ohm (high range), L1 = 1/((2 pi fs)^2 C1), about 25.8 mH; beside it 0.5 pF of
package and board stray at XI, which belongs to the circuit and stays when a bench removes the
crystal. Its series resonance drifts as the AT-cut cubic

    fs(T) = fs0 (1 + A1 d + A2 d^2 + A3 d^3),  d = T - 25 C

| coefficient | value | source |
|---|---|---|
| A3 | 108.6e-12 /K^3 | Gerber and Ballato, Precision Frequency Control, vol. 2 (1985) |
| A2 | -0.45e-9 /K^2 | same |
| A1 | -5.08e-6 /K per degree of cut-angle offset; the bench crystal is cut 4 arcmin off, A1 = -0.339e-6 /K | same |

fs0 is set so that the crystal reads 12.800 MHz into CL_spec = 8.795 pF at 25 C, the load that the
sustaining circuit presented at mid-span (VCTRL 0.7 V), tt, 27 C, low range, when the varcap was
sized; it is a constant of benches/xtal.sp. The trim also runs on crystals of 0 and 8 arcmin moved
half a coarse step at 25 C (own rows trim_0arcmin and trim_8arcmin).

## Trimming

The frequency follows f = fs(T) (1 + C1/(2 (C0 + CL))), where CL is the load that the sustaining
circuit presents at its sustaining point (the core's current lowered until its negative resistance
equals R1). You set CL's temperature curve with five codes:

| code | width | what it moves |
|---|---|---|
| TRIM_CAP | 3 bits | the coarse window, 0.55 pF a unit; takes the crystal's offset and the MIM spread |
| TRIM_OFS | 9 bits | VCTRL's offset |
| TRIM_LIN | sign and 9 bits | the line in x = VTS - VT0 |
| TRIM_CUB | 7 bits | the cube in x, from the 32 fixed units up |
| TRIM_T0 | 7 bits | VT0, where x is zero |

The trim bench (tools/trim.py, `signoff sim signoff/vanxo.toml trim`) finds the codes as follows,
at 1.80 V:

1. The coarse windows: CL at six points of VCTRL from 0.2 to 1.2 V for each of the eight TRIM_CAP
   codes, 27 C, low range.
2. The needed load: from the crystal's fs(T), the CL that gives 12.800 MHz at each of 14
   temperatures, -40 to 85 C in equal steps of 9.6 C.
3. A first coarse code, whose window puts the mean needed load nearest VCTRL 0.7 V; then CL over
   VCTRL (21 points, 0.2 to 1.2 V) and the 14 temperatures for both ranges at that code.
4. The generator's parts: VCTRL of the whole macro at DC over the 14 temperatures at seven code
   settings (a base, an offset step, the line of each sign, the cube, and the line and base at a
   second TRIM_T0). The cube is read as two gains, one for each sign of x: each half has its own
   summer and exponential array, and their mismatch leaves one half 0.60 to 1.24 times the
   other (design deck of cfg alone, 10 samples at tt; doc/design-notes.md).
5. The coarse code of least predicted error, from the first code's tables moved by the windows; its
   own tables if it differs.
6. Per range, the fine codes of least predicted error (a least-squares start at every TRIM_T0, then
   a local search), verified on the whole chain at 1.62, 1.80 and 1.98 V and the 14 temperatures;
   five passes, each reading the last verified curve back into the prediction; the pass of least
   error at its worst supply is kept.

The trim needs the crystal's curve: here it is the bench crystal's formula. A production trim that
loads the coefficients from a two-temperature measurement is later work and not built. The trimmed
codes of the model records' run are in doc/model-records.md.

## Start-up and RDY_SEL

The crystal's envelope grows as exp(t/tau) from power-up, tau = 2 L1/(Rn - R1), until the squarer
toggles CKRAW, and then until the amplitude loop holds it. The clock-ready logic counts 2^(RDY_SEL+4)
CKRAW cycles from the first toggle before CLK_OUT runs. From the real-number model at each corner
(`make model-records`, doc/model-records.md; model, with Rn from the extracted sustaining circuit at
27 C, VCTRL 0.7 V):

| corner | range | tau | threshold reached | settled | CKRAW cycles from the threshold to settled | least RDY_SEL |
|---|---|---|---|---|---|---|
| tt | low | 137 us | 1.36 ms | 1.99 ms | 8,090 | 9 |
| tt | high | 68 us | 0.68 ms | 0.99 ms | 4,033 | 8 |
| ss | low | 159 us | 1.59 ms | 2.32 ms | 9,393 | 10 |
| ss | high | 76 us | 0.76 ms | 1.11 ms | 4,480 | 9 |
| ff | low | 122 us | 1.15 ms | 1.71 ms | 7,155 | 9 |
| ff | high | 63 us | 0.60 ms | 0.89 ms | 3,712 | 8 |

"Settled" is the later of the envelope within 1 % of its regulated amplitude and 4.6 tau past the
threshold; in the model the second is always the later. In each case the model's own clock-ready
logic, run at that RDY_SEL, raised READY after the settling and, one code lower, before it.

Set RDY_SEL to 10 (16,384 CKRAW cycles, 1.28 ms at 12.8 MHz): it covers both ranges at every
corner run here. RDY_SEL 9 would do for the high range alone. Know what these figures rest on:

- the envelope at power-up (1 uV) and the squarer's threshold (20 mV) are design values of the
  model, not block runs; each factor of 10 in their ratio moves the threshold by 2.3 tau;
- Rn is taken at 27 C, VCTRL 0.7 V and the trimmed TRIM_CAP at each corner's process; at other
  temperatures and codes Rn, and so tau, differs (see the Rn plot: the low range's Rn falls to about
  410 to 440 ohm near VCTRL 0.7 V and rises to 720 to 800 ohm at 0.2 V at tt);
- the model holds the envelope at the regulated amplitude at once, while the transistors' loop
  approaches it without overshoot over a few thousand cycles (make agc-settle); the 4.6 tau margin,
  3,700 to 9,400 CKRAW cycles, is meant to cover that approach. No transistor run starts the
  oscillator from rest yet, so this margin is not checked against the transistors.

If your crystal's ESR or your start-up conditions lie outside these, take RDY_SEL 11.

## Clock-ready behaviour

- Asserting RST_N clears CLK_OUT and READY at once. A high phase of CLK_OUT in progress is cut
  short; this happens only at reset entry.
- With RST_N low from power-up, CLK_OUT and READY are 0 before CKRAW moves (the logic bench's
  reset test holds one copy of the RTL so from time zero).
- After release, CLK_OUT stays low for 2^(RDY_SEL+4) + 2 cycles of CKRAW. Its first pulse is whole,
  and READY rises with it.
- The count runs from 16 cycles (1.25 us at RDY_SEL 0) to 524,288 cycles (41 ms at RDY_SEL 15).
- The logic acts in the model, the routed flow and the whole-circuit transistor run. Yosys maps
  rtl/clkready.sv to sky130_fd_sc_hd cells with a clkbuf_16 clock root, as the routed clock tree
  has (`make layout` writes build/logic/clkready.sp). `make osc-logic` runs the whole macro with
  those cells for 80 cycles at a 0.1 ns step, RST_N released 30.1 cycles in at RDY_SEL 0:

  | corner | READY on CKRAW rise, low / high range | runt CLK_OUT pulses | READY falls after rising |
  |---|---|---|---|
  | tt | 19 / 19 | 0 | 0 |
  | ss | 19 / 19 | 0 | 0 |
  | ff | 19 / 19 | 0 | 0 |

  (records' rows osc_ready, osc_runts and osc_ready_held, commit becad87, schematic: the
  records' configuration has no layout). At the 0.39 ns step of the 300-cycle runs the kit flops
  miscount at ff, so the kit-cell run takes 0.1 ns (doc/design-notes.md). CI's whole-circuit DC benches hold the logic at
  rest as its CKRAW pin load (7.4 fF, the clock root's input in the kit's Liberty); osc and
  osc_twice hold it ready: CKRAW through the clock root and the gate in kit cells to CLK_OUT, the
  flops and the latch as their pins' capacitance, and read the duty on CLK_OUT.

## Amplitude regulation

The oscillator starts with the full core current (102.5 uA low range, 322.5 uA high range); as it
grows, a weak-inversion detector on XS lowers the current of the core's sink through its own mirror
stage, so the bias of the sensor and the generator never moves with the oscillation. The detector
holds XS's swing in proportion to absolute temperature. In regulation XI swings 0.13 to 0.14 Vpp
at ss, 0.19 Vpp at tt and 0.25 Vpp at ff at mid-codes, and at most 0.28 Vpp with the heaviest
load (TRIM_CAP 7, VCTRL 1.2 V); XS swings at least 95 mVpp (osc's runs started at the regulated
state, at each corner, CI run of commit aafefd2). From 0.8 and 1.2 of its regulated amplitude the
loop settles without overshoot: at ff it moves at most 0.15 % a thousand cycles at cycle 6,000
(make agc-settle's bench at ff, commit aafefd2); at tt and ss the record is from commit fe15284,
before the sink's change (doc/design-notes.md).

## Clock squarer

XS reaches the squarer through a 100 fF MIM. The first inverter (lvt, 0.42/0.84 at L = 2) is held at
its own trip point by a complementary pair of long lvt devices in weak inversion from its output,
whose gates a replica inverter biases a diode drop either side of that trip point; the pair is
about 10 Mohm for small signals with under 2 fF at either end, and conducts harder as the swing
grows, so a large swing leaves the bias within millivolts. A twin inverter, a Schmitt inverter and
an output inverter square the signal into CKRAW. Each inverter takes its supply through 200 kohm,
which holds the current near 2 uA at ff. Nothing is biased from VBN, and XS's DC level does not
matter, so the squarer keeps running when the loop cuts the core's sink at twice the regulated
swing. From its design decks and benches (schematic, doc/design-notes.md):

| figure | tt | ss | ff |
|---|---|---|---|
| current with the crystal still, nominal (10 samples) | 2.8 uA (2.7 to 9.4) | 1.0 uA (1.0 to 1.1) | 5.2 uA (4.9 to 8.2) |
| capacitance at XS, 12.8 MHz | 12.2 fF | 14.3 fF | 5.6 fF |
| coupling time constant | 0.034 us | 0.041 us | 0.031 us |
| least XS amplitude that toggles | 3 mV | 2 mV | 3 mV |

Its rows are sq_cycles_mc (16 CKRAW edges in 16 cycles at 60 mVpp on XS in 10 mismatch samples),
sq_duty_mc (CLK_OUT's duty there, a stretch row), start_sq (the supply ramp until the first
inverter's input and output are within 20 mV, stricter than 20 mV from the trip point) and
clk_twice (CLK_OUT's rises at twice the regulated swing). 60 mVpp is the least regulated XS swing,
85 mVpp at ss, -40 C, times the amplitude loop's mismatch (0.82 at worst) less 6 %, rounded down.
With the crystal still, CKRAW rests at a rail in every noiseless run; in silicon the first
inverter's noise, amplified by the twin, may make it toggle at rest (signoff/pending
squarer_rest_noise).

## Plots

Frequency against temperature before trim (the bench crystal into CL_spec, compensation off: the
same at every corner and range) and after trim at tt, ss and ff. "Transistors" is the trim's
verified curve (xo_core and xo_varcap extracted, the rest schematic, at 1.80 V), "model" the
real-number model at the same codes (model bench, `signoff sim signoff/vanxo.toml model --corner tt,ss,ff --samples 0 -j 3 --out build/records/model` on commit aafefd2's netlists):

![frequency against temperature](freq_temp.png)

Rn at the nominal bias and CL at the sustaining point against VCTRL, tt, 27 C, 1.80 V, TRIM_CAP 0,
4 and 7 (transistors: `make load-curves`, xo_core and xo_varcap extracted, the rest schematic,
`signoff sim benches/records.toml load_curves --corner tt --samples 0 --out build/records/load_curves`, on commit aafefd2's netlists):

![Rn and CL against VCTRL](load_curves.png)

Start-up envelope of each range at tt (model, `make model-records`):

![start-up envelope](startup.png)

## Layout

xo_core and xo_varcap are drawn in Magic from the kit's device generators (layout/xo_core.tcl,
layout/xo_varcap.tcl; `make layout`): M1 in an isolated p-well over deep n-well with its body tied to
XS, the mirror and sink interdigitated with dummies, CA in two halves mirrored about M1 with CB below
it and the 20 pF hold of the cascode gates at the bottom, each MIM's top-plate contact over a fifth
of its plate. The varcap has seven columns, left to right CC2, CF2, CF3, CF4, CF1, CC1, CC0, each MIM
above its switch: the fine segments in the middle, the coarse bank at the ends. It is not mirrored:
one coarse column lies left of the fine ones and two right, and only CF3 and CF4, whose MIMs are
equal, stand side by side as mirror images. The core measures 249 x 209 um,
the varcap 258 x 107 um. The pictures come from the GDS by tools/layout_png.py (`make layout-png`).

![xo_core](xo_core.png)
![xo_varcap](xo_varcap.png)

## What is not met or not built

From signoff/pending, as of this version, and the model records' check of the code steps:

| item | state |
|---|---|
| compare_gap | not met: the running oscillator's frequency lies 1.5 to 4.6 ppm above the AC sustaining-point figure that the trim uses, and the gap spreads 0.22 to 2.54 ppm over -40 to 85 C against 0.1 ppm (make compare, commit fe15284); its cause is not found yet, so the error after trim is met by the AC definition only |
| squarer_rest_noise | not met (plan R11): with the crystal still, the twin's output may rest inside the Schmitt's hysteresis with 200 to 236 mV rms of noise on it, so CKRAW may toggle at rest in silicon (the transient is noiseless) |
| xo_core core_low | not met: the core takes 102.5 uA at rest in the low range against the architecture's 70 uA budget; the start-up margin at 85 C needs it (rn_low_hot). The supply current in regulation, the specification's row, is 70.4 uA at tt |
| coarse_reach | not met (plan): the TRIM_CAP bank moves the window 92 ppm against 140 to 190 ppm |
| cfg_cube_shape | not met (plan): the cube's shape error 0.9 to 3.0 % of its swing against about 1 % |
| code LSB (R9) | not met in the model at tt: the largest step of f over -40..85 C is 0.72 to 0.74 ppm for TRIM_OFS, 0.87 to 0.91 ppm for TRIM_LIN, 0.28 to 0.29 ppm for TRIM_CUB and 1.5 to 1.6 ppm for TRIM_T0, and 0.26 to 0.74 ppm at the trimmed codes, against 0.2 ppm; the varactor's steepest slope sets it (doc/model-records.md) |
| TRIM_CAP sweep | not made: the model's parameter file holds the load table of the trimmed TRIM_CAP only, so the records sweep the four fine codes alone |
| review R27, R31, R34, R35, R37, R38 | open findings of the design review, each with its issue (doc/design_review.rst): the AC sustaining point's bias, CI's length, the transient's gap to the AC figure, the detector's margin at rest, the blocks' bench loads |
