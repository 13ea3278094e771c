# Design notes: failures met, their causes and fixes

Each entry names what was seen, where, and what was done. "Seen in" names the run.

## xo_core: gate-bias stack too tall (schematic, design deck at tt)
Seen: a replica of M1 on an lvt cascode diode on the VBN diode needed IREF to sit at 1.806 V, and the
reference current starved (12 uA in the low range). Fix: a self-cascoded reference (an lvt device
over an nfet, both gates at VBN), with the sink's lvt cascode gates also at VBN: IREF at 1.17 V and
XS = VBN = 0.58 V.

## xo_core: VBN too high with the first mirror diode (schematic, design deck at tt)
Seen: a diode of W/L 5 gave VBN = 0.63 V and took the sink's headroom. Fix: W/L 20, near weak
inversion (VBN = 0.59 V); the sink devices scaled to match (240/1 and 960/1).

## xo_core: false operating points from the kit's pw2dn junction (schematic, design decks at tt)
Seen: the core's operating point changed with trivial netlist edits (82, 36 and 66 uA from the supply
for the same circuit; XS at 1.99 V above VDD in one), and KCL did not close at XS. Cause: the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn subcircuit has a broken DC curve in ngspice (zero
current from 0.1 to 0.6 V forward, then -0.55 mA at 0.7 V), and Newton settled on false points.
Fix: the p-well to deep-n-well junction is its capacitance alone (0.19 pF at 1.2 V reverse, read from
the same model by AC). The "82 uA, sink mirrors 15 times" of the first cut was this fault: the core
draws 60 uA plus the 5 uA reference in the low range.

## Rn design deck: ngspice control-language traps (design deck)
Seen: `let k` collides with ngspice's constant k; `j*x` is not valid (j(x) is); a loop counter kept
in the op plot is not visible once `ac` switches plots. Fix taken in tools/xoac.py: the loop is
unrolled in the generated deck and the results are written with wrdata and read by tools/xtal.py.

## sustain_ac: too slow, then out of memory at ff (signoff sim sustain_ac)
Seen: the first cut wrote 53 of 964 AC points in 30 minutes; after the pw2dn fix the bench ran in
50 s at tt but ngspice was killed at ff ("approaching max data size", 3.3 GB). Cause: every `ac` left
a plot of every node in memory, thousands of them. Fix: `save xi` and `destroy all` after each point
(12 s at ff), and a two-pass sustaining-point search: 13 IREF scales from 1e-3 to 1, then three
inside the bracket.

## xo_sq: CKRAW stuck high in the whole-circuit transient (osc at tt)
Seen: CLK_OUT at 1.8 V for all 300 cycles. Cause: the L = 4 gain inverter's 48 fF input took most of
the 42 fF coupling capacitor's swing, and the Schmitt's feedback devices (L = 0.5) were four times
stronger than its L = 2 stack, so its thresholds lay outside the swing. Fix: gain inverter at
L = 0.5 (12 fF input, 70 % of the XS swing at SI), a small skewed Schmitt (thresholds 1.10 and 0.97 V,
both above the 0.74 V rest level, so CKRAW rests high instead of mid-rail, R11). Duty 46.9 % at tt.

## Whole-macro DC: gmin stepping at every point (trim, supply; open)
Seen: each temperature point of a DC sweep of the whole macro took 1.2 to 6 s, and every one logged
"Starting dynamic gmin stepping"; cfg alone does the same (26 points in 21 to 30 s). More Newton
iterations (itl2 = 500) made it slower. Cause: signoff's .spiceinit sets ngbehavior=hsa, under which
ngspice 45 starts every DC sweep point from its built-in guess instead of the point before; a cold
start of cfg needs about 590 Newton iterations against the 100 allowed. Without hsa the same sweep
gives the same VCTRL within 1 uV, steps only 3 times and takes 5.4 s (design deck). `set
ngbehavior=std` in .control has no effect (the mode is read at parse time). Not changed yet.

## cfg: supply rejection (schematic, cfg_dc)
Seen: 43.6, 42.7, 40.1 dB at tt, ss, ff against 55 dB. Causes, found by the move of each node for
20 mV of VDD and confirmed with `tf`: the T0 reference node carried 1.79 nA, and the simulator's
1 pS junction conductance on its nfets took a share that moved with VDD (0.014 % of Ix, tripled by
the cube); the pfet-leg cascodes let each leg's VSD follow VDD (DIBL); the Iu log buffer's offset moved
with its load. Fix: the T0 reference at 17.9 nA with a 160/4 cascode, L = 8 cascodes on the pfet legs,
the Iu buffer at four times its stage-2 current: 56.5, 53.6, 54.4 dB (open at ss and ff).

## trim with mismatch: TRIM_T0 at its end (CI, ferr_trim_mc; open)
Seen: 25.4 and 8.8 ppm in two of five samples, with TRIM_T0 at code 0 and TRIM_CUB at 0, and a cube
that no longer fits the line's cube (cube_fit_mv 105 mV). Cause, from the figures: the sensor's
mismatch moves VTS by -21 to +45 mV at 27 C (sensor_dc, 10 samples), while TRIM_T0 spans VT0 0.559
to 0.646 V; the plan asks TRIM_T0's range to absorb the sensor's offset too. Next: widen VT0's range.

## ts_ptat: first-cut failures (schematic, sensor_dc)
- VTS stuck at 0.615 V above 55 C: res_high_po_0p35 read as 2 kohm/um where it is about 1 kohm/um,
  so the divider and its load took all of the OTA's stage 2. Fix: 1.25 Mohm dividers and a follower.
- Nonlinearity 1.15 C: M2's current flows into the divider node, so VTS = G VS - I R2 and I(T) R2(T)
  curves. Fix: M1 gets a source resistor equal to R1 || R2, which cancels the feed current.
- Nonlinearity 1.5 C with pair units of W/L 4 (moderate inversion). Fix: W/L 32 (0.23 C); W/L 64 at
  25 nA was worse (0.96 C), with the OTA's offset growing at hot.
- OTA offset moving with temperature: the resistive load cut stage 2's gain to about 30. Fix: the
  follower.
- Mismatch up to 0.71 C: the pfet feed pair in strong inversion, and the OTA load's offset through
  gm3/gm1. Fix: feeds 2/20, OTA load 2/4, stage 2 12/4, input pair 20/2: worst of 10 samples 0.40 C.
- Bias legs gave 0.94 uA with W = 4 in one finger against the reference's 10 um fingers. Fix: W = 4.25.
- A wider IB diode for more headroom gained 34 mV at ss and worsened the nonlinearity; reverted.

## clkready and the flow
- Synthesis folded the gate latch's clear into its enable, NAND(CKRAW, RST_N) into a plain latch:
  RST_N gated the clock, hold was -24.2 ns, repair added 91 buffers and placement failed (DPL-0036).
  Fix: the kit's latch with a reset pin (dlrtn_1), its RESET_B to Q arc untimed (the cut high phase at
  reset entry is the stated behaviour).
- 0.5 ns of clock uncertainty on hold too: -0.29 ns flop to flop, placement failed on a 60 um die.
  Fix: 0.5 ns for setup, 0.1 ns for hold, an 80 um die.
- Icarus 13's $isunknown on a concatenation of known bits returns 1 (34,207 false unknowns). Fix:
  test each vector alone.
- Icarus reads "\r" in a string as the letter r, which cut parameter names. Fix: compare with 8'h0d.
- The flow's report has one path per group: the first hold slack read was the asynchronous group's
  14.24 ns where the worst is 0.11 ns. Fix: the least over the section, from 6_report.json.

## cfg: log amplifier with a bare current-fed input (paper)
Seen in analysis: the OTA and the current-fed node are both integrators, so the phase margin is
about 0 degrees, and the device's gm moves 100 times over the current range. Fix planned: a resistor
from the node to the reference turns the node into a pole; its price is OTA offset over that
resistor as a current error, left to the trim.

## cfg: OTA current budget (paper)
Seen: ten copies of the shared 3 uA OTA would take about 30 of the generator's 35 uA. Fix:
ip/cfg_ota.sp, about 0.75 uA each, with one shared bias diode. Not simulated yet.

## cfg: class-B split at the V-to-I node (paper)
Seen: with VTS at 0.25 V the pfet follower's gate would have to go below VSS. Fix planned: copy the
current to a node held at VREF and split it there with low-threshold followers.

## cfg: constant floor on I+ and I- (paper, open)
A floor If added to each half leaves 3·If·x·|x| in the cube, about 1.5 % of the cube at full scale,
which no trim removes; kept to about 4 nA (0.75 %) and left to the trim search to judge.

## ota: resized for the sensor (supersedes the figures below)
The sensor's mismatch work resized the OTA (input pair lvt 20/2, load 2/4, stage 2 12/4, still 3 uA);
its unity-buffer figures below are of the old sizing and were not rerun. Rz is about 40 kohm.

## ota: input pair starved at ss with a 0.8 V common mode (schematic, build/dev/ota_ac.sp at ss)
Seen: with standard pfet_01v8 inputs at 1.62 V, -40 C, |VGS| plus the tail's headroom passed the
supply; the tail starved (2.3 uA) and the unity-gain frequency fell to 3.5 kHz. Fix: pfet_01v8_lvt
input pair, W/L 10/1, deep in weak inversion: 76 dB and about 0.9 MHz up to 0.9 V common mode
(measured with the earlier Rz of l = 20).

## ota: phase margin at ff with 2 pF (schematic, build/dev/ota_ac.sp at ff)
Seen: Rz of about 65 kohm (1.6/gm2) gave 56 degrees; the second pole sits near 3 MHz since gm2 is
about 40 uS at 1.5 uA. Fix: Rz about 128 kohm (3/gm2), a left-half-plane zero near p2: 61 degrees.
Figures with the final Rz, unity-gain buffer, 2 pF, 0.5 V common mode: tt 74.4 dB, 0.89 MHz,
66.5 deg, 2.98 uA; ss 74.5 dB, 0.92 MHz, 71.9 deg; ff 73.8 dB, 0.91 MHz, 60.6 deg (design deck, not a
signed bench; input range not rerun with the final Rz; mismatch offset not run).

## xo_core and xo_varcap: second sizing (schematic, sustain_ac at tt, ss, ff)
- Sink cascodes coupled XS onto VBN: rn_low 49 ohm and rn_high 509 ohm at tt with the new sizes.
  XS reached VBN through the cascodes' Cgd, and VBN also drives the mirror gates, so the sink current
  followed XS (holding VBN at AC ground doubled Rn). Fix: the cascode gates on their own node VBC.
- VBC left free behind its resistor: rn_high 487 ohm; XS moved the cascode sources onto the sink's
  drain capacitance. Fix: a 20 pF MIM holds VBC (10 pF left ff 18 ohm short).
- Fine segments clustered: four equal 2.5 pF segments switched within 0.55 to 0.8 V and rn_low
  dipped to 143 ohm at 0.6 V; width and threshold stagger a 60 fF gate load over only about 0.3 V.
  Fix: unequal segments, smallest first (1.52, 3.04, 3.8, 3.8 pF), smaller CA and CB.
- High-range current past Rn's peak in gm (360 uA read lower); fix: 257.5 uA.
- M1 960/1 too wide: its 4 pF of gate capacitance cost rn_low and span; fix: 480/1.
- A single instance of w=1200 nf=120 stopped ngspice with "could not find a valid modelname";
  avoided, cause not found.
- The coarse bank reaches 92 ppm against the plan's 140 to 190 (doc/attempts/coarse_reach-1 to -3).

## cfg: first-cut failures (schematic, cfg_dc and stab_gen)
- VT0 read 37 mV low: the T0 reference's nfet leg ran at VDS 1.6 V against its diode's 0.35 V (DIBL).
  Fix: an nfet cascode from the 0.70 V tap.
- The I- half's cube was 2.5 % larger than the I+ half's: cascoded pfet legs at VSD 0.58 V against
  0.35 V for their diodes. Fix: IB_CFG1 diode low-Vt W1 L3, cascodes L = 4.
- The T0 DAC read 108 nA instead of 25 nA at ff, 85 C: low-Vt pfet units leak 0.5 nA each at VSG = 0.
  Fix: standard-Vt units.
- The T0 reference diode pulled to VDD at ff, 85 C by off minimum-length pass switches. Fix: L = 1 on
  every pass and pull switch.
- The T0 range shrank to 0.61 to 0.65 V at ss, -40 C: the pfet pass switch drops tens of mV with its
  gate near 0.77 V. Fix: a transmission gate.
- The V-to-I lost hold above x = +0.1 V at ss, -40 C (the split's Mp too small). Fix: Mp W32 L1,
  Mn W2 L2.
- stab_gen read noise for loop gain: 1e9 H, 1 F and a 1e15 ohm open left the AC matrix
  ill-conditioned. Fix: 1e6 H, 1 uF, 1e12 ohm, sweep from 10 Hz.
- V-to-I phase margin 47.7 deg with 5 pF. Fix: 10 pF on the V-to-I and summer OTAs.
- Supply rejection 40 to 44 dB against 55 dB (open): the summers' and the Iu buffer's offsets move
  with VDD, and the cube multiplies a gate-voltage error by about 33 at full cube.
- The plan's OTA log amplifier has two integrators in its loop (about 0 deg of margin): the log
  devices are diode-connected instead, which leaves their VDS at their own gate voltage while the
  arrays sit at 0.35 V; the cube's shape error is 1.0, 2.8 and 2.1 % at tt, ss, ff (open).

## xo: the kit's pw2dn junction as a D element (design deck at tt, sustain_ac's AC points)
Seen (R21): with M1's well junction written as the kit's diode_pw2dn (under signoff's models a D
element inside a subcircuit), Re Zc at XI read -111 ohm at 5 nA of IREF against +23 ohm with the
same junction as a 0.315 pF capacitor, and the sustaining-point search found no crossing of 50 ohm
down to 1e-3 of the bias. A reverse-biased junction adds no negative resistance: the model adds a
false negative conductance at XS. Fix: the junction stays a capacitance, now in ip/xo.sp (a level,
not a drawn cell), since an ideal element in xo_core would fail LVS and Magic does not extract it.

## cfg: TRIM_T0 range too narrow for the sensor's offset (trim with 5 mismatch samples, tt)
Seen: ferr_trim_mc 25.2 ppm, with TRIM_T0 at its end in two of five samples; the sensor's mismatch
offset moved VTS -21 to +45 mV at 27 C against VT0's 0.554 to 0.645 V. Fix: the T0 unit current
doubled (0.358 nA from 50 reference units) and the base cut from 77 to 6 units: VT0 0.509 to
0.691 V in 1.43 mV (0.54 K) steps. Half a step leaves about 0.17 ppm of the crystal's cube
unmatched, within the code-rounding line of the accuracy budget.

## xo_varcap layout: Magic counts metal4 over metal3 inside each MIM (signoff run signoff/xo_varcap.toml, ff)
Seen: with the generator's full top-plate contact the extracted swing read 11.14 pF at ff against
10.72 pF on the schematic, 4 % high. Magic extracts the metal4 strap over the MIM's metal3 bottom
plate (84 aF/um2) as more XS-to-plate capacitance, though the MIM's own top plate screens it in
silicon. Fix: the top-plate contact is a strip over 20 % of each plate (ccov 20); the extracted
swing is now 1.4 % above the schematic's. The drawn block also adds 0.18 pF at XS with the switches
off, mostly the bottom plates' metal3 to substrate; that is real and stays.

## xo_core layout: what extraction adds (signoff sim sustain_ac at tt, drawn core against schematic)
Seen: rn_low 281 to 265 ohm, pull_span 93.7 to 86.7 ppm at tt with the drawn core (ss 287 to 270,
ff 282 to 264); rn_high barely moves. Two causes. Magic counts metal4 over metal3 under each MIM as
wiring on top of the device (about +4.4 %: 0.70 pF on CA, 0.17 pF on CB, 0.86 pF on CBC); without
that double count tt reads 275 ohm and 87.7 ppm, so most of the loss is real wiring. And Magic
extracts the isolated p-well over deep n-well as a plain 0.12 pF from XS to VDD, which ip/xo.sp
also held in its junction estimate. Fix: CDW in ip/xo.sp is cut to the 0.195 pF that Magic does
not see; the rows hold with the loss.

## xo_core extracted: six times slower (signoff sim sustain_ac at tt)
Seen: sustain_ac took 168 s with the drawn core against 28 s on the schematic; the extraction has
one device per 10 um finger, 269 in place of 13. Fix: make layout merges parallel fingers of the
same nets, model and length into one device of summed W, areas and perimeters
(tools/merge_fingers.py, tested), keeping every capacitor Magic extracted; signoff/vanxo.toml
names that netlist as the core's `extracted` one. sustain_ac then took 33 s and gave the same
figures within 0.1 ppm and 1 ohm.

## cfg: the cube unit too coarse, TRIM_CUB at 0 (trim at tt)
Seen: the trim search chose TRIM_CUB 0 to 3 of 127 in both ranges, with the fixed 32 exponential
units already near the whole cube the bench crystal needs; one unit moved -40 C by about 1 ppm, so
the code could neither fall lower nor step finely (R9). A first fix doubled Iu with its log device,
which changed nothing: the cube follows Iu's current density, not Iu. Fix: Iu doubled into the
same 14-unit log device, a quarter of the cube for each exponential unit.

## ts_ptat: VTS offset over mismatch beyond TRIM_T0's range (signoff sim sensor_dc --samples 10 at tt)
Seen: VTS at 27 C spread -21 to +45 mV about its nominal (standard deviation 18.6 mV, over 10 K of
apparent temperature), more than TRIM_T0 absorbs, so ferr_trim_mc failed. Cause: every offset in
the loop reaches VTS 7.9 times. A per-device sensitivity, weighted by the kit's threshold mismatch,
put 19 mV of an estimated 25 mV in the OTA's low-Vt input pair (20/2; the low-Vt pfet mismatches
most in the kit, 10.9 mV um) and 13 mV in its nfet mirror load (2/4), whose gm equals the pair's;
the single PTAT unit and the pair's pfet feeds followed at about 5 mV each. Fix: input pair 110/11
and load 22/11, still in weak inversion (a strong-inversion load let O1 drift from D1 with
temperature, 1.7 C of nonlinearity at ff), stage 2 at 132/11, Cc 40 x 40 um against the pair's
gate capacitance; the PTAT unit 45/1.4 and each feed two 4/20 in series. VTS spreads 7.25 mV over
the 10 samples; nonlinearity at most 0.18 C, phase margin at least 65 deg, slope +0.8 %, current
unchanged. Start-up from a supply ramp settles in 23 to 38 us (13 to 19 us before).

## xo_agc: first cut (design decks of the sustaining circuit with the bench crystal, tt, ss, ff)
The loop regulates and settles in both ranges at every corner: XI 0.23 Vpp at tt, 0.17 at ss,
0.28 at ff (VCTRL 0.7 V), XI and XS inside the rails, the sink just saturated, VBN the same at
rest and oscillating within 0.01 mV, the AGC's own current 2.3 to 2.4 uA. Failures on the way:
- An nfet detector latched the loop into a relaxation cycle: XS's DC level, which rises as the sink
  current falls, reached its gate through the coupling capacitor as positive feedback (a loop gain
  of about 16). Fix: a pfet detector, whose gate path opposes the loop; RG 150 kohm.
- A pfet detector at L = 1 gave half the expected response (its slope 18 /V, n about 2) and DIBL put
  its rest current 8 % above its diode's. Fix: L = 2 and a threshold of five unit devices against
  four, since narrow devices of unequal width kept a ratio of 1.1 where 1.5 was drawn.
- The detector's reference diode carried the AC through its 300 kohm node and rectified it back.
  Fix: 2 pF from that node to VDD.
- The second stage cost 20 ohm of rn_low_mc with 1/5 copies at L = 1. Fix: a long twin copy and
  diode (7/4) and a 24/4 pfet mirror.
- The high range ran 12 % larger with RD halved. Fix: the excess mirrored twice as strong there.
Open: at ff with the heaviest load (VCTRL 1.2 V, TRIM_CAP 7) XI passes 0.3 Vpp (0.319 and still
rising): the loop holds XS, and XS/XI runs 0.52 to 0.78 over VCTRL and code; detecting M1's gate
swing XI - XS would remove that term. The set point scales with temperature (about x0.8 at -40 C,
x1.2 at 85 C), as a weak-inversion detector's does.

## xo_sq at the regulated swing (crossings and the AGC's design decks, ss, -40 C, 1.62 V)
Seen: CLK_OUT stuck high at ss, -40 C (duty 100 % in make crossings). Driven alone, the squarer did
not toggle below 0.24 Vpp at XS at ss, while the loop holds XS near 0.12 Vpp there: its one gain
inverter gives about 3.4, and the skewed Schmitt's thresholds sit 0.4 V above the bias point.
Cause: at ss, -40 C the self-biased L = 0.5 inverters run at about 0.05 uA, so their gain at
12.8 MHz is set by gm/C; the same inverters draw 9 uA each at ff, so more stages alone break the
15 uA budget there. Fix: two DC-coupled L = 0.25 gain inverters and their replica, each with
250 kohm in both sources and a MIM bypass on the gain stages (about 1.5 uA a stage at ff); a
small MIM couples them to a long slicer biased from a second replica, whose trip lies 80 to 116 mV
below its bias, so CKRAW rests high whatever the gain stages' offsets. The squarer alone toggles
from 0.03 Vpp at tt, ss and ff at both supply ends, duty 50.6 to 53.6 % from 0.05 to 0.6 Vpp,
at most 6.5 uA, 14 to 18.5 fF on XS; start_sq 1.05 to 1.21 us. Open: the first stage's offset
against its replica stops toggling below about 0.12 Vpp at ss in about half of 8 mismatch samples
and spreads the duty 42 to 60 %; the slicer's rest margin is about 3 sigma of its input noise (a
.noise run), so CKRAW may chatter at rest. An offset-free first stage and hysteresis in the slicer
are the next steps.

## xo_sq with mismatch (design decks of xo_sq alone, 8 samples at tt, ss, ff)
Seen: with the replica-biased gain inverters, half of 8 mismatch samples at ss stopped toggling
below about 0.12 Vpp at XS (one needed 0.4 Vpp), while the loop holds XS near 0.1 Vpp at ss, -40 C.
Cause: gain inverter A's trip point against its replica's (about 13 mV sigma for these small
devices), times the DC gain of A and B, set B's rest near a rail, where it has no gain. Self-biasing
each inverter through a resistor made it worse (needed 0.4 to 0.6 Vpp even without mismatch): the
kit's res_high_po carries about 44 fF at each end of a 700 kohm bar, which loads an output whose own
load is a 2 fF gate, and at ss, -40 C these inverters have no gain to spare (gm/omega C about 1).
Fix: a comparator in place of the inverters. XS against its own mean XR (390 kohm and 0.5 pF,
0.2 us) on an lvt pfet pair of 16/1 with a tail of 4 uA from VBN, a mirror load of 4/2, and a
second stage of 3/0.75 against 4 uA whose W/L tracks the load's, so it trips near the middle of
the first stage's swing; a current of about 60 nA switched into one side or the other gives about
4 mV of hysteresis each way, more than twice the 3-sigma input noise, so CKRAW holds one rail with
the crystal still. Its current comes from the bias, not from the self-biased trip of an inverter,
so the gain is the same at every corner. In the decks it toggles from 20 mVpp nominally (duty 48 to
53 % from 30 mVpp up) and each of 8 samples from 20 to 80 mVpp at tt, ss and ff; it draws 5 to
9 uA (the second stage's 4 uA flows only while CKRAW is high) and puts 31 to 37 fF on XS
(at most 50); start_sq 1.3 to 1.5 us (XR settling within 2 mV). With 2 pF at XR (0.78 us) osc gave a
duty of 60.7 % at ss: in osc's late window XS's level still climbs about 4 mV/us as the loop
settles, and XR lagged 3.7 mV behind XS's mean (read from the saved XS and XR of that run); 0.5 pF
cuts the lag to under 1 mV. The own row sq_cycles_mc holds
the toggling at 80 mVpp in 10 samples at tt, ss and ff (bench sq_sense). Open: at 80 mVpp the duty
of CLK_OUT spreads 36 to 61 % over the samples (sigma 6 to 7 %, from an input offset of about
5 mV sigma); nominally it is 48 to 52 %, and osc gives 46.4 to 52.4 % at tt, ss and ff. The second
stage's device was chosen from four (3/0.75, 3/0.6, 3/0.5, 4/0.6; duty spread over the corners
4.0, 3.8, 3.5 and 4.2 %); its twin of the load (4/2 at 2 uA) held the corners within 0.6 % but at
62.5 to 63 %, the second stage's slow rise at 2 uA.

## xo_sq: headroom above the regulated swing (CI run of commit 7c69324, osc_twice)
Seen: osc_twice, pre-charged at twice the regulated amplitude, still decays at every corner
(decay_low and decay_high met), but its CLK_OUT duty read 0 % at ss and 37.8 % at tt (54.7 % at
ff). Cause: above the set point the loop drives VBS to about 0.05 V and the sink's current near
zero, so XS's level climbs toward XI less a threshold; the comparator's lvt pfet pair sits at XS
plus its gate-source voltage, and at 1.62 V, -40 C its tail runs out of drain voltage. The old
AC-coupled inverters did not care about XS's level. Not mended yet: both comparator inputs
AC-coupled to one fixed bias would free the pair from XS's level (signoff/pending
squarer_headroom). The duty row is read in osc, which approaches the set point from below, as a
start-up does with an overdamped loop.

## xo_agc: the swing at ff (AGC probe design runs, osc)
Seen: XI 0.31 to 0.32 Vpp at ff at mid-codes and 0.35 Vpp at VCTRL 1.2 V, TRIM_CAP 7 in the loop's
probe (the amplitude loop driven alone by a sine at XS at each sustaining point), against 0.3.
Cause: the detector holds XS at I0(A/nUT) = 5/4, about 0.97 nUT, and UT grows 1.54 times from
-40 to 85 C, while XS/XI falls to 0.46 with the heaviest load. Fix: the threshold at 8/7 of IQ
(seven units against eight, IQ about 380 nA), A about 0.74 nUT, with the mirror onto VBS cut from
8/1 to 32/7 so that the loop gain stays. The probe gives XI 183 to 283 mVpp at ff (XS 119 to
144 mVpp) and 131 to 202 mVpp at ss (XS 85 to 103 mVpp), which the comparator squarer meets.

## xo_core layout: the MIM contact (signoff run signoff/xo_core.toml)
Seen: rn_low_mc 247.5 ohm in the worst of 10 samples with the drawn core, against 250; of the
18 ohm that extraction took from rn_low, about 12 came from Magic counting metal4 over metal3 inside
CA and CB as wiring on top of the MIM. Fix: the top-plate contact on a fifth of each plate
(ccov 20), as in xo_varcap; DRC and LVS still clean.

## xo_agc: the loop settling (make agc-settle at commit 3c90ff0, tt, drawn core extracted)
Four runs of 6,000 cycles of the sustaining circuit with the bench crystal, VCTRL 0.7 V, VBS started
at its regulated value and the motional current pre-charged at 0.8 and 1.2 of the regulated one.
Both starts end on the same amplitude: 115.72 and 115.75 uA in the low range, 110.59 and 110.65 uA
in the high range. Over the last 1,000 cycles the envelope moves at most 0.044 % peak to peak, and
its mean differs from the 1,000 cycles before by at most 0.067 %: no sustained envelope oscillation.
The AGC's design decks at ss showed damped ringing of about 900 cycles' period, settled by cycle 2,000.

## xo_agc: the loop settling with the threshold at 8/7 (make agc-settle, commit fe15284)
Runs: `make agc-settle` at tt (its figures read from the command log: the names then held a point,
which signoff does not read as a figure, mended in commit 8739b21), and the same bench at ss and ff
(`signoff sim benches/records.toml agc_settle --corner ss,ff`); drawn core and varcap extracted.
Each corner, four runs of 6,000 cycles from 0.8 and 1.2 of the regulated motional current.

| corner | range | end from 0.8, 1.2 (uA) | apart | last 1,000 cycles, peak to peak | change from the 1,000 before |
|---|---|---|---|---|---|
| tt | low | 92.67, 92.77 | 0.1 % | 0.09 %, 0.04 % | 0.12 %, 0.09 % |
| tt | high | 90.71, 90.81 | 0.1 % | 0.07 %, 0.05 % | 0.13 %, 0.09 % |
| ss | low | 69.62, 69.63 | 0.01 % | 0.04 %, 0.03 % | 0.03 %, 0.02 % |
| ss | high | 67.71, 67.73 | 0.02 % | 0.03 %, 0.03 % | 0.04 %, 0.03 % |
| ff | low | 107.16, 107.50 | 0.3 % | 0.17 %, 0.13 % | 0.27 %, 0.20 % |
| ff | high | 106.60, 106.79 | 0.2 % | 0.09 %, 0.10 % | 0.19 %, 0.12 % |

Both starts approach one amplitude from either side without overshoot at every corner: the loop is
overdamped. It is slower than with the threshold at 5/4 (settled by cycle 2,000 at tt then): the
detector's gain at 0.74 nUT is, from the slope of I0, about 0.76 of what it was at 0.97 nUT, and at ff the approach still
moves about 0.2 % a thousand cycles at cycle 6,000.

## Transient frequency against the AC sustaining point (make compare, R13, R23)
Run: `make compare` at commit 8f8b785 (the AGC's first cut, the first squarer, the drawn core and
varcap extracted), tt process: 20 cases, each two 1,500-cycle transients of the sustaining circuit
with the bench crystal, pre-charged at 0.8 and 1.25 of the regulated motional current with VBS
started at its regulated value, the frequency read over cycles 300 to 1,499 from the phase slope and
corrected for warping from the steps taken, and interpolated to zero envelope growth. The run
stopped at its summary because the four -40 C cases did not bracket (both runs decayed); the same
transient files were read again by `tools/compare.py --reuse`, which extrapolates such cases to
zero growth and says so.

| case | gap, low range (ppm) | gap, high range (ppm) | XI (mVpp) |
|---|---|---|---|
| -40 C, VCTRL 0.2 V (extrapolated) | -1.83 | -1.19 | 214 to 216 |
| -40 C, VCTRL 1.2 V (extrapolated) | -2.57 | -0.20 | 294 to 309 |
| 27 C, VCTRL 0.2 V | +2.62 | +1.49 | 209 to 210 |
| 27 C, VCTRL 1.2 V | +3.03 | +1.49 | 283 to 293 |
| 85 C, VCTRL 0.2 V | +2.80 | +1.21 | 213 to 218 |
| 85 C, VCTRL 1.2 V | +2.11 | +1.06 | 287 to 304 |
| 27 C, 1.62 V, VCTRL 0.2 / 1.2 V | +2.62 / +3.17 | +1.49 / +1.58 | 212 to 303 |
| 27 C, 1.98 V, VCTRL 0.2 / 1.2 V | +2.65 / +2.59 | +1.49 / +1.32 | 203 to 273 |

Without regulation the two differed by 4 ppm (low) and 127 ppm (high); with it the gap is 1 to
3 ppm, the transient above the AC figure. Halving the step moved the first case by 0.02 ppm, so the
warping correction holds. Not met: the gap's spread over temperature is 0.4 to 0.9 ppm between 27
and 85 C and up to 5.6 ppm with the extrapolated -40 C cases, against 0.1 ppm; the transient's
supply span is 0.12 to 0.50 ppm against 0.3 ppm. R23's remedy, a smaller regulated swing, is not
taken yet: the loop regulates XS, and the swing at XI runs 0.2 to 0.31 Vpp. The -40 C cases need
pre-charges further apart (both decayed because VBS starts about 4 mV below the regulated value the
large-signal current asks for).


Second run: `make compare` at commit fe15284 (the comparator squarer, the AGC at 8/7, pre-charges at
0.6 and 1.3 of the regulated motional current); the same 20 cases, all 20 bracketed, 83 minutes on
four workers beside other runs.

| case | gap, low range (ppm) | gap, high range (ppm) | XI (mVpp) |
|---|---|---|---|
| -40 C, VCTRL 0.2 V | +3.89 | +3.45 | 170 |
| -40 C, VCTRL 1.2 V | +4.58 | +4.06 | 231 to 242 |
| 27 C, VCTRL 0.2 V | +3.87 | +2.18 | 171 to 172 |
| 27 C, VCTRL 1.2 V | +3.48 | +1.85 | 230 to 239 |
| 85 C, VCTRL 0.2 V | +4.08 | +2.17 | 185 to 186 |
| 85 C, VCTRL 1.2 V | +2.50 | +1.51 | 241 to 250 |
| 27 C, 1.62 V, VCTRL 0.2 / 1.2 V | +4.04 / +3.63 | +2.24 / +1.91 | 177 to 247 |
| 27 C, 1.98 V, VCTRL 0.2 / 1.2 V | +3.70 / +3.31 | +2.13 / +1.84 | 165 to 231 |

The transient's supply span is now 0.19 ppm (met, against 0.3; 0.50 before), and halving the step
moved the first case by 0.0002 ppm. The gap's spread over temperature is 0.22 ppm (low range,
VCTRL 0.2 V) to 2.54 ppm (high range, VCTRL 1.2 V), against 0.1: not met. The -40 C cases, which
the first run could only extrapolate (and read 1.8 to 2.6 ppm below the AC figure), now bracket
and lie 3.4 to 4.6 ppm above it. The gap itself grew by about 1 ppm at 27 C although the swing came
down by about 15 %, so the regulated swing alone does not set it; its cause is not found yet.
## trim: a 0-arcmin crystal between coarse codes trimmed on the varactor's bend (trim_0arcmin at tt)
Seen: trim_0arcmin 2.25 ppm (high range) and 2.09 ppm (low) against 2, CI run of ec33d66 and again on
fbba167; passes 2 to 5 of the search measured the same codes. Cause: TRIM_CAP 4, picked with the mean
load at mid-span (VCTRL 0.7 V), put the 85 C load at 0.79 to 0.85 V, where the varactor's slope has
fallen to a fifth of its -40 C value; line and cube cannot follow that bend (the search's own model
reads 2.2 ppm at best, and more cube did not help it). The model also corrected VCTRL alone and saw
only 1.80 V, so its fixed point stood 0.25 ppm from the measurement. Fix (tools/trim.py, 8db1dcb):
the coarse code of least predicted error over the windows that hold the load (code 7 here); each
pass corrects the model in ppm at each supply and measures new codes; the pass kept is the best at
its worst supply. Run: `signoff sim signoff/vanxo.toml trim_0arcmin --corner tt` on 8db1dcb, drawn
core and varcap extracted: 1.32 ppm (low), 1.26 ppm (high); trim_8arcmin 1.12 ppm, ferr_trim
0.69 ppm and ferr_trim_mc 2.06 ppm worst of 5 samples (2.56 before) on the same commit
(doc/attempts/trim_0arcmin-1.md).

## Code steps larger than R9's 0.2 ppm (make model-records, model at tt)
Seen: each fine code swept over its whole range, the others at tt's trimmed codes, f from the
model over -40..85 C (doc/model-records.md, records at commit c59a1c8 on the model bench run of
a39dd25): the largest step is 0.72 to 0.75 ppm for TRIM_OFS, 0.89 to 0.93 for TRIM_LIN, 0.29 to
0.32 for TRIM_CUB and 1.5 to 1.7 for TRIM_T0, and 0.27 to 0.71 ppm at the trimmed codes, against
R9's 0.2 ppm. Cause: TRIM_OFS moves VCTRL 1.67 mV a code (the model's fit), and the varactor's
slope where a fine segment turns on (VCTRL about 0.6 to 0.7 V) is about 400 ppm/V (CL rises about
14 pF/V there, 27 ppm/pF at 8 pF); the line, cube and T0 codes step VCTRL by amounts that grow with
the distance from the cubic's centre, largest at -40 C. The mean steps, 0.07 to 0.30 ppm, are near
the plan's. Not mended: the widths of architecture.md (9, 10, 7, 7 bits) assumed an even slope.
The steps come from the model, whose load table is the sustaining circuit's AC data at tt.

## model: 0.65 ppm from the transistors, the generator read as fitted slopes (model bench at tt)
Seen: model_dev 0.65 ppm against 0.5 (CI run of 7c69324; 0.653 in `signoff sim signoff/vanxo.toml
model --corner tt` on a39dd25). Split at the kept codes (doc/attempts/model_dev-1.md): the model's
VCTRL missed the whole chain's by up to 1.2 mV, 0.38 ppm at -0.33 ppm/mV; its load look-up at the
transistors' own VCTRL missed by up to 0.38 ppm. Causes: the generator was read as one fitted
slope and zero of the line (10 mV off at -40 C, the V-to-I bends), a mean offset step (208.5 to
217.8 mV over temperature), one VT0 step (4.6 to 5.5 mV of line a code) and the cube as kappa times
the line's cube (8 % short at -40 C at the kept TRIM_T0); CL was bilinear on the 50 mV grid, where
the varactor's fine segment turns on (the trim's quadratic through three points does no better, 0.36
ppm). The DAC codes themselves add up and are linear within 0.02 mV.
Fix (commit 36afcb9): the model reads the generator's own curves, rest, line of each sign and cube
over VTS and nine TRIM_T0 codes 16 apart (32 apart read 0.3 mV off, 3.4 mV at the codes' corners),
and the offset step over VTS, from block runs in the same bench run; every table is read by a cubic
through the four nearest points. 0.116 ppm (0.053 low range), with 0.16 mV and 0.12 ppm left in the
two parts. Cost: 30 more DC codes, 9 minutes of the bench's 43.
Trap met on the way: plain ngspice runs outside signoff, without its .spiceinit (ngbehavior=hsa),
stopped DC sweeps up to 1.1 mV from the converged VCTRL at the default reltol, which looked like noise
in the transistors; under signoff the same decks agree with reltol 1e-6 within 0.1 uV. Compare
outside runs with signoff's .spiceinit in place (HOME at the run's spice/ folder).

## clock-ready logic in kit cells: every whole-macro deck four to five times slower
Seen: with Xclkready in ip/vanxo.sp (121 kit cells, 1370 transistors) the whole-macro decks grew
from 3137 to 10429 equations. osc at tt took 35.6 minutes a range against 10.6, on the same 60,000
timepoints; supply's DC deck did 33 of its 180 points in the 7.7 minutes that the deck without the
logic took for all of them. Bypass gained nothing.
Fix: the DC decks, osc and osc_twice hold it at rest (benches/clkready_static.sp: its CKRAW pin load of 46 fF from the kit's Liberty (7.4 fF since the clock root, below), CLK_OUT and
READY held low), written by tools/macro.py as a copy of ip/vanxo.sp with the instance's subcircuit
renamed. At DC RST_N is high and CKRAW still, so the logic sets no analog node there; osc and
osc_twice read the duty on CKRAW. The run with the logic in kit cells is `make osc-logic`; it uses KLU (`.options klu`): at tt, beside
other runs, it finished in 53.4 minutes (about 31 minutes of a core a range) while the default
solver had used 35 minutes of a core a range and had not finished when the bench's 60-minute
time-out stopped it. Its figures lie near the default solver's run on the branch before main's
tools were merged: env 1.0838 and 1.1819 in both, duty 48.68 against 48.78 %, idd 108.76 against
108.5 uA, READY on the 19th rise in both. On the sustaining circuit's AC points KLU gained
nothing and moved Re(Z) by up to 0.1 %, so only osc uses it.

## osc_runts: whole CLK_OUT pulses counted short while CKRAW's duty settles (osc at ss)
Seen: `signoff sim signoff/vanxo.toml osc --corner ss,ff` (logic branch, commit 9bd6218) read 16
short CLK_OUT pulses in each range at ss. Cause: the measurement compared each pulse with 0.8 of
CKRAW's median high time over the run; at ss, started from half the regulated amplitude, CKRAW's
high phase grows from 17 to 41 ns over cycles 30 to 60, and CLK_OUT passed each of those phases
whole (23.7 to 28.4 ns against CKRAW's 22.7 to 25.8). Fix: each pulse against the CKRAW phase it
gates (tools/envelope.py own_high; tests/test_envelope.py with CKRAW's duty stepping from 0.2 to
0.5). The same run's files read again: 0 short pulses in both ranges at ss and ff.

## clock-ready logic in kit cells: flops lose their state at ff in the whole-circuit run
Seen: `signoff sim signoff/vanxo.toml osc --corner ss,ff` with the logic in kit cells (commit
9bd6218): at ff READY rose on the 16th CKRAW rise after the release in the low range (19 expected,
as at tt and ss), and in the high range it fell and rose again four times after it had risen,
where the RTL holds READY until RST_N. CKRAW itself is clean at vdd/2 (high phases 27 to 36 ns,
at most 0.40 V in its low phases and at least 1.53 V in its high ones). The transient's time points
lie 0.39 ns apart (its largest step) right through CKRAW's 0.9 ns rise, so the flops' internal
transitions of some tens of picoseconds are integrated over one or two steps.
The logic alone at ff (same cells, largest step 0.39 ns, method trap) on a smooth CKRAW of about
2 ns edges with no breakpoints released READY on the 15th rise (13th with trtol=1), on an ideal
pulse of 0.9 ns edges on the 19th, and with a kit clkbuf_4 before it on the 21st.

Cause: the benches' largest time step, not the design. Runs of the logic alone on the smooth CKRAW
(decks in /tmp/ready, the ff, ss and tt headers of the osc runs, RDY_SEL 0):

| run | largest step | method | READY on rise | count seen |
|---|---|---|---|---|
| ff, no clock root, release 6.6 ns after a rise | 0.39 ns | trap | 15 | 1, 3, 4, 5, 7 ...: bit 0 stays high when bit 1 sets |
| ff, no clock root, same, release 30 cycles later | 0.39 ns | trap | 15 | the same |
| ff, no clock root, same | 0.39 ns | gear | 20 | RUNNING falls twice, count 9 to 1 |
| ff, no clock root, same | 0.1 ns | trap | 19 | 1 to 16 |
| ff, no clock root, release 45.7 ns after a rise | 0.1 ns | trap | 19 | 1 to 16 |
| tt, no clock root, release 6.6 ns after a rise | 0.1 ns | trap | 19 | 1 to 16 |
| ss, no clock root, release 6.5 ns after a rise | 0.1 ns | trap | 19 | 1 to 16 |
| ff, no clock root, the first 8 rises | 0.05 ns | trap | - | 1 to 6, as at 0.1 ns |
| ff, clock root, release 6.6 ns after a rise | 0.39 ns | trap | 18 | 0, 0, 1 ... 7, 9; RUNNING falls after |

At the 0.05 ns step count[0]'s flop takes its clock edge in about 0.3 ns: its inner clock falls from
1.36 to 0.07 V in 0.2 ns, its master closes, Q falls 0.1 ns later and the new D from the XNOR
reaches the master 0.15 ns after it closed. A 0.39 ns step holds that whole race; what the step
leaves the flop holding depends on where the points fall (the step is 1/200 of the period, so each
cycle's edge is sampled alike and the miss repeats). It is not trap's ringing alone (in the
whole-circuit run at ff READY and CKRAW alternate by 0.05 V from point to point after each flip):
gear at the same step miscounts too. A sharper clock does not help either, since the race inside
the flop keeps its length. At 0.1 ns the logic counts as the RTL does, and READY holds over the 22 rises of each run.
The RTL (Icarus, rtl/clkready.sv with the same CKRAW of 45 % duty, release mid-edge at 0, 0.02,
0.1, 0.3, 0.5, 0.6 and 0.8 of a period past the start of a cycle) gives READY on the 19th rise at
every phase: two synchroniser edges, 16 counted, the gate's low phase. A release at a rise falls
in the first flop's recovery window: that rise counts or not, and READY comes on the 19th or 20th
rise counted from it (the last run below is such a release).

Fix, design: the kit-cell netlist gets the clock root that the routed design has
(flow/clkready_spice.tcl: one clkbuf_16 takes every pin that was on CKRAW; the stock flow's clock
tree roots CKRAW in two clkbuf_16). The squarer's load drops from 46 fF to 7.4 fF (make
build/logic/clkready_ckraw.sp; benches/clkready_static.sp and the sustaining circuit's benches take
it from there, so CI's osc, osc_twice, sustain_ac, load_curves and the trims see 7.4 fF; the two
clkbuf_16 inputs of the routed design are 14.8 fF). The flops see the buffer's edges at every
corner, not CKRAW's (20 to 80 % fall 1.1 ns in the whole-circuit run at ff, against the Liberty's
1.5 ns limit; no ss figure was read). The at-rest decks leave out the clock root's current, about
1 uA (46 fF at 1.8 V and 12.8 MHz). The logic alone with the clock root at the 0.1 ns step, smooth
CKRAW:

| corner | release after the last CKRAW rise | READY on rise | count seen | READY falls |
|---|---|---|---|---|
| tt | 6.6 ns | 19 | 1 to 16 | no |
| tt | 45.7 ns | 19 | 1 to 16 | no |
| ss | 6.5 ns | 19 | 1 to 16 | no |
| ff | 6.6 ns | 19 | 1 to 16 | no |
| ff | 26.1 ns | 19 | 1 to 16 | no |
| ff | 45.7 ns | 19 | 1 to 16 | no |
| ff | 65.2 ns | 19 | 1 to 16 | no |
| ff | 0 ns: RST_N and CKRAW cross vdd/2 together | 19, counting that rise | 1 to 16 | no |

In the last run the flops, behind the root's delay, took the release on the rise it coincided
with; from the first rise after it READY came on the 18th. The RTL's 19 holds for a release clear
of a rise, as the whole-circuit bench makes it (half a cycle away).

Fix in the whole-circuit run: tools/osc.py runs the kit-cell logic for 80 cycles at a largest step
of 0.098 ns (1/800 of a period; the release at cycle 30.1, READY near cycle 49, 30 cycles after
it), and reads READY's falls after its rise (osc_ready_held) beside the count and the runts.
`make osc-logic` (commit becad87, KLU, schematic, three corners side by side beside CI's run of f353a78):

| corner | READY on CKRAW rise, low / high | short and early CLK_OUT pulses | READY falls after its rise | release before the next rise, low / high |
|---|---|---|---|---|
| tt | 19 / 19 | 0 | 0 | 38.0 / 39.0 ns |
| ss | 19 / 19 | 0 | 0 | 48.4 / 42.9 ns |
| ff | 19 / 19 | 0 | 0 | 38.0 / 37.8 ns |

CI's osc and osc_twice keep the logic at rest (its clock root's 7.4 fF on CKRAW), as the whole
macro in kit cells runs four to five times slower; the kit-cell run stays the record.

## CI of commit 5c4e4d1: the trims past their time-out, the model's squarer deck without its buffer
Seen: `.ci/run` on a clean clone of 5c4e4d1 ended the spec stage after 6417 s with 31 of 34 rows
met and three not measured: ferr_trim and ferr_trim_mc (the trim bench had not finished after 60
minutes, at tt and in all five samples), and model_dev (the model bench's squarer deck stopped:
"unknown subckt ... sky130_fd_sc_hd__buf_2"). Causes: the model bench's cell list lost CKRAW's kit
buffer when the clock-ready cells left it; the six trims started 32 minutes into the stage, each
sharing its points over four ngspice runs beside 20 to 30 other runs on eight cores, and none
finished in 60 minutes.
Fix: the buffer back in the model bench's cells; the trims' time-outs at 120 minutes and the
model's at 150. Not checked by a run yet. Open: whether four runs a bench, which shorten a fault's
lone trim, lengthen the saturated spec stage; signoff gives each bench one core (OMP_NUM_THREADS).

## The sustaining point: the grid's interpolation off by up to 0.14 ppm, and a third of its cost
Seen: the trim's table at tt (588 points, TRIM_CAP 4, the drawn core's extraction from CI of
5c4e4d1) found on the grid of 16 IREF scales a point and by a secant differed by up to 0.14 ppm
(mean 0.03). Nine scales spaced 1.3 % about two of the worst points (table indices 416 and 121)
put the sustaining point at 296.97 and 290.61 ppm; the secant read 296.971 and 290.607, the grid
297.11 and 290.74. Cause: Rn rises from about -130 ohm at k = 0.001 (the core's losses), so Rn
against k is no power law near R1, and the grid's last bracket (a factor 1.155 in k) interpolated
k 0.24 % high, where 1 % of k moves the frequency by about 0.24 ppm.
Fix: tools/xoac.py search: every seventh base starts from the 13 coarse scales, the others from
two scales a factor 1.2 about a guess drawn from those anchors (a line of log k along the one
setting in which they differ); a secant through the two scales nearest R1, kept inside the
bracket, goes on until Rn lies within 0.2 % of R1; a pair that misses gets one pair about the
secant's reach, then the coarse grid, which fails plainly when it does not bracket R1. On the same
table the search simulated 909 points of a part against 2352 (tests/test_secant.py: an ideal
network with Rn's offset, within 0.01 ppm of its closed form, at most two fifths of the grid's
points). `.options noopiter` in the AC and whole-macro DC decks: every operating point started
afresh and most failed Newton's first 100 steps before gmin stepping; going straight to it took
8.5 s against 13.4 s for 200 AC points and 21.7 s against 28.7 s for a 42-point DC deck, moving
the frequency by 0.006 ppm at most near the sustaining points and VCTRL by 10 nV.
`signoff sim signoff/vanxo.toml trim --corner tt` (this commit, six trims side by side on eight
cores) took 22.8 minutes: err 0.469 ppm at tt (0.270 low, 0.469 high; 0.559 before), 0.56 to 1.76
ppm over the five samples. Its ten verified passes a range now set the trim's length (about 90 s
each beside the others), so each pass's DC deck runs a supply a run.

## CI of commit f353a78: every row met, 7233 s
Seen: `.ci/run` on a clean clone of f353a78 (the secant search, before the clock root) passed
every configuration: vanxo.toml's spec 34 of 34 rows in 6366 s and its four faults in 796 s,
xo_core and xo_varcap. It took 7233 s in all, past the 120 minutes, with `make osc-logic` (six
ngspice runs for about 70 minutes) and a trim at tt on the same eight cores. The model bench set
the spec stage's length: the lock's row order started it 51 minutes in, after every trim, supply
and osc run, and it took 55.3 minutes (its trim 39.2, the generator's 30 codes 11.5, start-up 4.5).
Fix: the trim's two ranges run side by side, each with a copy of the chain's corrections (the
same figures: err 0.468753 ppm at tt before and after); the model bench, which compares the model
at trimmed codes, trims with two verified passes (0.39 and 0.57 ppm at tt in that run's model
bench) instead of five.
`.ci/run` on a clean clone of 275aa0d (these two changes and the clock root) passed every
configuration in 5230 s: spec 34 of 34 rows in 4582 s, the four faults in 573 s; the model bench
started 41 minutes into the spec stage and model_dev read 0.25 ppm at tt.

## osc read in regulation (R36)
Seen (review R36): osc started at half the regulated amplitude, where the detector is idle and VBS
sits at VG2, so its envelope ratio is the small-signal growth; its duty was read at about 0.54 of
the regulated swing and its idd with the sink at full current; agc_swing and sq_swing came from the
amplitude loop driven alone by an ideal sine (probe_amplitude).
Fix: tools/osc.py `--regulated` adds, per range, runs started at the regulated state: pre-charged
at the regulated motional current, VBS's initial condition at its regulated value, the loop free;
at mid-codes the whole macro, at the load's extremes (TRIM_CAP 7, VCTRL 1.2 V; TRIM_CAP 0, VCTRL
0.2 V) the sustaining circuit alone with VCTRL from the bench, since the generator reaches those
VCTRL only at its codes' ends. Each runs 100 cycles and is read over its last 30: XI's and XS's
swing (mean peak-to-peak a cycle), CLK_OUT's duty, idd, and its drift (the motional current's
envelope over those 30 cycles against cycles 25 to 54, just after the burst, and VBS's mean over
the same two windows). agc_swing, sq_swing, duty and idd_low now come from these runs; the probe's
figures are printed beside them as xi_probe_* and xs_probe_*. The half-amplitude run (sustain_*)
and osc_twice are unchanged but for the logic.
The logic is held ready in osc and osc_twice (`--logic ready`, benches/clkready_held.sp): CKRAW
through the mapped netlist's clkbuf_16 clock root and the gate's and2_0 (second input high) to
CLK_OUT with its 20 fF pin load; the flops and the latch on the root are their pins' Liberty
capacitance, 44.7 fF (build/logic/clkready_clock.sp, tools/ckraw_load.py). Both read CLK_OUT, not
CKRAW. osc_twice prints CLK_OUT's rises in its last 20 cycles (own row clk_twice, at least 20).
One function, osc.regulated_state, holds the chain sustaining point, regulated VBS, probe
amplitude, XI from the AC transfer, motional current through Zc || C0; osc, compare, agc_settle and
model_bench.regulated_swing call it.

Step: the regulated runs take T/100. `signoff sim` of a design bench (low range, mid-codes, tt, 100
cycles, same state) read at T/200 and T/100: XI 190.88 and 190.76 mVpp, XS 115.26 and 115.19 mVpp,
duty 49.025 and 49.059 %, idd 74.12 and 74.26 uA (at most 0.19 % apart), in 1.5 and 1.0 minutes.

Runs: `signoff sim signoff/vanxo.toml osc --corner tt` and `... osc_twice --corner tt` at commit
4db759a, drawn core and varcap extracted, the rest schematic. osc took 6 minutes (two 300-cycle
runs of 299 and 308 s; the regulated runs 55 and 60 s for the whole macro, 12 to 14 s for xo
alone, beside them on a third worker); osc_twice 5 minutes (291 and 281 s). The machine ran at most
these two benches.

| range, point | XI mVpp (probe) | XS mVpp (probe) | CLK_OUT duty | idd | motional uA (probe) | envelope, 45 cycles apart | VBS move |
|---|---|---|---|---|---|---|---|
| low, mid-codes | 190.8 (184.6) | 115.2 (107.7) | 49.06 % | 74.3 uA | 81.26 (80.74) | 1.0042 | -3.73 mV |
| low, TRIM_CAP 7, 1.2 V | 251.8 (248.7) | 118.5 (113.7) | 49.69 % | 46.2 uA, xo alone | 132.19 (131.70) | 1.0027 | -3.21 mV |
| low, TRIM_CAP 0, 0.2 V | 158.3 (156.8) | 120.7 (118.9) | 49.91 % | 33.0 uA, xo alone | 48.14 (47.91) | 1.0038 | +2.22 mV |
| high, mid-codes | 195.0 (185.8) | 125.0 (113.7) | 49.12 % | 92.2 uA | 79.22 (78.45) | 1.0057 | -5.32 mV |
| high, TRIM_CAP 7, 1.2 V | 244.2 (237.0) | 126.3 (115.9) | 48.61 % | 71.8 uA, xo alone | 124.27 (123.42) | 1.0042 | -5.49 mV |
| high, TRIM_CAP 0, 0.2 V | 163.6 (158.7) | 127.6 (121.6) | 49.73 % | 45.6 uA, xo alone | 48.49 (47.99) | 1.0071 | +0.43 mV |

The bench's figures at tt: xi_reg_max_mvpp 251.8 (probe 248.7), xs_reg_min_mvpp 115.2 (probe
107.7), duty_pct 48.61 % (high range, TRIM_CAP 7), idd_low_ua 74.3 uA. The half-amplitude runs,
unchanged: env 1.0838 and 1.1819; their duty on CLK_OUT 48.5 and 49.0 %, idd 106.8 and 169.3 uA
with the sink still at full current. osc_twice: env 0.9447 and 0.9153, CLK_OUT's duty 43.2 and
37.6 %, 20 rises in the last 20 cycles in both ranges.
What the probe said against the oscillator: XI 1 to 5 % and XS 1.5 to 10 % below the running
oscillator's peak-to-peak (XS carries harmonics that the probe's sine does not), the motional
current within 1 %; the worst-of figures move by 1 % (XI) and 7 % (XS), both on the safe side of
their rows.
How far from rest: the envelope still grows 0.27 to 0.71 % over 45 cycles and VBS moves up to
5.5 mV in those runs. Four of them (xo alone at both extremes of both ranges, tt, the decks osc.py
wrote, the same start) were run on for 3,000 cycles as design decks (build/dev/settle, about 7
minutes each). Each settles within about 1,500 cycles, and the growth in the short run comes from
VBS, not from the amplitude: VBS starts at the AC sustaining point's value, 10 to 25 mV from its
rest, and the loop's slow mode, set by the crystal's envelope, carries it there while the motional
current moves by only 0.5 to 2.9 %. Settled against the 100-cycle figures:

| point (tt, xo alone) | motional uA, start / settled | XI mVpp, 100 cycles / settled | VBS mV, start / settled |
|---|---|---|---|
| low, TRIM_CAP 7, 1.2 V | 132.2 / 132.9 | 251.8 / 251.6 | 511 / 521 |
| low, TRIM_CAP 0, 0.2 V | 48.1 / 49.6 | 158.3 / 162.3 | 508 / 482 |
| high, TRIM_CAP 7, 1.2 V | 124.3 / 126.0 | 244.2 / 243.2 | 513 / 501 |
| high, TRIM_CAP 0, 0.2 V | 48.5 / 49.8 | 163.6 / 164.6 | 482 / 460 |

So the 100-cycle reading of XI is within 2.5 % of the settled swing, and the largest XI (agc_swing)
within 0.4 %. An earlier note that the swing might be 15 % low (make agc-settle at commit fe15284)
does not hold at this commit. A secant on the envelope's growth over several 100-cycle runs was
tried and dropped: the growth in so short a run follows VBS's start, not the amplitude, and the
secant wandered from 93 to 169 uA.
At ss and ff (`signoff sim signoff/vanxo.toml osc --corner ss,ff -j 2`, commit 07286cf, the new
squarer): XI at most 204.8 mVpp at ss and 286.8 mVpp at ff (low range, TRIM_CAP 7, VCTRL 1.2 V;
probe 283.4), XS at least 96.2 mVpp at ss (low range, mid-codes; probe 89.9) and 129.5 at ff; duty
of CLK_OUT 48.46 to 50.15 %; idd_low 56.7 and 67.1 uA; the envelope still grows 0.2 to 0.8 % over
45 cycles. Both corners took 17 minutes side by side.

## xo_sq: the self-biased squarer of the specification (R28; design decks of xo_sq alone, sq_sense, start_sq, osc_twice)
Seen: the comparator biased from VBN was not the specified block, spread CLK_OUT's duty 36 to 61 %
over mismatch and stopped at twice the regulated swing at ss (sections above).
Design: XS through a 7 x 7 um MIM (bottom plate on XS) into an lvt inverter of 0.42/0.84 at L = 2,
held at its own trip point by a complementary pseudo-resistor from its output (nfet 0.42/8 and pfet
0.84/8, both lvt, in weak inversion). Their gates come from a replica inverter (L = 20) whose stack
carries both bias diodes (8/1), so the pair's gates sit a diode drop either side of the trip point
at every corner. The pair conducts as a sinh of V(O1) - V(IN): the nfet takes O1's low swings and the
pfet its high ones, so a large swing leaves IN within millivolts of its trip point; one device alone
rectifies it into tens of mV. A twin inverter follows (it trips where the first one is biased),
then a Schmitt inverter (input devices L = 0.5, feedback L = 4) and an output inverter. Each
inverter runs from VDD through 200 kohm of res_high_po with 0.5 pF of MIM: unlimited, these
inverters draw 6 uA each at ff; limited, about 2 uA there and still about 0.5 uA at ss. No VBN.
Failures on the way (design decks build/sqdev/, schematic):
- L = 4 inverters (2.8 uA each at ff unlimited) gave a gain of only 2.8 at 12.8 MHz at ss into the
  twin's gate, and the chain stopped at 60 mVpp at ss. Cause: gm/C falls as 1/L^2 at minimum width.
  Fix: L = 2 with the supply resistors for the current.
- A pseudo-resistor of L = 12 to 20 (about 5 times the resistance of L = 8) made the self-bias loop
  ring: the input alternated 100 mV from cycle to cycle (CKRAW at half the frequency, 5 to 13 edges
  in 16 cycles). Cause: the loop has two low poles, the input node through the element and the
  inverter's own output pole, and a slower element moves its crossover towards the second.
  A 2 x 2 um MIM from O1 to IN damped it but moved the duty to 56 to 60 % at tt and ff. Fix: L = 8,
  which holds at every case below; L = 4 loads O1 and skews the duty to 59 % at ff.
- Stage 2 twice as wide, or its pfet 0.94 to 1.1 um wide, moved the duty by 3 to 12 % (its trip and
  its edge rates change together); the twin at equal size holds the corners within 5 %.
- A Schmitt with input devices at L = 0.25 or 0.5 and feedback devices at L = 1 or 2 drew 16 to
  29 uA (a DC sweep of its input) while O2 rested inside its hysteresis; feedback devices at L = 4
  bound it near 9 uA at ff.
Figures (schematic, commit cfe1749; budget deck build/sqdev/budget.sp, nominal and 10 fixed-seed
mismatch samples a corner):

| figure | tt | ss | ff |
|---|---|---|---|
| current, XS still (nominal; over 10 samples) | 2.80; 2.74 to 9.35 uA | 1.03; 1.00 to 1.08 uA | 5.22; 4.85 to 8.19 uA |
| current, XS at 300 mVpp, level 0.5 or 0.9 V (nominal; samples) | 2.84; 2.82 to 2.91 uA | 1.74; 1.72 to 1.76 uA | 4.74; 4.71 to 5.02 uA |
| capacitance at XS, AC at 12.8 MHz (nominal; samples) | 12.2; 11.2 to 13.7 fF | 14.3; 12.7 to 16.2 fF | 5.6; 4.1 to 7.1 fF |
| coupling time constant | 0.034 us | 0.041 us | 0.031 us |
| duty at 60 mVpp, level 0.59 V (nominal; samples) | 52.6; 51.8 to 53.1 % | 47.8; 46.1 to 49.2 % | 52.0; 51.0 to 52.7 % |
| duty at 60 mVpp, level moving +-4 mV/us (samples) | 51.9 to 53.2 % | 45.7 to 49.4 % | 51.1 to 52.9 % |
| duty at 300 mVpp, level 0.9 or 0.5 V (samples) | 50.2 to 51.5 % | 49.9 to 50.7 % | 48.1 to 48.8 % |
| least XS amplitude that toggles (nominal) | 3 mV | 2 mV | 3 mV |

The coupling time constant is the time in which the inverter's input returns to 1/e of its jump
after a 20 mV step of XS's level with XS still. The capacitance at XS leaves out the MIM's bottom
plate to substrate, which the kit's model does not carry. CKRAW rests at a rail in every sample.
Runs: `signoff sim signoff/vanxo.toml sq_sense --corner tt` (ss, ff) with `--samples 10` at commit
cfe1749: 16 edges in 16 cycles in every sample (sq_cycles_mc), duty 51.84 to 53.24 % at tt, 45.84
to 49.16 % at ss, 51.2 to 52.68 % at ff (sq_duty_mc, stretch). start_sq: 2.25, 3.09 and 1.82 us at
tt, ss and ff, CKRAW resting at VDD. `signoff sim signoff/vanxo.toml osc_twice --corner ss` at
cfe1749: CLK_OUT's duty 49.3 % in both ranges (0 % with the comparator), decay_low 0.956 and
decay_high 0.926, XS regulated at 89.9 and 96.8 mVpp.
The same bench at tt and ff (the squarer of cfe1749): duty 51.1 % in both ranges at tt, 48.9 and
49.1 % at ff; decay_low 0.944 and 0.966, decay_high 0.914 and 0.936.
Open: with the crystal still the chain's gain puts the first inverter's noise on O2. A .noise run
(build/sqdev/noise.sp, noise2.sp, 1 kHz to 1 GHz) gives 3.2 to 4.9 mV rms at O1 and 200 to 236 mV
rms at O2 when O2 rests mid-rail, against the Schmitt's hysteresis of about 90 mV at tt, 350 mV at ss
and 70 mV at ff; in 4 to 5 of 10 samples at tt and ff O2 rests inside the hysteresis (the still
current rises to 3.7 to 9.4 uA). ngspice's transient is noiseless, so there CKRAW holds a rail; in
silicon it may toggle at rest (R11). An offset of 20 to 40 mV of the twin's trip above the first
inverter's would hold O2 at its upper rail: with an ideal source in series with the twin's input
(design deck only) the duty read 53.6 to 54.8 % at tt, 50.7 to 54.1 % at ss and 53.1 to 53.9 % at ff;
a device that gives that offset without changing the twin's edge rates is not found yet (the
pfet's body tied to its source gives about 5 to 10 mV). signoff/pending squarer_rest_noise.

## CI of commit 67ca5fe: osc past its time-out at tt and ss, a trim sample at 2.76 ppm
Seen: `.ci/run` on a clean clone of 67ca5fe took 7106 s: xo_core and xo_varcap passed; vanxo.toml's
spec met 27 of 35 rows. osc at tt and ss had not finished after 60 minutes: its two 300-cycle
whole-macro runs at T/200 took about 43 minutes beside 20 to 30 other runs on eight cores, and the
six regulated runs (33 minutes) queued behind them on the third worker. ferr_trim_mc read 2.76 ppm
in sample 1 (0.65 to 2.76 over five samples, two outside), the section below.
Fix (osc): the pre-charged 300-cycle runs at T/100, and four workers, so that the regulated runs
share two. `signoff sim signoff/vanxo.toml osc_twice --corner tt` at T/100 read decay 0.943842 (low)
and 0.914491 (high) against 0.943884 and 0.914500 at T/200 in that CI, 20 CLK_OUT rises in both.

## trim with mismatch: one cube half up to 2.9 times the other (ferr_trim_mc)
Seen (CI of 67ca5fe): in sample 1 the first verified pass read 24 to 28 ppm where the chain model
predicted 0.5; its VCTRL lay 82 mV below the model's at -40 C, the passes went 2.76, 6.8, 6.1 ppm,
and sample 5 kept TRIM_CUB at 127. The model's cube, one gain on the line cubed, missed the
characterisation by 46 mV (cube_fit_mv). Cause: the cube's halves, I+ and I- with a summer and an
exponential array each, had gains in the ratio 2.85 (sample 1) and 0.32 (sample 5). A design deck
of cfg alone (the cube's gain at x = +-0.15 V, 27 C, 10 samples at tt) put it in the OTAs before
the exponential gates: the summers' error, EXPP - (3 LOGP - 2 LOGUB), spread with a sigma of
14.1 mV (20.4 mV on the I- side) and the Iu buffer's offset 5.25 mV; the halves' ratio spread 0.34
to 2.48.
Fix 1 (tools/trim.py): the chain model gives each half its own gain, read from the same
characterisation (fit_halves). On that CI's data the model's VCTRL at every verified code came
within 3 mV of the transistors' (up to 110 mV before). `signoff sim signoff/vanxo.toml trim
--corner tt --samples 5` with it: 0.56 to 2.18 ppm over the samples (sample 1 1.02, sample 5 2.18
with TRIM_CUB at 127), 0.617 ppm at tt.
Fix 2 (ip/cfg.sp, ip/cfg_ota.sp): the two summers and the Iu buffer with input pair and mirror load
three and four times as wide and as long (cfg_ota's li and wl, 30/6 and 4/8; the other OTAs keep
the unit). Same deck: the halves' ratio 0.60 to 1.24, the summers' error sigma 3.8 and 4.4 mV, the
buffer's 1.32 mV. A first try with eight parallel pair units (mi = 8) matched as well (0.64 to
1.39) but cut the generator's supply rejection at ff to 36.3 dB (cfg_dc, against 54.4): the wide
pair's smaller VSG left it little VSD above the load. With the pair's W/L kept (li = 3) it read
55.7 dB at ff.
`signoff sim signoff/vanxo.toml trim --samples 5` with fix 1 and the mi = 8 try (schematic core):
ferr_trim 0.615 ppm at tt, ferr_trim_mc 0.56 to 1.09 ppm (sample 3), the halves' ratio 0.95 to
1.36, TRIM_CUB 42 to 118. The trim with li = 3 was run in CI only (below).
With li = 3: `signoff sim signoff/vanxo.toml stab_gen` gave the summers 86.7/83.8, 87.6/84.3 and
85.8/83.6 deg and the buffer 93.1, 96.2 and 90.7 deg at tt, ss and ff; pm_gen 52.6 deg at ff (the
current turn's loop). cfg_dc (design deck of cfg alone): supply rejection 64.6, 62.9 and 55.7 dB at
tt, ss and ff against the plan's 55 dB (56.5, 53.6 and 54.4 before), so cfg_psrr leaves the pending
list; the cube's shape error 0.91, 2.97 and 2.14 % (cfg_cube_shape stays open).

## CI of commit 24e4a89: spec met, the sensor fault's trim stopped
Seen: `.ci/run` on a clean clone of 24e4a89 took 4963 s: xo_core and xo_varcap passed, vanxo.toml's
spec met 35 of 35 rows in 4687 s (ferr_trim_mc 0.62 to 1.72 ppm, osc at tt 36 minutes), and the
faults stage failed: under the planted sensor_ratio fault the line kept one sign over -40..85 C,
fit_halves stopped the trim ("0 temperatures on its positive half"), and ferr_trim gave no value
where it must read a failing one. Fix: a half with fewer than two temperatures takes one gain on
the whole line cubed (cube_halves = 1), and the verified passes measure the rest, as before the
two-gain model.
`signoff run signoff/vanxo.toml --only faults` on 7f0cfcd: sensor_ratio's trim read one gain
("the line keeps one sign") and ferr_trim 6.34 ppm; gate_open_high, logic_reset and range_leg_open
failed their rows as before (logic_bench 7, logic_reset 4883, rn_high 268.6 ohm at ff). The run's
clean baseline had not ended when this was written; its trims read as in CI of 24e4a89.

## clkready: READY unknown while RST_N is held low from time zero (the reset test, Icarus)
Seen: with RST_N low from time zero (a variable declared low, no edge) and CKRAW still, READY was
unknown from 0 until CKRAW's first rising edge; with RST_N going from unknown to low it was 0 at
once. The kit-cell netlist clears on the reset's level and read 0 in both cases. Cause: every flop's
reset was written only as an edge (`always_ff @(posedge CKRAW or negedge RST_N)`), and a level that
is already low at time zero gives no edge, so the flops kept their unknown start until a clock edge.
The reset test only counted unknowns after a falling edge of RST_N, and the logic bench samples at
CKRAW's edges, so neither saw it.
Fix: the flops take `reset_n`, which `always_comb` sets from RST_N. always_comb runs once at time
zero, so reset_n falls from unknown then and clears the flops; synthesis keeps it a wire. The reset
test has a fourth copy, in reset from time zero with CKRAW still for 1 us, then started and released,
its unknowns counted from time zero (time zero's own update deltas left out). On the old RTL it read
2031 unknown samples and one failed check; on the new, 0 and 0 (logic bench, `signoff sim
signoff/vanxo.toml logic flow`). Yosys and ABC map the counter's gates in another order (121 cells
against 122); the pins on CKRAW that the transistor benches load (build/logic/clkready_ckraw.sp,
clkready_clock.sp) are unchanged, and the routed flow reads no violation, setup slack 37.377 ns and
hold slack 0.107 ns, as before.

## xo_core: Rn at 85 C with typical and slow transistors (rows rn_low_hot, rn_high_hot)
Seen: `signoff sim signoff/vanxo.toml sustain_ac --corner tt,ss --at temp=85 --at vdd=1.62,1.98`
(xo_core and xo_varcap extracted) on commit 1f89f90 gave rn_low 221.7 and 222.8 ohm at tt, 171.0
and 172.2 ohm at ss with res and cap high, against 250; rn_high 720.0 and 721.8 ohm at tt, 661.8 and
664.4 ohm at ss, against 700. The worst point was TRIM_CAP 0 at VCTRL 0.60 to 0.65 V. The sign-off
corners put 85 C only with fast transistors and low capacitance, where rn_low read 268.6 ohm, and the
crossing corners ran fast transistors alone at 85 C (crossings_rn listed those misses).
Cause: M1 runs near weak inversion at the current the mirror fixes (67.5 uA low, 257.5 uA high at
rest), so its gm falls with absolute temperature, and at ss the high MIM capacitance lowers Rn
further. The loop is idle at rest, so the loss is the sustaining circuit's own.
Trials on the schematic (the sink's fingers of 10/1, 2.5 uA each; tt and ss at 85 C, 1.62 V):

| MS1, MS2 fingers | at rest, low and high | rn_low tt, ss | rn_high tt, ss |
|---|---|---|---|
| 27, 76 (before) | 67.5, 257.5 uA | 222.7, 171.6 ohm | 722.3, 668.1 ohm |
| 34, 76 | 85, 275 uA | 301.1, 245.8 ohm | 739.4, 689.6 ohm |
| 36, 84 | 90, 300 uA | 319.4, 265.9 ohm | 757.5, 715.8 ohm |
| 40, 76 | 100, 290 uA | 356.0, 299.3 ohm | 751.9, 705.9 ohm |
| 40, 88 | 100, 320 uA | 355.3, 298.9 ohm | 765.1, 733.6 ohm |
| 40, 88, M1 560/1 | 100, 320 uA | 352.9, 297.1 ohm | 763.8, 735.0 ohm |
| 41, 88 (kept) | 102.5, 322.5 uA | 364.1, 306.9 ohm | 765.9, 735.7 ohm |

A wider M1 gave nothing; Rn follows the current. From 85 uA on, the worst point moves to TRIM_CAP 7
at VCTRL 0.7 V.
Fix: the low-range sink 41 fingers (20.5 x IREF) and the RANGE leg 88 (322.5 uA in all); the replica
MR 24/1 (M1/20), so that XS = VBN at equal density in the low range as before. The drawn rows grew
26 fingers each, and RB moved left of the sink row with a metal4 jog to CA's contact column. The
wider sink made the amplitude loop's VBS travel further from rest to the sustaining current: with
the detector's mirror at 32/7 the regulated XI read 304.5 mVpp at ff (agc_swing, limit 300); at 48/7
(XMNB and XMNB2 12/1) 277.4 mVpp, and 198.9 mVpp at ss with XS at 94.8 mVpp (osc at ff and ss on
commit aafefd2's sources).
Extracted, in CI of aafefd2 (`.ci/run` on a clean clone, 4224 s, every row of vanxo.toml met):
rn_low 409.2 ohm at tt, rn_high 794.7 ohm at ff, pull_span 82.6 ppm at ss (84.3 before: the
cascodes' drains add to XS); rn_low_hot 296.9 ohm and rn_high_hot 731.6 ohm at ss, 85 C, 1.62 V;
ferr_trim 0.53 ppm, ferr_trim_mc 0.64 to 1.83 ppm; idd_low 70.4 uA; agc_swing 277.4 mVpp at ff;
sq_swing 94.8 mVpp at ss. 24 samples at tt: rn_low 386.7 to 434.3 ohm (below). At the four
crossing corners of benches/records.toml
(`signoff sim benches/records.toml sustain_ac --corner slow_cold,fast_hot_low,ss_rc_low,ff_rc_high
--samples 0`) rn_low 296.8 ohm and rn_high 763.3 ohm at ff, 85 C, 1.98 V with res and cap high (180
and 656 ohm in doc/crossings.md), 348.3 and 803.5 ohm at ff, 85 C, 1.62 V (215 ohm): crossings_rn
leaves the pending list, while doc/crossings.md keeps its other benches from commit 8f8b785.
The core now takes 102.5 uA at rest in the low range, above the architecture's 70 uA budget for
xo_core: core_low (signoff/xo_core.toml) stands in signoff/pending. The specification's row, the
supply current in regulation, holds (idd_low).
The amplitude loop after the change (`signoff sim benches/records.toml agc_settle --corner ff`,
the make agc-settle bench at ff): from 0.8 and 1.2 of the regulated motional current the low range
ends on 106.90 and 107.01 uA and the high range on 101.96 and 102.08 uA; over the last 1,000 of
6,000 cycles the envelope moves at most 0.071 % peak to peak, and its mean differs from the 1,000
cycles before by at most 0.15 % (0.27 % before), each start still on its own side: the loop is
faster and still overdamped.
Start-up in the model (`make model-records` on aafefd2's netlists, doc/model-records.md): with the
larger Rn at rest, tau at tt fell from 229 to 137 us (low) and from 76 to 68 us (high); the least
RDY_SEL that covers every corner went from 11 to 10. The model bench's own agreement with the
transistors reads 0.09 and 0.24 ppm at tt, 0.68 ppm at worst (ff, low range).

## Start-up margin over mismatch (R35): the estimate withdrawn
The pending row and the review table said that about 1e-3 of parts lose the 250 ohm margin, an
estimate from the review's detector sigma and its injected excess. That was not what the
sustaining circuit gives over mismatch: `signoff sim signoff/vanxo.toml sustain_ac --corner tt
--samples 24` (loop at rest, xo_core and xo_varcap extracted) on commit 1f89f90 gave rn_low 248.0
to 282.9 ohm, sigma 8.9 ohm about a mean of 269.6, with sample 12 below 250 ohm, which the ten
fixed samples (261.9 ohm at worst) did not show. After the sink's change above, the same run on
commit aafefd2 gave 386.7 to 434.3 ohm, sigma 12.6 ohm about a mean of 410.3: no sample below
250 ohm. The detector's own margin at rest (a DC bench of 200 samples) is still not built
(review_R35).
