# Coarse reach, attempt 2: 0.8 pF unit

Changed from commit 41a1763: coarse unit 0.45 to 0.8 pF (0.8, 1.6, 3.2 pF), nothing else.

Run: design deck build/xo/span_var.py (tools/sustain_ac.py on the changed netlist, schematic),
ss and ff.

| corner | rn_low (ohm) | rn_high (ohm) | span_ppm | overlap (ppm) | reach (ppm) |
|---|---|---|---|---|---|
| ss | 300.0 | 847.4 | 66.2 | 63.1 | 115.2 |
| ff | 292.6 | 794.8 | 72.0 | 68.6 | 116.9 |

Result: pull_span misses at both corners and the overlap falls below 66 ppm at ss. The bank
compresses the fine span as fast as it moves the window.
