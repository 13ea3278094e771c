# trim_0arcmin, attempt 1: the coarse code of least predicted error, passes that read the measured residual

The row missed at 2.25 ppm (high range; low range 2.09) in the CI run of commit ec33d66. The same
bench on commit fbba167 gave the same figures (`signoff sim signoff/vanxo.toml trim_0arcmin --corner
tt`, 30.5 min): TRIM_CAP 4, and passes 2 to 5 measured the same codes in each range.

| range | pass 1: predicted, measured at 1.80 V | kept codes (ofs, lin, cub, t0) | err_ppm |
|---|---|---|---|
| low | 1.62, 4.33 ppm | 281, 539, 125, 51 | 2.09 (at 1.98 V) |
| high | 2.63, 2.40 ppm | 294, 535, 127, 55 | 2.25 (at 1.62 V) |

Read from that run's files:
- At TRIM_CAP 4 the needed VCTRL runs 0.645 to 0.788 V (low) and 0.663 to 0.854 V (high); at 85 C
  it sits where the varactor's slope has fallen to 85 and 49 ppm/V against 418 and 380 at -40 C.
  Line and cube cannot follow that bend: a wider local search on the search's own model finds no
  better than 1.55 (low) and 2.16 ppm (high) at 1.80 V, with TRIM_CUB at or near its top (125 to 127).
- More cube does not mend it: with TRIM_CUB's top raised to 191 in the model, the high range still
  reads 2.09 ppm.
- The same tables moved to the other coarse codes by the 27 C windows predict 2.63 ppm at code 4,
  1.75 at 5, 1.50 at 6 and 1.28 at 7 (worst of both ranges). A higher code puts the needed load on
  the varactor's steep part, where its slope changes less.
- The search's model missed each first pass by up to 2.7 ppm. After the correction the model and
  the measurement still differed by 0.25 ppm at the same codes (1.79 predicted, 2.04 measured, low
  range): the model corrected only VCTRL, not the CL table's interpolation. It also saw 1.80 V alone,
  while the figure is the worst of three supplies.

Changed (tools/trim.py, commit 8db1dcb):
- TRIM_CAP: the first pick (mean load nearest mid-span) is still simulated. The code then kept is
  the one of least predicted error, worst of both ranges, over the codes whose 27 C window holds the
  load. Each code's table is the first code's table, moved by the two codes' windows. The kept code's
  own table is simulated when it differs from the first pick (about 7 minutes more).
- Each pass reads the best verified pass into the model: VCTRL at 1.80 V as before, then the measured
  minus predicted ppm at each supply. The search minimises the worst over the three supplies, and
  never returns codes that were verified already, so every pass measures new codes.
- The pass kept is the one of least error at its worst supply (it was the error at 1.80 V).

Run: `signoff sim signoff/vanxo.toml trim_0arcmin --corner tt --out build/signoff/a1_trim_0arcmin`
on commit 8db1dcb; drawn core and varcap extracted, the rest schematic; 39.6 min, with two other
benches running beside it.

| range | TRIM_CAP | pass 1: predicted, measured at 1.80 V | kept codes (ofs, lin, cub, t0) | err_ppm (1.62, 1.80, 1.98 V) |
|---|---|---|---|---|
| low | 7 | 1.15, 2.92 ppm | 258, 536, 111, 47 (pass 3 of 5) | 1.32, 1.28, 1.24 |
| high | 7 | 1.22, 3.01 ppm | 272, 536, 124, 48 (pass 2 of 5) | 1.20, 1.23, 1.26 |

Result: met, 1.32 ppm against 2 (was 2.25). Under the same change, in runs on the same commit:

| row | bench | before (CI, ec33d66) | this commit | TRIM_CAP | minutes |
|---|---|---|---|---|---|
| trim_8arcmin | `signoff sim signoff/vanxo.toml trim_8arcmin --corner tt` | 1.87 | 1.12 (low 1.02) | 7 (was 5) | 41.2 |
| ferr_trim | `signoff sim signoff/vanxo.toml trim --corner tt --samples 0` | 0.73 | 0.69 (low 0.45) | 4 (unchanged) | 30.5 |

TRIM_CUB still sits near its top for this crystal (124 of 127 in the high range).

ferr_trim_mc (a locked row, missed) on the same commit: `signoff sim signoff/vanxo.toml trim --corner tt
--samples 5 -j 3 --out build/signoff/a1_mc`, 67.8 min for the typical run and five samples. The
typical run gave 0.69 ppm again, the same figure as the run above.

| run | err_ppm (low, high) | TRIM_CAP (first pick, kept) | attempt 3's run (b159db4) |
|---|---|---|---|
| sample 1 | 0.77, 1.47 | 3, 7 | 3.56 |
| sample 2 | 1.99, 2.06 | 4, 0 | 1.36 |
| sample 3 | 0.57, 1.04 | 4, 4 | 2.01 |
| sample 4 | 0.39, 0.45 | 4, 6 | 2.60 |
| sample 5 | 0.58, 0.63 | 4, 6 | 0.84 |

ferr_trim_mc is still missed, but its worst sample is now 2.06 ppm against 2.56 in the CI run of
ec33d66. Sample 2 is worse than before. There the moved tables predicted 0.641 ppm at code 0 against
0.696 at the first pick, a gain within the approximation's error. The first pass missed by 12 to
15 ppm, and five passes left 2.06 ppm, still falling. Samples 4 and 5 moved for 0.22 and 0.008 ppm.
Next: leave the first pick only for a predicted gain well above the approximation's error, and
correct the model's cube gain from the passes, not only its level.
