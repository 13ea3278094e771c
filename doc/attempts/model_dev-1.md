# model_dev, attempt 1: the generator's own curves over VTS and TRIM_T0, cubic look-ups, converged DC points

The row missed at 0.65 ppm in the CI run of commit 7c69324. A run of the same bench on main at
a39dd25 (`signoff sim signoff/vanxo.toml model --corner tt`, started 16:09, 33.5 min) read 0.653
ppm (low range 0.622, high 0.653) with the same codes as below.

## What set the 0.65 ppm
Read from that run's files (trim decks and wrdata files), at the kept codes, low range (267, 566,
80, 42) and high range (281, 567, 88, 42), TRIM_CAP 5. The slope of f against VCTRL there is
-0.26 to -0.36 ppm/mV, so 1 mV of VCTRL is about 0.33 ppm.

| part | low range | high range |
|---|---|---|
| model VCTRL against the whole chain's (fitted slope and zero of the line, mean offset step, kappa times the line's cube, one VT0 step) | -1.19 to +0.60 mV | -1.22 to +0.93 mV |
| (a) that VCTRL error in ppm through the load table | -0.19 to +0.38 | -0.29 to +0.35 |
| (b) model f at the transistors' VCTRL against the transistors' f, bilinear on 50 mV | -0.02 to +0.28 | -0.08 to +0.38 |
| (b) the same with the trim's quadratic through three points | -0.28 to +0.21 | -0.36 to +0.08 |
| (b) the same with a cubic through the four nearest points | -0.01 to +0.09 | -0.06 to +0.12 |

Causes, by numbers (generator runs at the characterisation codes, 1.80 V):
- The line is not a line in VTS: the fitted slope and zero leave +10.1 mV at -40 C and -5.8 mV at
  8 C at TRIM_LIN 256 (lin_pos), and the line's two signs differ by 0.1 to 3.0 mV.
- The offset step is 208.5 mV at -40 C and 217.8 mV at 85 C for 128 codes (mean 213.9).
- The VT0 step is 4.61 mV of line a code at -40 C and 5.48 at 85 C, not one constant.
- The cube is not kappa times the line's cube: -1.5 mV at -40 C at TRIM_CUB 64 and TRIM_T0 64, and
  at TRIM_T0 41 the cube measured 0.781 mV a code at -40 C against 0.721 from kappa (8 % more); the
  trim's own generator model (the same kappa) read 5.2 to 5.7 mV off at -40 C at the kept codes.
- The DAC codes add up and are linear: the kept codes' VCTRL equals the sum of the rest, 10 offset
  codes, the line at 55 and the cube at 86 within 0.02 mV; the cube is 0.7806 to 0.7808 mV a code
  from 32 to 127 codes.
- The transistors' own DC points are not a source. Outside signoff (plain ngspice without its
  .spiceinit) the DC sweeps stopped up to 1.1 mV from their converged VCTRL at the default reltol;
  with signoff's .spiceinit (ngbehavior=hsa and the rest) the same deck agrees with reltol 1e-6
  within 0.1 uV (and runs 3.4 times longer). The bench's DC files at reltol 1e-5 (this attempt's
  run) and at the default (the run above) agree within 1 uV.

## Changed (commit 36afcb9)
- model/vanxo_model.sv: VCTRL = rest + K0 offset step + K1 line + K3 cube, where rest, the line
  of each sign and the cube are the generator's curves over VTS (the sensor's points) and
  TRIM_T0 (nine codes 16 apart), and the offset step a curve over VTS; K0, K1, K3 the codes'
  fractions of the characterisation steps. Every table is read by a cubic through the four nearest
  points. VCTRL clamped at 0.2 and 1.2 V (R32).
- tools/model_bench.py: the generator at the nine TRIM_T0 codes (rest, +256 and -256 line, cube at
  64) and one offset step, whole macro at DC, 1.80 V; the seven codes that the trim already ran are
  read from its runs, 30 more are simulated. The bench prints the model's and the transistors'
  VCTRL and the model's f at the transistors' VCTRL, and the figures vctrl_dev_*_mv and
  load_dev_*_ppm beside dev_*_ppm.
- tools/macro.py: `.options reltol=1e-5` in the whole-macro DC deck; taken out again after this run
  (commit of attempt 2), since under signoff it moved no DC point by more than 1 uV.
- The parameters still come only from block runs of the same bench run: the trim's characterisation,
  the model's own characterisation codes, the CL tables and the sensor; none from the whole-chain
  runs at the kept codes.

Before the run, the same model filled from the old run's tables (a replay outside the project, with
the generator at the same codes run in plain ngspice at reltol 1e-6) read 0.053 and 0.116 ppm.

## Run
`signoff sim signoff/vanxo.toml model --corner tt -j 1 --out /tmp/model/run1` on commit 36afcb9;
drawn core and varcap extracted, the rest schematic; 42.7 min beside two other benches (trim 33.6
min, the generator's 30 codes 9.0 min, the rest under a minute).

| range | codes (ofs, lin, cub, t0) | dev (ppm) | VCTRL part (mV) | load part (ppm) |
|---|---|---|---|---|
| low | 267, 566, 80, 42 | 0.053 | 0.157 | 0.087 |
| high | 281, 567, 88, 42 | 0.116 | 0.163 | 0.120 |

dev_low_ppm = 0.0526, dev_high_ppm = 0.1159, dev_ppm = 0.1159: met, against 0.5 (was 0.65).
The trim kept the same codes and errors as the run above (err 0.559 ppm low, 0.441 high, at their
worst supply).

What is left: the load's interpolation on the 50 mV grid (up to 0.12 ppm where the varactor's
fine segment turns on, near 0.6 V at -40 C) and the generator's TRIM_T0 interpolation (0.16 mV,
0.05 ppm, largest at 85 C).
