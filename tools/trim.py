#!/usr/bin/env python3
"""trim: frequency error after trim over temperature and supply."""
import argparse
import copy
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro  # noqa: E402
import xoac  # noqa: E402
import xtal  # noqa: E402

TEMPS = np.array(macro.TEMPS)
VDDS = (1.62, 1.80, 1.98)
RANGES = ("low", "high")
# verified passes: with mismatch the first pass read up to 37 ppm against 2 predicted, and three
# passes left 7 ppm
PASSES = 5
VC_WINDOW = [round(0.2 + 0.2 * i, 3) for i in range(6)]
# 50 mV: at -40 C a fine segment turns on near 0.7 V, and a 0.1 V grid read its S-curve 2 ppm off
VC_TABLE = [round(0.2 + 0.05 * i, 3) for i in range(21)]
# characterisation: base, offset step, line of both signs, cube, line and base at another T0
# T0_ALT lies 46 mV of VT0 from code 64: from code 0 (91 mV) the cube's fixed units left their
# square law and the fits read 6.8 mV off
T0_ALT = 32
CHARACTERISE = {
    "base": dict(ofs=256, lin=0, cub=0, t0=64),
    "ofs": dict(ofs=384, lin=0, cub=0, t0=64),
    "lin_pos": dict(ofs=256, lin=256, cub=0, t0=64),
    "lin_neg": dict(ofs=256, lin=512 + 256, cub=0, t0=64),
    "cub": dict(ofs=256, lin=0, cub=64, t0=64),
    "lin_t0": dict(ofs=256, lin=256, cub=0, t0=T0_ALT),
    "base_t0": dict(ofs=256, lin=0, cub=0, t0=T0_ALT),
}


def say(text):
    print(f"trim: {text}", flush=True)


class Chain:
    """Block data at 1.80 V: VCTRL's parts over temperature and CL(VCTRL, T) of the sustaining circuit."""

    def __init__(self, parts, cl_tables, cap):
        self.parts, self.cl, self.cap = parts, cl_tables, cap
        p = parts
        self.lin_pos = p["lin_pos"] - p["base"]
        self.lin_neg = p["lin_neg"] - p["base"]
        self.lin_per_t0 = ((p["lin_t0"] - p["base_t0"]) - self.lin_pos) / (T0_ALT - 64)
        cube = p["cub"] - p["base"]
        # each half of the cube has its own gain: I+ and I- have their own log device, summer and
        # exponential array, and with mismatch one half's cube was 0.3 to 2.9 times the other's
        # (doc/design-notes.md); the cube's gain per 64 codes on the line's positive half, and the
        # negative half's gain as a ratio of it
        self.kappa, negative, self.halves = fit_halves(self.lin_pos, cube)
        self.ratio = negative / self.kappa if self.kappa != 0 else 1.0
        self.cube_fit_mv = float(np.max(np.abs(cube - self.kappa * self.cubed(self.lin_pos)))) * 1e3
        # the cube left at code 0 (the exponential array's fixed units), read from the move of the
        # base between two T0 codes; the rest level is the base without it
        self.kappa_zero = fit(self.cubed(self.line(T0_ALT)) - self.cubed(self.lin_pos), p["base_t0"] - p["base"])
        self.rest = p["base"] - self.kappa_zero * self.cubed(self.lin_pos)
        self.offset = 0.0
        # measured minus predicted ppm at each supply, read from the last verified pass
        self.ppm_offsets = [0.0]

    def cubed(self, line):
        """The line cubed, the negative half scaled by the halves' gain ratio."""
        return np.where(line > 0, line**3, self.ratio * line**3)

    def correct(self, rng, codes, xt, measured):
        """Read a verified pass into the model: VCTRL at 1.80 V, then ppm at each supply.

        After this the model gives the measured curves at these codes; its neighbours move by the
        model's own differences.
        """
        self.offset = measured["vctrl_1.8"] - self.vctrl(codes) + self.offset
        v = np.clip(self.vctrl(codes), 0.2, 1.2)
        predicted = xtal.ppm(xtal.pulled(xtal.fs(TEMPS, xt), cl_at(self.cl[rng], v)))
        self.ppm_offsets = [measured["curves"][vdd] - predicted for vdd in VDDS]

    def line(self, t0):
        return self.lin_pos + (t0 - 64) * self.lin_per_t0

    def vctrl(self, codes):
        ofs, lin, cub, t0 = codes
        line = self.line(t0)
        mag, negative = lin & 511, lin >> 9
        signed = self.lin_neg - (line - self.lin_pos) if negative else line
        v = self.rest + self.offset + (ofs - 256) / 128 * (self.parts["ofs"] - self.parts["base"])
        return v + mag / 256 * signed + (self.kappa_zero + cub / 64 * self.kappa) * self.cubed(line)


def fit(basis, data):
    """Least-squares gain of data on one basis vector; zero for a null basis."""
    norm = float(np.dot(basis, basis))
    return float(np.dot(basis, data)) / norm if norm > 0 else 0.0


def fit_halves(line, cube):
    """Gains of the cube on the line's positive and negative halves: (positive, negative, halves read).

    A half with fewer than two temperatures is not read: both halves then take one gain on the
    whole line cubed, and the verified passes measure what that model misses.
    """
    positive = line > 0
    if min(np.count_nonzero(positive), np.count_nonzero(~positive)) < 2:
        gain = fit(line**3, cube)
        return gain, gain, 1
    return fit(np.where(positive, line**3, 0.0), cube), fit(np.where(positive, 0.0, line**3), cube), 2


def cl_at(table, v):
    """CL at VCTRL v for each temperature, quadratic through the three nearest table points."""
    grid = np.array(VC_TABLE)
    out = np.empty(len(TEMPS))
    for j, vj in enumerate(v):
        i = int(np.clip(np.searchsorted(grid, vj) - 1, 0, len(grid) - 3))
        coef = np.polyfit(grid[i:i + 3], table[i:i + 3, j], 2)
        out[j] = np.polyval(coef, vj)
    return out


def error_ppm(chain, rng, codes, xt):
    """Predicted error: the worst over temperature and over the supplies' measured offsets."""
    v = chain.vctrl(codes)
    outside = np.maximum(0, np.maximum(0.2 - v, v - 1.2))
    e = xtal.ppm(xtal.pulled(xtal.fs(TEMPS, xt), cl_at(chain.cl[rng], np.clip(v, 0.2, 1.2))))
    worst = max(float(np.max(np.abs(e + d))) for d in chain.ppm_offsets)
    return worst + 1e4 * float(np.max(outside))


def search(chain, rng, xt, target_v, around=None, exclude=()):
    """Codes (ofs, lin, cub, t0) of least predicted error; a least-squares start, then a local search.

    Codes in exclude (those already verified) are never returned, so that each pass measures new ones.
    """
    starts = []
    t0s = range(128) if around is None else range(max(0, around[3] - 4), min(127, around[3] + 4) + 1)
    dofs = chain.parts["ofs"] - chain.parts["base"]
    for t0 in t0s:
        line = chain.line(t0)
        for negative in (0, 1):
            signed = chain.lin_neg - (line - chain.lin_pos) if negative else line
            a = np.stack([dofs, signed, chain.kappa * chain.cubed(line)], axis=1)
            rhs = target_v - chain.rest - chain.offset - chain.kappa_zero * chain.cubed(line)
            x, *_ = np.linalg.lstsq(a, rhs, rcond=None)
            ofs = int(np.clip(round(256 + 128 * x[0]), 0, 511))
            mag = int(np.clip(round(256 * x[1]), 0, 511))
            cub = int(np.clip(round(64 * x[2]), 0, 127))
            codes = (ofs, mag + 512 * negative, cub, t0)
            starts.append((error_ppm(chain, rng, codes, xt), codes))
    if around is not None:
        starts.append((error_ppm(chain, rng, around, xt), around))
    starts.sort()
    best = min((start for start in starts if start[1] not in exclude), default=(float("inf"), None))
    for _, (ofs, lin, cub, t0) in starts[:6]:
        for do, dl, dc, dt in itertools.product((-2, -1, 0, 1, 2), (-2, -1, 0, 1, 2), (-1, 0, 1), (-1, 0, 1)):
            mag = (lin & 511) + dl
            if not (0 <= ofs + do <= 511 and 0 <= mag <= 511 and 0 <= cub + dc <= 127 and 0 <= t0 + dt <= 127):
                continue
            codes = (ofs + do, mag + (lin & 512), cub + dc, t0 + dt)
            if codes in exclude:
                continue
            e = error_ppm(chain, rng, codes, xt)
            if e < best[0]:
                best = (e, codes)
    if best[1] is None:
        raise ValueError("the trim search found no codes that were not verified already")
    return best


def target_vctrl(table, cl_needed):
    """VCTRL at which the table's CL equals the needed load, at each temperature."""
    grid = np.array(VC_TABLE)
    return np.array([np.interp(cl_needed[j], table[:, j], grid) for j in range(len(TEMPS))])


def half_step_ppm(xt, windows):
    """Half the mean coarse step at 27 C: the mean over VCTRL of each window, in ppm."""
    if len(windows) < 2:
        raise ValueError("a coarse step needs two windows")
    if not all(np.all(np.isfinite(w)) and np.all(np.asarray(w) > 0) for w in windows):
        raise ValueError("a coarse window holds a load that is not a positive number")
    f27 = xtal.fs(27.0, xt)
    centres = [float(np.mean(xtal.ppm(xtal.pulled(f27, np.array(cls))))) for cls in windows]
    return 0.5 * float(np.mean(-np.diff(centres)))


def moved_table(table, windows, base, code):
    """A CL table of another coarse code: the base code's, moved by their windows' difference at 27 C."""
    shift = np.interp(VC_TABLE, VC_WINDOW, np.asarray(windows[code]) - np.asarray(windows[base]))
    return table + shift[:, None]


def rank_coarse(chain, windows, base, cl_needed, xt):
    """(predicted error, code) for each coarse code whose 27 C window holds the needed load.

    The error is the worst of the two ranges after a search on the base code's tables moved to that code.
    """
    ranking = []
    for code, cls in enumerate(windows):
        if not cls[0] < cl_needed.min() < cl_needed.max() < cls[-1]:
            continue
        tables = {rng: moved_table(chain.cl[rng], windows, base, code) for rng in RANGES}
        moved = Chain(chain.parts, tables, code)
        ranking.append((max(search(moved, rng, xt, target_vctrl(tables[rng], cl_needed))[0] for rng in RANGES),
                        code))
    if not ranking:
        raise ValueError("no coarse window holds the needed load over -40..85 C")
    return ranking


def keep(tried):
    """The verified pass of least error at its worst supply: (error, pass, codes, errors)."""
    if not tried:
        raise ValueError("no verified pass to keep")
    return min(tried, key=lambda t: (t[0], t[1]))


def cl_tables(cap):
    """CL over VCTRL and temperature at 1.80 V for one coarse code, both ranges."""
    say(f"sustaining circuit at TRIM_CAP {cap}: CL over VCTRL and temperature, both ranges")
    bases = [dict(rng=r, vdd=1.8, tc=cap, vctrl=v, temp=float(t)) for r in RANGES for v in VC_TABLE for t in TEMPS]
    res = xoac.sustaining(bases, f"trim_table_{cap}")
    return {r: np.array([x[0] for b, x in zip(bases, res) if b["rng"] == r]).reshape(len(VC_TABLE), len(TEMPS))
            for r in RANGES}


def trim_range(chain, rng, xt, cl_needed, passes=PASSES):
    """One range's codes: the search, then verified passes; (codes, errors) of the best pass."""
    target = target_vctrl(chain.cl[rng], cl_needed)
    chain.offset, chain.ppm_offsets = 0.0, [0.0]
    predicted, codes = search(chain, rng, xt, target)
    say(f"{rng} range: codes ofs {codes[0]} lin {codes[1]} cub {codes[2]} t0 {codes[3]}, predicted {predicted:.3f} ppm")
    # each pass reads the best verified codes into the model and measures new codes beside them
    tried = []
    for attempt in range(1, passes + 1):
        errs = verify(chain, rng, codes, xt, f"trim_verify_{rng}_{attempt}")
        tried.append((max(errs[v] for v in VDDS), attempt, codes, errs))
        if attempt == passes:
            break
        _, _, best, best_errs = keep(tried)
        chain.correct(rng, best, xt, best_errs)
        predicted, codes = search(chain, rng, xt, target, around=best, exclude={t[2] for t in tried})
        say(f"{rng} range, corrected at pass {keep(tried)[1]}: codes ofs {codes[0]} lin {codes[1]} "
            f"cub {codes[2]} t0 {codes[3]}, predicted {predicted:.3f} ppm")
    _, attempt, codes, errs = keep(tried)
    say(f"{rng} range: the codes of pass {attempt} are kept")
    return codes, errs


def run(arcmin=None, between=False, passes=PASSES):
    """Search and verify the codes of both ranges; returns the figures and the data behind them.

    arcmin replaces the bench crystal's cut-angle offset; between moves its 25 C frequency by half a
    coarse step, so that its load falls between two coarse codes (R15).
    """
    xt = xtal.crystal()
    if arcmin is not None:
        xt["a1"] = -5.08e-6 * arcmin / 60
        say(f"crystal of {arcmin:g} arcmin")

    # coarse windows: CL at each code over VCTRL, 27 C, low range
    say("coarse windows at 27 C, 1.80 V, 8 codes")
    bases = [dict(rng="low", vdd=1.8, tc=c, vctrl=v, temp=27.0) for c in range(8) for v in VC_WINDOW]
    res = xoac.sustaining(bases, "trim_window")
    windows = [[r[0] for b, r in zip(bases, res) if b["tc"] == c] for c in range(8)]
    offset_ppm = half_step_ppm(xt, windows) if between else 0.0
    if between:
        xt["fs0"] *= 1 + offset_ppm * 1e-6
        say(f"crystal moved {offset_ppm:+.2f} ppm at 25 C, half a coarse step")
    cl_needed = xtal.load_for(xtal.F_NOM, xtal.fs(TEMPS, xt))
    say(f"needed load over -40..85 C: {cl_needed.min() * 1e12:.3f} to {cl_needed.max() * 1e12:.3f} pF")

    # first coarse code: the window whose VCTRL for the mean needed load lies nearest mid-span
    mid_cl = 0.5 * (cl_needed.min() + cl_needed.max())
    pick = []
    for c, cls in enumerate(windows):
        pick.append((abs(np.interp(mid_cl, cls, VC_WINDOW) - 0.7) if cls[0] < mid_cl < cls[-1] else 9, c))
    first = min(pick)[1]
    say(f"TRIM_CAP {first} first")
    tables = cl_tables(first)

    # the generator does not see TRIM_CAP at DC: its parts serve every coarse code
    say("whole macro at DC, 1.80 V: the generator's parts over temperature")
    settings = [dict(vdd=1.8, rng="low", cap=first, **c) for c in CHARACTERISE.values()]
    vc, vts = macro.vctrl(settings, "trim_parts")
    parts = dict(zip(CHARACTERISE, vc))
    chain = Chain(parts, tables, first)
    if chain.halves == 1:
        say("the line keeps one sign over -40..85 C: one cube gain for both halves")

    # coarse code of least predicted error: a 54 ppm drift trims best where the varactor is steepest,
    # not where the mean load sits mid-span
    ranking = rank_coarse(chain, windows, first, cl_needed, xt)
    for e, c in sorted(ranking, key=lambda r: r[1]):
        say(f"TRIM_CAP {c}: predicted {e:.3f} ppm (table moved by the 27 C windows)")
    cap = min(ranking)[1]
    say(f"TRIM_CAP {cap}")
    if cap != first:
        chain = Chain(parts, cl_tables(cap), cap)

    out = dict(chain=chain, cap=cap, vts=vts[0], xt=xt, codes={}, curves={}, vctrl={})
    figs = {"trim_cap": cap, "cube_fit_mv": chain.cube_fit_mv, "cube_ratio": chain.ratio, "cube_halves": chain.halves,
            "xtal_offset_ppm": offset_ppm,
            "vts_slope_mv_per_k": float(np.polyfit(TEMPS, vts[0], 1)[0]) * 1e3}
    # the ranges side by side, each with its own copy of the chain's corrections
    with ThreadPoolExecutor(len(RANGES)) as pool:
        ranges = pool.map(lambda r: trim_range(copy.copy(chain), r, xt, cl_needed, passes), RANGES)
        kept = dict(zip(RANGES, ranges))
    worst = 0.0
    for rng in RANGES:
        codes, errs = kept[rng]
        for vdd in VDDS:
            # plain names (err_low_vdd162_ppm): signoff reads no point inside a figure's name
            figs[f"err_{rng}_vdd{round(vdd * 100)}_ppm"] = errs[vdd]
        figs[f"err_{rng}_ppm"] = max(errs[v] for v in VDDS)
        figs[f"ofs_{rng}"], figs[f"lin_{rng}"], figs[f"cub_{rng}"], figs[f"t0_{rng}"] = codes
        worst = max(worst, figs[f"err_{rng}_ppm"])
        out["codes"][rng], out["curves"][rng], out["vctrl"][rng] = codes, errs["curve"], errs["vctrl_1.8"]
        for t, e in zip(TEMPS, errs["curve"]):
            say(f"{rng} range at 1.80 V, {t:6.2f} C: {e:+.4f} ppm")
    figs["err_ppm"] = worst
    out["figs"] = figs
    return out


def main():
    parser = argparse.ArgumentParser(description="trim: frequency error after trim")
    parser.add_argument("--arcmin", type=float, help="the crystal's cut-angle offset (bench crystal: 4)")
    parser.add_argument("--between", action="store_true", help="move the crystal half a coarse step at 25 C")
    args = parser.parse_args()
    for name, v in run(args.arcmin, args.between)["figs"].items():
        print(f"{name} = {v:.6g}")


def verify(chain, rng, codes, xt, name):
    """The whole chain with these codes: macro DC at three supplies, then the sustaining circuit."""
    ofs, lin, cub, t0 = codes
    settings = [dict(vdd=v, rng=rng, cap=chain.cap, ofs=ofs, lin=lin, cub=cub, t0=t0) for v in VDDS]
    say(f"{rng} range: whole macro at DC with the codes, {len(VDDS)} supplies x {len(TEMPS)} temperatures")
    # one run a supply: five passes a range, one after another, set the trim's length
    vc, _ = macro.vctrl(settings, f"{name}_dc", least=1)
    bases = [dict(rng=rng, vdd=v, tc=chain.cap, vctrl=float(vc[i, j]), temp=float(t))
             for i, v in enumerate(VDDS) for j, t in enumerate(TEMPS)]
    res = xoac.sustaining(bases, f"{name}_ac")
    cl = np.array([r[0] for r in res]).reshape(len(VDDS), len(TEMPS))
    err = xtal.ppm(xtal.pulled(xtal.fs(TEMPS, xt), cl))
    out = {v: float(np.max(np.abs(err[i]))) for i, v in enumerate(VDDS)}
    out["curves"] = {v: err[i] for i, v in enumerate(VDDS)}
    out["curve"] = err[VDDS.index(1.80)]
    out["vctrl_1.8"] = vc[VDDS.index(1.80)]
    say(f"{rng} range: error {', '.join(f'{out[v]:.3f} ppm at {v} V' for v in VDDS)}")
    return out


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as e:
        sys.exit(f"trim: {e}")
