# Coarse reach, attempt 3: 0.6 pF unit, fine segments 25 % larger

Changed from commit 41a1763: coarse unit 0.45 to 0.6 pF; each fine MIM and its switch width 1.25
times larger (1.59 to 3.96 pF), to win back the code-111 span.

Run: design deck build/xo/span_var.py (tools/sustain_ac.py on the changed netlist, schematic),
ss and ff.

| corner | rn_low (ohm) | rn_high (ohm) | span_ppm | overlap (ppm) | reach (ppm) |
|---|---|---|---|---|---|
| ss | 279.6 | 812.9 | 88.4 | 86.3 | 96.9 |
| ff | 270.4 | 772.9 | 95.8 | 93.6 | 97.3 |

Result: every row met, but rn_low at ff keeps only 8 % margin; the larger fine load costs rn_low
at code 111, full load. Adopted instead (commit 304865c): unit 0.55 pF, fine segments 1.2 times
larger, reach 92 ppm with 11 % margin on rn_low at ff. Not reached: 140 ppm; attempt 2 already
missed pull_span at 116 ppm.
