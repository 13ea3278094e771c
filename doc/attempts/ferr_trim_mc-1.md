# ferr_trim_mc, attempt 1: a wider TRIM_T0 range

The first cut missed ferr_trim_mc by far: 25.2 ppm in the worst of five samples (CI run of commit
0293364), with TRIM_T0 at its end in two samples. VT0 ran 0.645 to 0.554 V in 0.71 mV steps; the
sensor's mismatch offset moved VTS -21 to +45 mV at 27 C.

Changed (commit af9ee3d, with the trim search's second T0 characterisation moved to code 32 in
f2406ad): the T0 unit current doubled and the base cut from 77 to 6 units, VT0 0.691 to 0.509 V in
1.43 mV steps.

Run: `signoff sim signoff/vanxo.toml trim --corner tt --samples 5 -j 3` on commit f2406ad,
schematic (core not yet drawn). Three of the five samples finished before the run was stopped for
attempt 2.

| run | err_ppm | codes chosen (low range) | what limits it |
|---|---|---|---|
| tt | 1.58 | TRIM_CUB 0, TRIM_T0 37 | TRIM_CUB at its floor |
| sample 1 | 6.46 | TRIM_CUB 0, TRIM_T0 30 | TRIM_CUB at its floor |
| sample 2 | 12.14 | TRIM_CUB 73, TRIM_T0 0 | TRIM_T0 at its end (VT0 0.691 V) |

Result: missed. Sample 2's sensor offset still lies beyond VT0's top; and the cube's fixed units
already exceed what the crystal needs, so TRIM_CUB sits at 0 with a step of about 1 ppm at -40 C.
