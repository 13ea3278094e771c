#!/usr/bin/env python3
"""sustain_ac: start-up margin and pulling span of the sustaining circuit."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xoac  # noqa: E402
import xtal  # noqa: E402

# Rn at the nominal bias: 21 points of VCTRL, every TRIM_CAP code (R14)
VC_RN = [round(0.2 + 0.05 * i, 3) for i in range(21)]
# sustaining point: 6 points of VCTRL, every TRIM_CAP code
VC_SPAN = [round(0.2 + 0.2 * i, 3) for i in range(6)]
CODES = range(8)
RANGES = ("low", "high")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"sustain_ac: Rn at nominal bias, {len(VC_RN)} VCTRL x {len(CODES)} codes x 2 ranges", flush=True)
    pts = [dict(rng=r, vdd=vdd, tc=c, vctrl=v, k=1.0) for r in RANGES for c in CODES for v in VC_RN]
    rn, _ = xoac.run(pts, "sustain_rn")
    figs = {}
    for r in RANGES:
        figs[f"rn_{r}_ohm"] = xtal.worst_min(x for p, x in zip(pts, rn) if p["rng"] == r)
        worst = min((x, p["tc"], p["vctrl"]) for p, x in zip(pts, rn) if p["rng"] == r)
        figs[f"rn_{r}_worst_code"] = worst[1]
        figs[f"rn_{r}_worst_vctrl_v"] = worst[2]

    print(f"sustain_ac: sustaining points, {len(VC_SPAN)} VCTRL x {len(CODES)} codes x 2 ranges", flush=True)
    bases = [dict(rng=r, vdd=vdd, tc=c, vctrl=v) for r in RANGES for c in CODES for v in VC_SPAN]
    res = xoac.sustaining(bases, "sustain_span")
    spans = []
    for r in RANGES:
        for c in CODES:
            sel = [(b["vctrl"], x) for b, x in zip(bases, res) if b["rng"] == r and b["tc"] == c]
            freqs = [x[1] for _, x in sel]
            span = xtal.span_ppm(freqs)
            spans.append(span)
            figs[f"span_{r}_code{c}_ppm"] = span
            # window: frequency at the VCTRL ends, in ppm of 12.8 MHz (fs = 12.8 MHz here)
            figs[f"f_{r}_code{c}_lo_ppm"] = float(xtal.ppm(min(freqs)))
            figs[f"f_{r}_code{c}_hi_ppm"] = float(xtal.ppm(max(freqs)))
            mid = dict(sel)[0.6]
            figs[f"cl_{r}_code{c}_pf"] = mid[0] * 1e12
            figs[f"k_{r}_code{c}"] = mid[2]
        figs[f"span_{r}_ppm"] = xtal.worst_min(figs[f"span_{r}_code{c}_ppm"] for c in CODES)
        # overlap of neighbouring windows; a higher code adds capacitance and sits lower (R15)
        figs[f"overlap_{r}_min_ppm"] = min(figs[f"f_{r}_code{c + 1}_hi_ppm"] - figs[f"f_{r}_code{c}_lo_ppm"]
                                           for c in CODES[:-1])
    figs["span_ppm"] = xtal.worst_min(spans)
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as e:
        sys.exit(f"sustain_ac: {e}")
