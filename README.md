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

The whole macro oscillates in both ranges at typical on transistors; every row of the
specification has a bench and prints a figure. Rows still missed, and parts not built (the AGC, the
layouts), stand in `signoff/pending` with their reasons. The datasheet is doc/datasheet.md.

| figure | value | run | source |
|---|---|---|---|
| sustain_low_tt, sustain_high_tt (envelope, late over early) | 1.053, 1.204 | osc at tt (`make run`) | schematic |
| idd_low | 91.0 uA | osc at tt | schematic |
| duty | 46.9 % (45.9 to 54.2 over corners) | osc | schematic |
| rn_low, rn_high | 304 ohm, 694 ohm | sustain_ac at tt (first-cut xo, commit 6048f2b) | schematic |
| pull_span | 45 ppm (worst of 8 TRIM_CAP codes) | sustain_ac at tt (first-cut xo) | schematic |
| sensor_nl | 0.21 C (0.45 C worst of 10 mismatch samples) | sensor_dc at tt | schematic |
| ferr_trim | 2.99 ppm low range, 4.25 ppm high range | trim at tt (first-cut xo) | schematic |
| fsupply | 0.11 ppm | supply at tt (first-cut xo) | schematic |
| model_dev | 17.4 ppm | model at tt (first-cut xo) | model against schematic |
| pm_sensor, pm_gen | 75 deg, 57 deg at tt | stab_sensor, stab_gen | schematic |
| start_sq | 1.03 us | start_sq at tt | schematic |
| logic failures, unknowns | 0, 0 | logic | RTL |
| flow violations, setup and hold slack | 0, 37.4 ns, 0.107 ns | flow (stock OpenROAD, sky130hd) | routed netlist |

CI runs every bench at tt, ss and ff; its figures are in the run's `build/signoff/vanxo/spec/table.md`.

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
  (xtal.py, envelope.py, xoac.py, macro.py, sustain_ac.py, trim.py, supply.py, model_bench.py, osc_post.py)
- signoff/: vanxo.toml, the locked limits' copy vanxo.limits.toml, pending
- tests/: pytest tests; cases/ holds test inputs written here; faults/ the planted faults
- doc/: datasheet.md, design-notes.md, design_review.rst, attempts/
