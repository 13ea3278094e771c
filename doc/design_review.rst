Design review findings
======================

Each finding of the plan's reviews (R1 to R38), of the second review of the plan (issue 4, cases
S1 to S4) and of the faults filed as issues 21 and 22 (I21, I22), with what covers it. Runs are ``signoff sim signoff/vanxo.toml BENCH --corner C``
unless said otherwise; CI runs every bench at tt, ss and ff through ``signoff run``. Since issue 6
the benches simulate xo_core and xo_varcap extracted from their layouts, the rest as schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - M1's body at VSS puts gmb loss at XS; no sizing meets rn_high
     - high
     - M1 in an isolated p-well, body at XS (ip/xo_core.sp)
     - sustain_ac rn_high at every corner (794.7 to 847.9 ohm at tt, ss, ff)
   * - R2
     - frequency taken at the start-up bias
     - high
     - CL and f at the sustaining point, IREF scaled until Rn = R1 (tools/xoac.py)
     - tests/test_xtal.py (search on an ideal network); sustain_ac, trim, supply
   * - R3
     - stray removed with the crystal; budget arithmetic
     - medium
     - the 0.5 pF stray is its own bench instance; only L1, C1, R1, C0 removed
     - tests/test_xtal.py, CL of a known network with the stray within 0.1 %
   * - R4
     - osc could not show sustained oscillation
     - high
     - trapezoidal, T/200, 300 cycles, burst pre-charge near half the steady amplitude
     - osc env rows; tests/test_passive_decay.py; the companion run is not built (pending)
   * - R5
     - signed supply figure, one range, few codes
     - medium
     - abs shift, both ranges, nine TRIM_OFS codes, TRIM_CAP at its ends (tools/supply.py)
     - tests/test_xtal.py (both signs); supply bench
   * - R6
     - a 10 Mohm IREF source moves every current with the supply
     - medium
     - benches feed IREF through 100 Mohm and 0.2 pF
     - supply at every corner
   * - R7
     - VCTRL headroom and uncascoded DAC legs
     - high
     - DAC currents into a virtual ground, class-AB output, span 0.2 to 1.2 V (ip/cfg.sp)
     - stab_gen with codes at their ends; supply at ss
   * - R8
     - error budget stacked past 2 ppm
     - high
     - cube gain a ratio of like resistors; two fine segments; the model reads block curves
     - trim err_ppm; model dev_ppm
   * - R9
     - code widths too small for 0.2 ppm steps
     - medium
     - 9, 10, 7, 7 bits at the generator's pins
     - trim (codes chosen and printed); the step per code in cfg_dc
   * - R10
     - MIM spread moves the window past the fine span
     - high
     - 3-bit coarse bank switched fully on or off
     - sustain_ac windows per code; trim picks the code
   * - R11
     - the squarer rests mid-rail before the crystal starts
     - medium
     - a comparator of XS against its own mean with about 4 mV of hysteresis each way, more than
       twice its input noise's 3 sigma: with the crystal still CKRAW holds a rail (which one is the
       offset's sign), never mid-rail; it toggles from 20 mVpp nominally, every sample by 80 mVpp
     - start_sq (prints ckraw_rest_v); own row sq_cycles_mc (sq_sense, 10 samples at tt, ss,
       ff); osc duty; duty spread with mismatch pending (squarer_mismatch)
   * - R12
     - clock-ready reset contradicts itself
     - high
     - asynchronous clear of READY, count and gate; release synchronised; gate opens low
     - logic bench (failures) and the reset test (unknowns); planted fault logic_reset.patch
   * - R13
     - fixed bias runs the core in class C; AC frequency figures do not hold
     - high
     - ip/xo_agc.sp: a weak-inversion detector on XS sets the sink's own gate VBS; about 0.25 Vpp
       regulated at XI (osc prints xi_reg_*_mvpp)
     - osc (env_* grow from half the regulated amplitude), osc_twice (decay_low, decay_high, own
       rows); make compare, recorded in doc/design-notes.md
   * - R14
     - Rn and span judged at one TRIM_CAP code
     - high
     - sustain_ac takes the worst over all eight codes, both ranges; the fine switches on and off
       at the ends of VCTRL (the drawn varcap alone: 0.18 pF at 0.2 V, 12.25 pF of 12.16 pF drawn
       plus stray at 1.2 V, tt)
     - sustain_ac (90 to 98 ppm worst over the codes at tt, ss, ff; 48 ppm on the first-cut
       varcap); signoff/xo_varcap.toml row fine_swing at tt, ss, ff
   * - R15
     - coarse steps too large for a 0-arcmin crystal
     - high
     - step <= fine span - 66 ppm; overlap of neighbouring windows printed; the trim search keeps
       the coarse code of least predicted error, where the varactor is steep over the drift
       (doc/attempts/trim_0arcmin-1): 1.30 and 1.21 ppm in the CI run of commit 7c69324
     - sustain_ac overlap_*_min_ppm; own rows trim_0arcmin and trim_8arcmin (tools/trim.py
       --arcmin, --between: half a coarse step at 25 C); tests/test_trim.py
   * - R16
     - trim at 1.80 V only
     - medium
     - codes chosen at 1.80 V, error the largest at 1.62, 1.80 and 1.98 V
     - trim err_ppm
   * - R17
     - envelope read on v(XI) after a DC-moving pre-charge; raw trapezoidal frequency
     - high
     - motional-current envelope by per-cycle demodulation, burst pre-charge without DC; the
       transient's frequency from the phase slope, corrected for warping from the steps taken
     - tests/test_envelope.py; osc; make compare
   * - R18
     - sustaining search started at 1 % of IREF
     - medium
     - grid from 1e-3, a clear failure when R1 is not bracketed
     - tests/test_xtal.py; tools/xoac.py
   * - R19
     - the technique absent from the first landing
     - high
     - cfg in transistors (log and exponential weak-inversion devices)
     - stab_gen, trim, the osc run of the whole macro
   * - R20
     - DAC units sharing one mismatch draw
     - medium
     - each binary leg its own instance, so every code step has its own draw; m only inside a leg,
       which reads the leg's mismatch at one unit's sigma (pessimistic); Iu's two units separate
     - ferr_trim_mc
   * - R21
     - pw2dn junction as a subcircuit
     - low
     - not taken as a D element: under signoff's models the kit's pw2dn is a D element inside a
       subcircuit, and it adds a false negative conductance at XS (Re Zc -111 against +23 ohm at
       5 nA bias). The junction stays a capacitance in ip/xo.sp, less the 0.12 pF that Magic
       extracts from the drawn well
     - sustain_ac; doc/design-notes.md
   * - R22
     - osc could not test the AGC
     - high
     - osc starts VBS at its regulated value (the reference diode's voltage at the sustaining
       scale of IREF) and pre-charges at half (osc) and twice (osc_twice) the regulated motional
       current, found by driving the loop alone at XS
     - osc, osc_twice at every corner; make agc-settle
   * - R23
     - AC method's gap to the real oscillator moves with temperature
     - high
     - the gap measured at -40, 27, 85 C, both VCTRL ends, both ranges, and 1.62 and 1.98 V, all
       bracketed: 1.5 to 4.6 ppm (4 and 127 ppm without regulation); the supply span, 0.19 ppm, is
       met; the spread over temperature, 0.22 to 2.54 ppm, is not, and the swing's 15 % cut did
       not narrow it (signoff/pending compare_gap)
     - make compare (tools/compare.py), both runs recorded in doc/design-notes.md; own rows
       agc_swing and sq_swing (osc)
   * - R24
     - an AGC on the mirror diode moves every bias
     - high
     - the AGC mirrors VBN into its own stage and drives only the sink's gate VBS; VBN sees one
       more gate
     - osc prints vbs_end_*; VBN at rest and oscillating in the AGC's design runs (design notes)
   * - R25
     - AGC filter window empty
     - medium
     - the filter is RD into the sink's gates and CF; RANGE halves RD in the high range; with the
       threshold at 8/7 the loop is overdamped at tt, ss and ff
     - make agc-settle at tt, ss and ff (doc/design-notes.md); osc and osc_twice
   * - R26
     - fine span and coarse steps do not close at 100 ppm
     - medium
     - four staggered fine segments: 165 to 171 ppm at code 000; the bank reaches 92 ppm, not 140 to 190
     - sustain_ac per-code spans; own rows coarse_overlap_*; pending coarse_reach
   * - R27
     - the AC sustaining point scales IREF, the running oscillator lowers only VBS: up to +1.25 ppm at
       85 C
     - high
     - open, issue 13: the sustaining point to be found on VBS with IREF nominal
     - signoff/pending review_R27
   * - R28
     - xo_sq is a comparator biased from VBN, not the specified self-biased inverter; stops at ss at
       twice the swing, duty spreads 36 to 59 % over mismatch
     - high
     - ip/xo_sq.sp rebuilt: XS through 100 fF into a self-biased lvt inverter (L = 2) held at its
       trip point by a complementary weak-inversion pseudo-resistor (under 2 fF at either end), its
       twin, a Schmitt inverter; no VBN; 1.0 to 9.4 uA, 4 to 16 fF on XS, coupling time constant
       0.03 to 0.04 us (design decks). sq_sense at 60 mVpp (the least regulated swing with the
       loop's mismatch, less 6 %); duty over mismatch the stretch row sq_duty_mc; CLK_OUT's rises
       at twice the swing the row clk_twice; start_sq reads the self-bias start-up. Open: noise at
       rest (signoff/pending squarer_rest_noise)
     - sq_cycles_mc and sq_duty_mc (sq_sense, 10 samples at tt, ss, ff), clk_twice (osc_twice at
       every corner), start_sq
   * - R29
     - make test stops at the first configuration that fails
     - high
     - make test runs pytest and then `signoff run` on every configuration, the drawn cells
       (xo_core, xo_varcap) before vanxo.toml; each verdict and time is printed and kept in
       build/signoff-times.txt, which .ci/run prints with the total; the make fails at the end
     - tests/test_make_signoff.py (a stand-in signoff that fails vanxo.toml: all three run, drawn
       cells first, the failure at the end; a crash without a verdict fails); .ci/run's output
   * - R30
     - Rn below its bound at two crossing corners (ff, 85 C, high capacitance)
     - high
     - start-up bias raised (I21); the worst crossing as a fourth corner is open (issue 14)
     - sustain_ac at benches/records.toml's crossing corners; signoff/pending review_R31
   * - R31
     - CI takes 74 minutes against an aim of 30
     - medium
     - partly: the sustaining-point searches and the DC sweeps share out over four ngspice runs
       (tools/xoac.py, tests/test_workers.py; sustain_ac at tt gives equal figures); a secant from
       the neighbours' scales simulates about 40 % of the grid's points and `.options noopiter`
       saves a third of each operating point (tests/test_secant.py; doc/design-notes.md); the fourth
       corner and the 30 minutes are issue 14's
     - signoff/pending review_R31; .ci/run's time
   * - R32
     - the model's start-up and squarer figures are constants; its VCTRL clamps are 0 and 1.8 V
     - medium
     - amp_ss, amp_sq and duty read from the same run's osc and sq_sense circuits per range (the
       regulated state through osc.regulated_state, the one chain that osc, compare and agc_settle
       also call; the squarer's threshold searched from 0.5 mV); VCTRL clamped at 0.2 and 1.2 V;
       amp_start stays a stated estimate
     - model bench (doc/attempts/model_dev-2.md)
   * - R33
     - doc/xo_core.png predates the MIM contacts; merge_fingers groups fingers of unequal width and
       drops m=
     - low
     - pictures redrawn by script (tools/layout_png.py, make layout-png; the same pictures came out of
       the current GDS), the datasheet's layout words as drawn (the varcap is not mirrored);
       merge_fingers groups by finger width and fingers as well as nets, model and L, and refuses
       any parameter but w, l, nf, ad, as, pd, ps (m= among them); the merged core depends on
       ip/xo_core.sp and signoff/xo_core.toml in the Makefile. The drawn core merges as before
       (269 fingers into 15 devices, the same netlist)
     - tests/test_merge_fingers.py (10 and 1 um fingers stay apart, m=, mult=, sa= refused);
       make layout-png
   * - R34
     - the error after trim is met by the AC definition only; the trimmed transient runs 1.8 to 5.7 ppm
       high
     - high
     - open, issue 13
     - signoff/pending review_R34 and compare_gap; make compare
   * - R35
     - the amplitude detector at rest runs at 0.90 to 0.92 of its threshold; an excess lowers VBS and Rn
     - high
     - open, issue 14: no detector margin row yet; 24 samples at tt give rn_low 387 to 434 ohm
     - signoff/pending review_R35; rn_low_mc
   * - R36
     - osc starts at half the regulated amplitude, so duty, idd and the swings are not read in
       regulation
     - medium
     - osc adds 100-cycle runs started at the regulated state with the loop free, at mid-codes
       (whole macro) and the load's two extremes, both ranges; agc_swing, sq_swing, duty (CLK_OUT,
       through the clock path held ready in kit cells) and idd_low come from them. 3,000-cycle runs
       of four points at tt settle within 2.5 % of the 100-cycle XI (doc/design-notes.md)
     - osc at tt, ss, ff (agc_swing, sq_swing, duty, idd_low); tests/test_regulated.py
   * - R37
     - benches load blocks with something other than their next stage; IREF's compliance not stated
     - low
     - open, issue 13
     - signoff/pending review_R37
   * - R38
     - the transient-to-AC gap comes with the loop driving the sink; path not found
     - high
     - open, issue 13
     - signoff/pending review_R38; make compare
   * - S1
     - the running oscillator clips on the rails; no frequency row simulates it
     - high
     - the same as R13: the AGC; the clipping is seen in design runs (XI -0.4 to 2.8 V at a high
       pre-charge)
     - osc and osc_twice at every corner (the regulated XI swing printed as xi_reg_*_mvpp)
   * - S2
     - Rn and span rows name no TRIM_CAP code
     - high
     - sustain_ac and supply take every code (sustain_ac) or both ends (supply)
     - sustain_ac, supply
   * - S3
     - coarse steps of 80 % of the fine span leave crystals uncompensated
     - high
     - overlap printed per range; trim rows for 0 and 8 arcmin and a 25 C offset to come
     - sustain_ac overlap_*_min_ppm; pending trim_crystal_rows
   * - S4
     - the 2 ppm figure never checked over supply
     - medium
     - trim takes the largest error at 1.62, 1.80 and 1.98 V with codes fixed at 1.80 V
     - trim err_ppm
   * - I21
     - rn_low 171 ohm, rn_high 662 ohm at ss, 85 C: M1's gm at a fixed current falls with temperature
     - high
     - the sink at 20.5 x IREF (low) and 64.5 x (high); the detector's mirror at 48/7
     - rn_low_hot, rn_high_hot at tt and ss, 85 C, 1.62 and 1.98 V
   * - I22
     - RST_N low from time zero, with no edge and CKRAW still, left READY unknown in the RTL
     - low
     - the flops clear on reset_n, set by always_comb at time zero (rtl/clkready.sv)
     - logic bench: the reset test's copy in reset from time zero
