# ferr_trim_mc, attempt 2: the sensor's offset halved, a finer cube

After attempt 1 (doc/attempts/ferr_trim_mc-1.md) two causes were left: the sensor's mismatch
offset beyond VT0's range, and TRIM_CUB at its floor with a step of about 1 ppm.

Changed:
- ts_ptat (commit 2352ee4): the OTA's input pair 110/11 and load 22/11, the PTAT unit 45/1.4, the
  feeds two 4/20 in series; VTS at 27 C spreads 7.25 mV over 10 samples against 18.6 mV.
- cfg (commits 240d21f, 1887297): Iu doubled into the same log device, a quarter of the cube for
  each exponential unit; TRIM_T0 from one base unit, VT0 0.699 to 0.516 V.
- The core drawn and extracted (xo_core, xo_varcap layouts).

Run: `signoff sim signoff/vanxo.toml trim --corner tt --samples 5 -j 3` on commit 2352ee4, drawn
core and varcap extracted, the rest schematic; three verified passes, CL table on a 0.1 V grid.

| run | err_ppm | TRIM_CUB, TRIM_T0 (high range) | what limits it |
|---|---|---|---|
| tt | 2.00 | 90, 42 | the error at -40 C, read off a 0.1 V CL table |
| sample 1 | 7.47 | 28, 59 | first pass 37 ppm against 2 predicted; three passes leave 7 |
| sample 2 | 2.22 | 95, 44 | |
| sample 3 | 5.57 | 127, 37 | TRIM_CUB at its top |
| sample 4 | 4.56 | 127, 20 | TRIM_CUB at its top |
| sample 5 | 1.38 | 120, 34 | |

Result: missed, worst 7.47 ppm. TRIM_T0 no longer sits at an end. The cube now needs 120 to more
than 159 units across samples: each log and exponential array (16, 14 and 32 units) was drawn with
m, so the simulator gave it one unit's mismatch, four to six times what a common-centroid array of
that many units has. The trim search's model misses by up to 35 ppm on some samples, and three
corrected passes do not close the gap.
