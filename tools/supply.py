#!/usr/bin/env python3
"""supply: frequency shift over the supply range with the coefficients fixed."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro  # noqa: E402
import xoac  # noqa: E402
import xtal  # noqa: E402

VDDS = (1.62, 1.71, 1.80, 1.89, 1.98)
# nine offset codes, VCTRL about 0.1 V apart, so one lies near the varactor's steepest point (R5)
OFS_CODES = (0, 64, 128, 192, 256, 320, 384, 448, 511)
CAP_CODES = (0, 7)
MID = dict(lin=0, cub=64, t0=64)
RANGES = ("low", "high")


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    keys = [(r, c, o, v) for r in RANGES for c in CAP_CODES for o in OFS_CODES for v in VDDS]
    print(f"supply: whole macro at DC, {len(keys)} settings at {temp:g} C", flush=True)
    settings = [dict(vdd=v, rng=r, cap=c, ofs=o, **MID) for r, c, o, v in keys]
    vc, _ = macro.vctrl(settings, "supply_dc", temps=[temp])
    vctrl = {k: float(vc[i, 0]) for i, k in enumerate(keys)}
    print(f"supply: sustaining circuit at {len(keys)} points", flush=True)
    bases = [dict(rng=r, vdd=v, tc=c, vctrl=vctrl[(r, c, o, v)]) for r, c, o, v in keys]
    f = {k: x[1] for k, x in zip(keys, xoac.sustaining(bases, "supply_ac"))}
    shifts = {(r, c, o): xtal.supply_shift_ppm({v: f[(r, c, o, v)] for v in VDDS})
              for r in RANGES for c in CAP_CODES for o in OFS_CODES}
    worst = max(shifts, key=shifts.get)
    figs = {"shift_ppm": shifts[worst], "shift_worst_cap": worst[1], "shift_worst_ofs": worst[2]}
    for r in RANGES:
        figs[f"shift_{r}_ppm"] = max(s for k, s in shifts.items() if k[0] == r)
    figs["vctrl_shift_mv"] = 1e3 * max(abs(vctrl[(r, c, o, v)] - vctrl[(r, c, o, 1.80)]) for r, c, o, v in keys)
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as e:
        sys.exit(f"supply: {e}")
