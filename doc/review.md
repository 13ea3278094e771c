# Design-review findings and what shows them mended

The findings R1 to R12 are those of the plan's design review (architecture.md, revised after it).
Each row names the run or test that shows the finding mended, or says why it is still open. Runs are
`signoff sim signoff/vanxo.toml BENCH --corner tt` (schematic) unless said otherwise; CI runs them at
every corner through `signoff run signoff/vanxo.toml`.

| id | finding | mended by | shown by | status |
|---|---|---|---|---|
| R1 | body of M1 at VSS adds gmb loss at XS | M1 in an isolated p-well (deep n-well), body tied to XS, in ip/xo_core.sp | sustain_ac rn_high at every corner (CI) | see README results; the body-at-VSS comparison is in doc/design-notes.md |
| R2 | frequency taken at the start-up bias | tools/sustain_ac.py scales IREF over a 40-point grid until Rn = R1 and takes CL and f there | tests/test_xtal.py (sustaining-point search on an ideal network with a closed-form answer); sustain_ac span_ppm | open in part: the transient-against-AC span comparison (once, outside CI) is not run yet |
| R3 | stray removed with the crystal; budget arithmetic | the bench keeps the 0.5 pF stray as its own instance (benches/xtal.sp, xtal_stray); xtal.py removes only L1, C1, R1, C0 | tests/test_xtal.py::test_cl_of_known_capacitors_within_0p1_percent (network with the stray, CL within 0.1 %) | mended |
| R4 | osc could not show sustained oscillation | osc: trapezoidal, step T/200, 300 cycles, motional arm pre-charged (xtal_pre) | osc env_low, env_high; tests/test_passive_decay.py (passive crystal decays at R1/(2 L1) within 2 %, both R1) | open in part: the companion run pre-charged at twice the amplitude is not built yet (signoff/pending) |
| R5 | supply figure signed, one range, few codes | xtal.supply_shift_ppm takes abs over VDD | tests/test_xtal.py::test_supply_shift_both_signs | open: the supply bench is not built yet (signoff/pending) |
| R6 | 10 Mohm IREF source moves every current | benches feed IREF from 5 uA with 100 Mohm and 0.2 pF beside it (benches/vanxo_pins.sp, tools/sustain_ac.py) | fsupply (not built yet) | open until the supply bench runs |
| R7 | VCTRL headroom and DAC legs | generator sums DAC currents into a virtual ground, class-AB output, span 0.2 to 1.2 V (ip/cfg*.sp) | stab_gen pm_deg at every corner (codes at their ends) | open in part: supply at ss with codes at their ends needs the supply bench |
| R8 | error budget stacked past 2 ppm | cube gain a ratio of like resistors over Vu^2, Vu from VREF; two varcap segments | trim err_ppm (not built yet) | open |
| R9 | code widths too small | TRIM_OFS 9, TRIM_LIN 10, TRIM_CUB 7, TRIM_T0 7 bits at the generator's pins | trim bench's code table (not built yet) | open |
| R10 | MIM spread moves the window past the fine span | 3-bit coarse bank TRIM_CAP in ip/xo_varcap.sp, switched fully on or off | sustain_ac windows (cl_min, cl_max) at every corner; trim at typical (not built yet) | open in part |
| R11 | squarer rests mid-rail before start-up | Schmitt inverter after the self-biased inverter in ip/xo_sq.sp | start_sq t_us; osc duty_pct | see README results; the start-from-rest make target is not built yet |
| R12 | clock-ready reset contradicts itself | the clock-ready logic | logic bench and Icarus reset test | open: the clock-ready logic is not built yet (signoff/pending) |
