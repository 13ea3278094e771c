# Coarse reach, attempt 1: 0.6 pF unit

The plan (R26) wants the bank to move the window 140 to 190 ppm; the design at commit 41a1763
(M1 480/1, CB 3.75 pF, fine segments 1.27 to 3.17 pF, unit 0.45 pF) moves it 80 ppm.

Changed: coarse unit 0.45 to 0.6 pF (0.6, 1.2, 2.4 pF), nothing else.

Run: design deck build/xo/span_var.py (tools/sustain_ac.py on the changed netlist, schematic,
`--samples 0` settings), ss and ff.

| corner | rn_low (ohm) | rn_high (ohm) | span_ppm | overlap (ppm) | reach (ppm) |
|---|---|---|---|---|---|
| ss | 313.6 | 847.5 | 79.0 | 76.4 | 97.0 |
| ff | 302.6 | 794.8 | 85.3 | 82.5 | 97.5 |

Result: 17 ppm more reach costs 12 ppm of the code-111 span; pull_span misses at ss (79.0 < 80).
