# vanxo

vanxo is a temperature-compensated 12.8 MHz crystal oscillator macro on SKY130 for a
microcontroller, replacing an external TCXO: a single-NMOS Colpitts core, a MIM-plus-triode-MOS
variable capacitance, a PTAT sensor, and a compensation generator whose cubic-plus-linear function
is made by log and exponential amplifiers of weak-inversion nfet_01v8 devices. Target: within 2 ppm
over -40 to 85 C from 1.62 to 1.98 V.

```
 IREF ─► xo_core (Colpitts M1, body at XS; nfet mirror with RANGE leg) ◄─► XI ── crystal ── VSS
                 XS ─► xo_sq (AC-coupled self-biased inverter + Schmitt) ─► CKRAW ─► buffer ─► CLK_OUT
                 XS ─► xo_varcap (2 fine segments on VCTRL + 3-bit coarse bank TRIM_CAP)
 VBN ─► bias ─► ts_ptat ─VTS, VREF─► cfg (V-to-I, class-B split, log/exp cubers, DACs) ─VCTRL─► xo_varcap
```

## State: first cut, not signed off

This is the first landing of issue 2. It holds the measurement code and its tests, the bench
crystal, the first cut of the sustaining circuit's schematics, the shared OTA, the first leaves of
the compensation generator, and the sign-off configuration. **No transistor row has a figure yet**:
every row and every part not built stands in `signoff/pending`, with its reason.

| figure | value | run | source |
|---|---|---|---|
| rn_low, rn_high, pull_span | not measured | sustain_ac (tools/sustain_ac.py) ran too slowly to finish at tt | schematic |
| sensor_nl, ferr_trim, fsupply, idd_low, sustain_* | not measured | blocks not built (signoff/pending) | — |
| xo operating point, tt, 27 C | M1 76 uA, gm 1.58 mS (low); 314 uA, 5.04 mS (high); XS 0.58 V | ngspice .op of ip/xo.sp in a design deck (not a signed bench) | schematic |
| CL of a known capacitor network | within 0.1 % | `make pytest` (tests/test_xtal.py) | test |
| passive crystal decay, trapezoidal at T/200 | R1/(2 L1) within 2 %, R1 = 50 and 140 ohm | `make pytest` (tests/test_passive_decay.py) | test |

## Set-up

Two commands, on a machine with the tools below:

    make run     # the whole circuit at typical: signoff sim signoff/vanxo.toml osc --corner tt
    make test    # pytest, then signoff run on each configuration in signoff/

`make run` needs the osc bench, which is not listed yet (signoff/pending): until the macro is whole
it reports that there is no such bench.

Tools the project needs: ngspice 45, python3 with numpy and pytest, the SKY130 kit under
$PDK_ROOT, and `signoff` (see `signoff help`), the project's sign-off command. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure stands in signoff/pending.
CI is `.ci/run`.

## Layout of the repository

- ip/: one subcircuit a file (leaves), and the levels above (xo.sp, vanxo.sp) that decks include
- benches/: the bench crystal (xtal.sp), bench pin drive, the osc deck
- tools/: xtal.py (measurements, tested), xoac.py, sustain_ac.py, supply.py (command benches)
- signoff/: vanxo.toml, the locked limits' copy vanxo.limits.toml, pending
- tests/: pytest tests; cases/ holds test inputs written here
- doc/: design-notes.md, review.md
