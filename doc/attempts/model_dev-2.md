# model_dev, attempt 2: confirming run with the start-up figures simulated (R32)

Changed since attempt 1 (commit 1880510):
- tools/macro.py back at ngspice's default tolerance (under signoff it moved no DC point by more
  than 1 uV; doc/attempts/model_dev-1.md).
- The model's start-up and squarer figures come from simulations in the same run, per range:
  amp_ss, the regulated XS amplitude (the sustaining point at 27 C, VCTRL 0.7 V, then the amplitude
  at which the amplitude loop holds its VBS: osc.regulated and osc.probe_amplitude); amp_sq, the
  least XS amplitude from which the squarer toggles in all 16 cycles (benches/sq_sense.sp's circuit
  at XS's regulated DC level, 38 amplitudes about 10 % apart from 3 to 100 mV); duty, the squarer's
  duty at the regulated swing. amp_start (1 uV) stays a stated design estimate: it comes from the
  supply's switch-on and the circuit's noise, which no cheap run gives.
- The parameter file names them amp_ss_low, amp_ss_high, amp_sq_low, amp_sq_high, duty_low,
  duty_high (amp_sq, amp_ss and duty before).

Run: `signoff sim signoff/vanxo.toml model --corner tt -j 1 --out /tmp/model/run2` on commit
1880510; drawn core and varcap extracted, the rest schematic; 55.3 min beside two to three other
benches (trim 41.3 min, the generator's 30 codes 11.1 min, start-up and squarer 2.8 min).

| range | codes (ofs, lin, cub, t0) | dev (ppm) | VCTRL part (mV) | load part (ppm) | amp_ss (mV) | amp_sq (mV) | duty (%) |
|---|---|---|---|---|---|---|---|
| low | 267, 566, 80, 42 | 0.053 | 0.157 | 0.087 | 54.1 | 7.74 | 48.2 |
| high | 281, 567, 88, 42 | 0.116 | 0.163 | 0.120 | 56.9 | 7.74 | 47.2 |

dev_low_ppm = 0.0526, dev_high_ppm = 0.1159, dev_ppm = 0.1159: met, the same as attempt 1 (the
trim kept the same codes). amp_sq is the grid point at which toggling starts in both ranges
(7.04 mV misses, 7.74 mV toggles), so it is known to 10 %.
