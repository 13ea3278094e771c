#!/usr/bin/env python3
"""osc: envelope, supply current and duty of the whole-macro transient."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import envelope  # noqa: E402

R1 = {"low": 50.0, "high": 140.0}
EARLY, LATE, COUNT = 40, 280, 20


def main(folder, vdd):
    figs, duties = {}, []
    last = (LATE / envelope.F_NOM, (LATE + COUNT) / envelope.F_NOM)
    for rng in ("low", "high"):
        t, (vm, clk, idd) = envelope.read_columns(os.path.join(folder, f"osc_{rng}.txt"), 3)
        figs[f"env_{rng}"] = envelope.envelope_ratio(t, vm / R1[rng], EARLY, LATE, COUNT)
        _, amps = envelope.cycle_amplitudes(t, vm / R1[rng])
        figs[f"im_{rng}_ua"] = float(np.mean(amps[LATE:LATE + COUNT])) * 1e6
        d = envelope.duty(t, clk, vdd / 2, *last) * 100
        figs[f"duty_{rng}_pct"] = d
        duties.append(d)
        sel = (t >= last[0]) & (t <= last[1])
        current = -np.trapezoid(idd[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * 1e6
        figs[f"idd_{rng}_ua"] = current
    figs["duty_pct"] = max(duties, key=lambda d: abs(d - 50))
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (ValueError, KeyError) as e:
        sys.exit(f"osc: {e}")
