Design review findings
======================

Each finding of the plan's reviews (R1 to R26) and of the second review of the plan (issue 4, cases
S1 to S4), with what covers it. Runs are ``signoff sim signoff/vanxo.toml BENCH --corner C``
(schematic) unless said otherwise; CI runs every bench at tt, ss and ff through ``signoff run``.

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
     - sustain_ac rn_high at every corner (777 to 821 ohm at tt, ss, ff)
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
     - a skewed Schmitt whose thresholds lie above the rest level: CKRAW rests high
     - start_sq (prints ckraw_rest_v); osc duty
   * - R12
     - clock-ready reset contradicts itself
     - high
     - asynchronous clear of READY, count and gate; release synchronised; gate opens low
     - logic bench (failures) and the reset test (unknowns); planted fault logic_reset.patch
   * - R13
     - fixed bias runs the core in class C; AC frequency figures do not hold
     - high
     - xo_agc (amplitude regulation) planned; the first cut keeps the fixed bias
     - not built (signoff/pending xo_agc); seen in design runs: XI 1.4 Vpp steady at low range
   * - R14
     - Rn and span judged at one TRIM_CAP code
     - high
     - sustain_ac takes the worst over all eight codes, both ranges
     - sustain_ac (90 to 98 ppm worst over the codes at tt, ss, ff; 48 ppm on the first-cut varcap)
   * - R15
     - coarse steps too large for a 0-arcmin crystal
     - high
     - step <= fine span - 66 ppm; overlap of neighbouring windows printed
     - sustain_ac overlap_*_min_ppm; trim rows for 0 and 8 arcmin not built (pending)
   * - R16
     - trim at 1.80 V only
     - medium
     - codes chosen at 1.80 V, error the largest at 1.62, 1.80 and 1.98 V
     - trim err_ppm
   * - R17
     - envelope read on v(XI) after a DC-moving pre-charge; raw trapezoidal frequency
     - high
     - motional-current envelope by per-cycle demodulation, burst pre-charge without DC
     - tests/test_envelope.py; osc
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
     - separate instances for units that set a code step (ip/cfg.sp)
     - ferr_trim_mc
   * - R21
     - pw2dn junction as a subcircuit
     - low
     - its capacitance alone: the kit's subcircuit gave false operating points in ngspice
     - every deck with xo_core; doc/design-notes.md
   * - R22
     - osc could not test the AGC
     - high
     - waits for the AGC
     - not built (pending xo_agc, osc_companion)
   * - R23
     - AC method's gap to the real oscillator moves with temperature
     - high
     - waits for the AGC's regulated swing
     - not built (pending xo_agc)
   * - R24
     - an AGC on the mirror diode moves every bias
     - high
     - the AGC is to act on a second mirror stage only
     - not built (pending xo_agc)
   * - R25
     - AGC filter window empty
     - medium
     - waits for the AGC
     - not built (pending xo_agc)
   * - R26
     - fine span and coarse steps do not close at 100 ppm
     - medium
     - four staggered fine segments: 165 to 171 ppm at code 000; the bank reaches 92 ppm, not 140 to 190
     - sustain_ac per-code spans; own rows coarse_overlap_*; pending coarse_reach
   * - S1
     - the running oscillator clips on the rails; no frequency row simulates it
     - high
     - the same as R13: the AGC; the clipping is seen in design runs (XI -0.4 to 2.8 V at a high
       pre-charge)
     - not built (signoff/pending xo_agc)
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
