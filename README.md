# vanxo

vanxo is a temperature-compensated 12.8 MHz crystal oscillator macro on SKY130 for a
microcontroller, replacing an external TCXO: a single-NMOS Colpitts core, a MIM-plus-triode-MOS
variable capacitance, a PTAT sensor, and a compensation generator whose cubic-plus-linear function
is made by log and exponential amplifiers of weak-inversion nfet_01v8 devices. Target: within 2 ppm
over -40 to 85 C from 1.62 to 1.98 V.

```
 IREF ─► xo_core (Colpitts M1, body at XS; nfet mirror with RANGE leg) ◄─► XI ── crystal ── VSS
                 XS ─► xo_sq (AC-coupled self-biased inverter + skewed Schmitt) ─► CKRAW ─► buffer ─► CLK_OUT
                 XS ─► xo_varcap (staggered fine segments on VCTRL + 3-bit coarse bank TRIM_CAP)
 VBN ─► bias ─► ts_ptat ─VTS, VREF─► cfg (V-to-I, class-AB split, log/exp cubers, DACs) ─VCTRL─► xo_varcap
 CKRAW ─► clkready (rtl/clkready.sv, in the model and the flow) ─► CLK_OUT, READY
```

## State: first cut, every block in transistors, not signed off

The whole macro oscillates in both ranges on transistors at every corner; every row of the
specification has a bench and prints a figure. Rows still missed, and parts not built (the AGC, the
layouts, the clock-ready logic in the transistor run), stand in `signoff/pending` with their
reasons. The datasheet is doc/datasheet.md.

All figures below come from the CI run of commit 0293364 (`.ci/run` on a clean clone, 1129 s),
schematic netlists at tt, ss and ff; "worst" is over the three corners unless said.

| figure | limit | worst | where | status |
|---|---|---|---|---|
| sustain_low_tt, sustain_high_tt (envelope ratio) | >= 1 | 1.054, 1.204 | tt | met |
| sustain_low, sustain_high | >= 1 | 1.054, 1.191 | tt, ff | met |
| idd_low | <= 160 uA | 97.9 uA | tt | met |
| rn_low, rn_high | >= 250, 700 ohm | 278, 777 ohm | ff | met |
| pull_span (worst of 8 TRIM_CAP codes, both ranges) | >= 80 ppm | 90.5 ppm | ss | met |
| rn_low_mc, rn_high_mc, pull_span_mc (10 samples) | as above | 270 ohm, 765 ohm, 94.7 ppm | tt | met |
| sensor_nl, sensor_nl_mc | <= 1.0 C | 0.21 C, 0.40 C | ss, tt sample 7 | met |
| ferr_trim (both ranges, 1.62 to 1.98 V) | <= 2 ppm | 1.77 ppm | tt | met |
| ferr_trim_mc (5 samples, each trimmed) | <= 2 ppm | 25.2 ppm | tt sample 1 | missed (signoff/pending) |
| fsupply | <= 1 ppm | 0.26 ppm | ss | met |
| pm_sensor, pm_gen | >= 45 deg | 75.3, 49.6 deg | ff | met |
| start_sq | <= 50 us | 1.13 us | ss | met |
| model_dev (model against schematic) | <= 0.5 ppm | 2.95 ppm | tt | missed (signoff/pending) |
| logic failures, unknowns (RTL) | 0 | 0, 0 | | met |
| flow violations, setup and hold slack (routed) | 0, >= 0 | 0, 37.4 ns, 0.107 ns | | met |
| duty (stretch) | 45 to 55 % | 46.4 % | tt | met |
| ferr_trim_1ppm (stretch) | <= 1 ppm | 1.77 ppm | tt | missed |
| coarse_overlap_low, _high (own rows, R15) | >= 66 ppm | 89.1, 88.4 ppm | ss | met |

Bench times in that run: trim 596 s, osc 543 s, model 527 s, supply 432 s, stab_gen 122 s,
flow 70 s, sustain_ac 29 s, sensor_dc 10 s, logic 7 s; the run's full table is
`build/signoff/vanxo/spec/table.md`.

## Set-up

Two commands, on a machine with the tools below:

    make run     # the whole circuit at typical: signoff sim signoff/vanxo.toml osc --corner tt
    make test    # pytest, then signoff run on each configuration in signoff/

Tools the project needs: ngspice 45, python3 with numpy and pytest, Icarus Verilog 13, Yosys,
OpenROAD with the stock flow in $FLOW_HOME, KLayout, the SKY130 kit under $PDK_ROOT, and `signoff`
(see `signoff help`), the project's sign-off command. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means every failure stands in signoff/pending. CI is `.ci/run`.

## Layout of the repository

- ip/: one subcircuit a file (leaves), and the levels above (xo.sp, ts_ptat.sp, cfg.sp, vanxo.sp)
- rtl/: the clock-ready logic; flow/: its stock-flow configuration; model/: the real-number model
- benches/: decks and the bench crystal (xtal.sp); tools/: measurements and command benches
  (xtal.py, envelope.py, xoac.py, macro.py, sustain_ac.py, trim.py, supply.py, model_bench.py, osc.py, compare.py, crossings.py, merge_fingers.py)
- signoff/: vanxo.toml, the locked limits' copy vanxo.limits.toml, pending
- tests/: pytest tests; cases/ holds test inputs written here; faults/ the planted faults
- doc/: datasheet.md, design-notes.md, design_review.rst, attempts/
