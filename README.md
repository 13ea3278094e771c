# vanxo

vanxo is a temperature-compensated 12.8 MHz crystal oscillator macro on SKY130 for a
microcontroller, replacing an external TCXO: a single-NMOS Colpitts core, a MIM-plus-triode-MOS
variable capacitance, a PTAT sensor, and a compensation generator whose cubic-plus-linear function
is made by log and exponential amplifiers of weak-inversion nfet_01v8 devices. Target: within 2 ppm
over -40 to 85 C from 1.62 to 1.98 V.

```
 IREF ─► xo_core (Colpitts M1, body at XS; nfet mirror, cascoded sink with RANGE leg) ◄─► XI ── crystal ── VSS
            VBN ─► xo_agc (weak-inversion detector on XS, own mirror stage) ─VBS─► the sink's gate only
                 XS ─► xo_sq (AC-coupled self-biased inverter, twin, Schmitt) ─► CKRAW ─► clkready ─► CLK_OUT
                 XS ─► xo_varcap (staggered fine segments on VCTRL + 3-bit coarse bank TRIM_CAP)
 VBN ─► bias ─► ts_ptat ─VTS, VREF─► cfg (V-to-I, class-AB split, log/exp cubers, DACs) ─VCTRL─► xo_varcap
 CKRAW ─► clkready (rtl/clkready.sv: the model, the flow, kit cells in the macro's runs) ─► CLK_OUT, READY
```

## State: every block in transistors at every corner, the core drawn; not signed off

The oscillator runs with amplitude regulation (xo_agc) at tt, ss and ff. xo_core and xo_varcap are
drawn in Magic (layout/*.tcl, built by `make layout`), each with zero DRC errors and an LVS match in
its own configuration (signoff/xo_core.toml, signoff/xo_varcap.toml), and every bench of
signoff/vanxo.toml simulates them extracted: the core as Magic's netlist with its parallel fingers
merged (tools/merge_fingers.py, all capacitance kept), the rest of the macro as schematic. The
clock-ready logic (rtl/clkready.sv) runs in the real-number model, through the stock flow, and in
kit cells in the whole-circuit record `make osc-logic`; in CI, osc and osc_twice hold it ready
(CKRAW through its clock root and gate in kit cells to CLK_OUT), the DC benches at rest.
Rows still missed and parts not built stand in `signoff/pending` with their reasons. The datasheet
is doc/datasheet.md; design failures and their fixes are in doc/design-notes.md; the review
findings in doc/design_review.rst.

Figures below come from the CI run on a clean clone of commit aafefd2 (`.ci/run`, empty HOME,
4224 s: xo_core 18 s, xo_varcap 8 s, vanxo.toml 4152 s with its spec stage 3714 s and its faults
437 s; for its first half hour it shared the machine with an agc_settle run and a 24-sample
sustain_ac run). vanxo.toml met all 37 rows and each of its four planted faults failed its row;
xo_varcap ended SIGNOFF PASS, and xo_core SIGNOFF OPEN, with core_low in signoff/pending.
CI of commit da7bc9b (the same netlists, with the reset test's shared counter and the documents;
4574 s) gave every figure of vanxo.toml the same, with the same verdicts.
"Extracted" is the drawn core and varcap extracted, with the rest of the macro as schematic.

| figure | limit | worst | where | run, netlist | status |
|---|---|---|---|---|---|
| sustain_low, sustain_high (envelope ratio from half the regulated amplitude) | >= 1 | 1.120, 1.163 | ff | CI aafefd2, extracted | met |
| decay_low, decay_high (own rows, from twice) | <= 1 | 0.966, 0.936 | ff | CI aafefd2, extracted | met |
| clk_twice (own row: CLK_OUT rises in the last 20 cycles from twice) | >= 20 | 20 | tt, ss, ff | CI aafefd2, extracted | met |
| idd_low (regulated run, mid-codes) | <= 160 uA | 70.4 uA | tt | CI aafefd2, extracted | met |
| rn_low, rn_high | >= 250, 700 ohm | 409.2, 794.7 ohm | tt, ff | CI aafefd2, extracted | met |
| rn_low_hot, rn_high_hot (own rows: 85 C at tt and at ss with res and cap high, 1.62 and 1.98 V) | >= 250, 700 ohm | 296.9, 731.6 ohm | ss, 85 C, 1.62 V | CI aafefd2, extracted | met |
| rn_low_mc, rn_high_mc, pull_span_mc (10 samples) | >= 250, 700 ohm, 80 ppm | 391.6 ohm, 811.3 ohm, 85.20 ppm | tt samples 1, 3, 3 | CI aafefd2, extracted | met |
| pull_span (8 TRIM_CAP codes, both ranges) | >= 80 ppm | 82.6 ppm | ss | CI aafefd2, extracted | met |
| sensor_nl, sensor_nl_mc | <= 1.0 C | 0.14 C, 0.14 C | ff, tt sample 5 | CI aafefd2, schematic | met |
| ferr_trim (both ranges, 1.62 to 1.98 V) | <= 2 ppm | 0.53 ppm | tt | CI aafefd2, extracted core, schematic compensation | met |
| ferr_trim_mc (5 samples, each trimmed) | <= 2 ppm | 1.83 ppm | tt sample 3 | CI aafefd2, extracted | met |
| ferr_trim_1ppm (stretch) | <= 1 ppm | 0.53 ppm | tt | CI aafefd2, extracted | met |
| trim_0arcmin, trim_8arcmin (own rows, R15) | <= 2 ppm | 1.30, 1.03 ppm | tt | CI aafefd2, extracted | met |
| fsupply | <= 1 ppm | 0.47 ppm | ff | CI aafefd2, extracted | met |
| pm_sensor, pm_gen | >= 45 deg | 65.0, 52.6 deg | ff | CI aafefd2, schematic | met |
| start_sq (supply ramp until the inverter's input is within 20 mV of its trip point) | <= 50 us | 3.09 us | ss | CI aafefd2, schematic | met |
| duty (stretch, CLK_OUT in the regulated runs) | 45 to 55 % | 48.6 % (51.6 % at tt) | ss | CI aafefd2, extracted | met |
| sq_cycles_mc (own row: CKRAW edges in 16 cycles at 60 mVpp, 10 samples at tt, ss, ff) | >= 16 | 16 | every sample | CI aafefd2, schematic | met |
| sq_duty_mc (own stretch row: CLK_OUT duty in those samples) | 45 to 55 % | 45.84 % | ss sample 1 | CI aafefd2, schematic | met |
| agc_swing (own row: regulated XI, mid-codes and the load's extremes) | <= 300 mVpp | 277.4 mVpp | ff | CI aafefd2, extracted | met |
| sq_swing (own row: least regulated XS) | >= 80 mVpp | 94.8 mVpp | ss | CI aafefd2, extracted | met |
| model_dev (model against transistors) | <= 0.5 ppm | 0.24 ppm | tt | CI aafefd2, model against extracted | met |
| logic failures, unknowns (RTL) | 0 | 0, 0 | | CI aafefd2 | met |
| flow violations, setup and hold slack (routed) | 0, >= 0 | 0, 37.4 ns, 0.107 ns | | CI aafefd2 | met |
| coarse_overlap_low, _high (own rows, R15) | >= 66 ppm | 80.8, 80.7 ppm | ss | CI aafefd2, extracted | met |
| osc_ready, osc_runts, osc_ready_held (records: whole macro, logic in kit cells) | 19, 0, 0 | 19, 0, 0 | tt, ss, ff | make osc-logic, commit becad87, schematic (before the sink's change) | met |
| xo_core: core_low, core_high | <= 70, 400 uA | 102.5, 322.3 uA | ff, ss | signoff/xo_core.toml, CI aafefd2, extracted | core_low not met (signoff/pending) |
| xo_varcap: fine_swing | >= 10 pF | 10.73 pF | ff | signoff/xo_varcap.toml, CI aafefd2, extracted | met |

Regulated swing (osc, runs started at the regulated state): XI at most 248.5, 198.9 and 277.4 mVpp
at tt, ss and ff, XS at least 116.5, 94.8 and 128.2 mVpp. The planted faults in that CI:
gate_open_high (logic_bench 7), logic_reset (4883), range_leg_open (rn_high 409.1 ohm at tt) and
sensor_ratio (ferr_trim 6.38 ppm). At the four crossing corners of benches/records.toml,
`signoff sim benches/records.toml sustain_ac` on aafefd2's netlists gave rn_low 296.8 ohm and
rn_high 751.0 ohm at worst (doc/design-notes.md).

Moved by extraction (sustain_ac, schematic against drawn, aafefd2's core): rn_low 424.9 to 409.2
ohm at tt, pull_span 89.6 to 82.6 ppm at ss. Records outside CI: `make crossings` (doc/crossings.md,
commit 8f8b785, before the comparator squarer, the AGC at 8/7 and the sink at 20.5 x IREF),
`make compare` (doc/design-notes.md, commit fe15284, before the sink's change), `make agc-settle`
(doc/design-notes.md: tt and ss at fe15284, ff at aafefd2), `make model-records`
(doc/model-records.md: the model's start-up, RDY_SEL and code steps at tt, ss and ff), `make
load-curves` and `make plots`.

## Set-up

Two commands, on a machine with the tools below:

    make run     # the whole circuit at typical: signoff sim signoff/vanxo.toml osc --corner tt
    make test    # pytest, then signoff run on each configuration in signoff/

Tools the project needs: ngspice 45, python3 with numpy and pytest, Icarus Verilog 13, Yosys,
OpenROAD with the stock flow in $FLOW_HOME, KLayout, Magic and netgen, the SKY130 kit under $PDK_ROOT, and `signoff`
(see `signoff help`), the project's sign-off command. `make plots` alone also needs matplotlib
(`python3 -m pip install matplotlib`) and KLayout's Python in $PYTHON_EXE; CI makes no plots. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means every failure stands in signoff/pending. CI is `.ci/run`.

## Layout of the repository

- ip/: one subcircuit a file (leaves), and the levels above (xo.sp, ts_ptat.sp, cfg.sp, vanxo.sp)
- rtl/: the clock-ready logic; flow/: its stock-flow script and the Yosys script that writes it as kit
  cells for the transistor runs; model/: the real-number model
- benches/: decks and the bench crystal (xtal.sp); tools/: measurements and command benches
  (xtal.py, envelope.py, xoac.py, macro.py, sustain_ac.py, trim.py, supply.py, model_bench.py, osc.py, compare.py, agc_settle.py, crossings.py, merge_fingers.py,
  model_records.py, load_curves.py, plots.py, layout_png.py, ckraw_load.py)
- layout/: one Magic Tcl script a drawn cell (xo_core, xo_varcap)
- signoff/: vanxo.toml, the locked limits' copy vanxo.limits.toml, xo_core.toml and xo_varcap.toml (the
  drawn cells alone), pending; benches/records.toml holds the crossing corners and the long records
- tests/: pytest tests; cases/ holds test inputs written here; faults/ the planted faults
- doc/: datasheet.md, design-notes.md, design_review.rst, crossings.md, model-records.md, attempts/, the
  plots and the layouts' PNGs (`make plots`)
