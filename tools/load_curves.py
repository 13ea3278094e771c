#!/usr/bin/env python3
"""load_curves: Rn and CL of the sustaining circuit against VCTRL, for the datasheet's plot."""
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xoac  # noqa: E402
import xtal  # noqa: E402

VCTRL = [round(0.2 + 0.05 * i, 3) for i in range(21)]
CODES = (0, 4, 7)
RANGES = ("low", "high")
TEMP = 27.0
COLUMNS = ("range", "trim_cap", "vctrl_v", "rn_ohm", "cl_pf", "f_ppm", "k")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    bases = [dict(rng=r, vdd=vdd, tc=c, vctrl=v, temp=TEMP) for r in RANGES for c in CODES for v in VCTRL]
    print(f"load_curves: Rn at the nominal bias, {len(bases)} points at {TEMP:g} C", flush=True)
    rn, _ = xoac.run([dict(b, k=1.0) for b in bases], "load_rn")
    print(f"load_curves: CL at the sustaining point, {len(bases)} points", flush=True)
    res = xoac.sustaining(bases, "load_cl")
    path = os.path.join(os.environ["SIGNOFF_DIR"], "load_curves.csv")
    with open(path, "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(COLUMNS)
        for b, r, (c, f, k) in zip(bases, rn, res):
            out.writerow([b["rng"], b["tc"], b["vctrl"], f"{r:.4f}", f"{c * 1e12:.6f}", f"{float(xtal.ppm(f)):.4f}",
                          f"{k:.6g}"])
    print(f"load_curves: wrote {path}", flush=True)
    for rng in RANGES:
        print(f"rn_{rng}_ohm = {min(r for b, r in zip(bases, rn) if b['rng'] == rng):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as e:
        sys.exit(f"load_curves: {e}")
