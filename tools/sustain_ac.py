#!/usr/bin/env python3
"""sustain_ac: start-up negative resistance and pulling span of the sustaining circuit (command bench).

Run by signoff once for each corner and mismatch sample, in $SIGNOFF_DIR, with $SIGNOFF_HEADER
(models, temperature, vdd) and $SIGNOFF_NETLIST (the leaf cells); one ngspice run (tools/xoac.py):
- Rn at the nominal IREF over 21 points of VCTRL 0.2..1.2 V, TRIM_CAP at 000 and 111, both ranges;
  rn_low_ohm and rn_high_ohm are the least of each range;
- at TRIM_CAP = 100 and 11 points of VCTRL, the sustaining point where Rn = R1 (50 ohm low, 140 ohm
  high), found over a 40-point grid of IREF scales, and there CL and f (R2); span_ppm is the lesser
  span of the two ranges; cl_min/cl_max give the window.
Prints the figures (name = number) and nothing else in that form; exits non-zero on any failure.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xoac  # noqa: E402
import xtal  # noqa: E402

VC_RN = [round(0.2 + 0.05 * i, 3) for i in range(21)]
VC_SPAN = [round(0.2 + 0.1 * i, 3) for i in range(11)]
TC_RN = [0, 7]
TC_SPAN = 4


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    pts, tags = [], []
    for rng in ("low", "high"):
        for tc in TC_RN:
            for vc in VC_RN:
                pts.append(dict(rng=rng, vdd=vdd, tc=tc, vctrl=vc, k=1.0))
                tags.append(("rn", rng, vc))
        for vc in VC_SPAN:
            for p in xoac.sustaining_points(rng, vdd, TC_SPAN, vc):
                pts.append(p)
                tags.append(("span", rng, vc))
    rn, cl = xoac.run(pts, "sustain_ac")
    figs, spans = {}, []
    for rng in ("low", "high"):
        figs[f"rn_{rng}_ohm"] = xtal.worst_min(rn[i] for i, t in enumerate(tags) if t[:2] == ("rn", rng))
        fs, cls = [], []
        for vc in VC_SPAN:
            c, f, k = xoac.at_sustain(pts, tags, rn, cl, ("span", rng, vc), rng)
            cls.append(c)
            fs.append(f)
            if abs(vc - 0.7) < 1e-9:
                figs[f"cl_mid_{rng}_pf"] = c * 1e12
                figs[f"k_mid_{rng}"] = k
        figs[f"span_{rng}_ppm"] = xtal.span_ppm(fs)
        spans.append(figs[f"span_{rng}_ppm"])
        figs[f"cl_min_{rng}_pf"] = min(cls) * 1e12
        figs[f"cl_max_{rng}_pf"] = max(cls) * 1e12
    figs["span_ppm"] = xtal.worst_min(spans)
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as e:
        sys.exit(f"sustain_ac: {e}")
