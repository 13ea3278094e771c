# ferr_trim_mc, attempt 3: arrays' mismatch as their area, more trim passes, a finer CL table

After attempt 2 (doc/attempts/ferr_trim_mc-2.md), worst 7.47 ppm: the cube needed 120 to more than
159 exponential units across samples, and the trim search's model missed by up to 35 ppm on its
first pass.

Changed:
- cfg (commit f298968): every array of m units carries mult = m, so the kit's mismatch
  (which goes as 1/sqrt(l w mult)) averages over its units as in a common-centroid layout; with m
  alone each array had one unit's draw.
- trim: five verified passes in place of three; the CL table on a 50 mV grid of VCTRL in place of
  0.1 V (at -40 C a fine segment turns on near 0.7 V, and the coarse grid read its S-curve 2 ppm off).

Run: CI's `signoff run signoff/vanxo.toml` on a clean clone of commit b159db4 (probe run before the
final one), trim at tt with 5 samples; drawn core and varcap extracted, the rest schematic.

| run | err_ppm | TRIM_CUB, TRIM_T0 (high range) |
|---|---|---|
| tt | 0.86 | |
| sample 1 | 3.56 | 20, 61 |
| sample 2 | 1.36 | |
| sample 3 | 2.01 | 127, 36 |
| sample 4 | 2.60 | 126, 28 |
| sample 5 | 0.84 | |

Result: missed, worst 3.56 ppm against 2 (25.2, 7.47 and now 3.56 over three attempts). Two
samples still need more cube than TRIM_CUB's top (32 fixed units plus 127); sample 1 sets OFS at
330 against 277 nominal, where the search's line-and-cube model of the generator is least true.
Next: a larger fixed cube with the same step, and the generator's residual read into the search.
