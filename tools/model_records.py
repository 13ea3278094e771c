#!/usr/bin/env python3
"""model_records: start-up and the code space of the real-number model."""
import argparse
import concurrent.futures
import datetime
import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/vanxo.toml"
CORNERS = ("tt", "ss", "ff")
RANGES = ("low", "high")
BENCH_OUT = "build/records/model"
WORK = "build/records/model_records"
DOC = "doc/model-records.md"
SOURCES = ("model/vanxo_model.sv", "rtl/clkready.sv", "benches/model_records.sv")
# settling: within 1 % of the regulated amplitude, and 4.6 time constants past the squarer's threshold
BAND = 0.01
SETTLE_TAUS = 4.6
# a run lasts this many time constants, and the last fifth of it must lie inside the band
RUN_TAUS = 30
SAMPLE_NS = 1000
# the fine codes' step limit over -40..85 C (R9) and the control span
LSB_LIMIT = 0.2
SPAN = (0.2, 1.2)
CODES = ("cap", "ofs", "lin", "cub", "t0")
FINE = ("ofs", "lin", "cub", "t0")
TEMPS = 14
NAMES = {"cap": "TRIM_CAP", "ofs": "TRIM_OFS", "lin": "TRIM_LIN", "cub": "TRIM_CUB", "t0": "TRIM_T0"}


def say(text):
    print(f"model_records: {text}", flush=True)


# ---- the model bench's log
def read_bench_log(text):
    """The trim's and the model's results from tools/model_bench.py's output.

    Returns cap, codes {range: (ofs, lin signed, cub, t0)}, transistors and model {range: (T, ppm)
    arrays}, dev {figure: ppm}. Raises ValueError when a part is missing or garbled.
    """
    caps = re.findall(r"^trim: TRIM_CAP (\S+)$", text, re.M)
    if not caps:
        raise ValueError("no 'trim: TRIM_CAP N' line: the trim search did not finish")
    cap = to_int(caps[-1], "TRIM_CAP")
    out = dict(cap=cap, codes={}, transistors={}, model={}, dev={})
    number = r"([-+0-9.eE]+)"
    for rng in RANGES:
        passes = re.findall(rf"^trim: {rng} range(?:, corrected at pass \d+)?: codes ofs (\S+) lin (\S+) "
                            rf"cub (\S+) t0 (\S+), predicted", text, re.M)
        kept = re.findall(rf"^trim: {rng} range: the codes of pass (\S+) are kept$", text, re.M)
        if not passes or len(kept) != 1:
            raise ValueError(f"no kept codes of the {rng} range in the log")
        k = to_int(kept[0], "pass")
        if not 1 <= k <= len(passes):
            raise ValueError(f"the {rng} range keeps pass {k} of {len(passes)}")
        ofs, lin, cub, t0 = (to_int(v, "code") for v in passes[k - 1])
        if not (0 <= ofs <= 511 and 0 <= lin <= 1023 and 0 <= cub <= 127 and 0 <= t0 <= 127):
            raise ValueError(f"the {rng} range's codes lie outside their pins: {passes[k - 1]}")
        out["codes"][rng] = (ofs, -(lin & 511) if lin >> 9 else lin, cub, t0)
        errors = re.findall(rf"^trim: {rng} range: error (\S+) ppm at 1.62 V, (\S+) ppm at 1.8 V, (\S+) ppm at "
                            rf"1.98 V$", text, re.M)
        if len(errors) < k:
            raise ValueError(f"the {rng} range's log has no error of pass {k}")
        out.setdefault("error", {})[rng] = max(to_float(e, "error") for e in errors[k - 1])
        curve = re.findall(rf"^trim: {rng} range at 1.80 V, +(\S+) C: (\S+) ppm$", text, re.M)
        out["transistors"][rng] = to_array(curve, f"the {rng} range's curve after trim")
        model = re.findall(rf"^model: {rng} range, +(\S+) C: model (\S+) ppm, transistors (\S+) ppm$", text, re.M)
        out["model"][rng] = to_array([m[:2] for m in model], f"the {rng} range's model curve")
        if len(model) != len(curve):
            raise ValueError(f"the {rng} range has {len(curve)} trim points and {len(model)} model points")
    for name, value in re.findall(rf"^(dev\w*_ppm) = {number}$", text, re.M):
        out["dev"][name] = to_float(value, name)
    if "dev_ppm" not in out["dev"]:
        raise ValueError("no 'dev_ppm = ' figure: the model bench did not finish")
    return out


def to_int(text, what):
    try:
        return int(text)
    except ValueError:
        raise ValueError(f"{what} {text!r} is not a whole number") from None


def to_float(text, what):
    try:
        v = float(text)
    except ValueError:
        raise ValueError(f"{what} {text!r} is not a number") from None
    if not np.isfinite(v):
        raise ValueError(f"{what} is not finite")
    return v


def to_array(rows, what):
    if len(rows) < 2:
        raise ValueError(f"{what} has {len(rows)} points")
    return np.array([[to_float(a, what), to_float(b, what)] for a, b in rows])


def cap_codes(params_text, rng):
    """The TRIM_CAP codes whose load table the parameter file holds for one range."""
    return sorted({int(c) for c in re.findall(rf"^cl_{rng}_c(\d)\[", params_text, re.M)})


# ---- start-up
def read_start(text):
    """The start-up bench's samples (t ns, envelope, CKRAW edges, READY, f) and its figures."""
    rows = re.findall(r"^env (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    if len(rows) < 10:
        raise ValueError(f"the start-up run printed {len(rows)} samples")
    samples = np.array([[to_float(v, "sample") for v in row] for row in rows])
    figs = {}
    for name in ("tau_s", "t_start_s", "ready_ns"):
        m = re.search(rf"^{name} (\S+)$", text, re.M)
        if not m:
            raise ValueError(f"the start-up run printed no {name}")
        figs[name] = to_float(m.group(1), name)
    return samples, figs


def start_up(t_ns, env, edges, tau_s, f_hz):
    """Start-up figures from the envelope sampled from power-up.

    The squarer's threshold is the envelope at the first sample with a CKRAW edge; the regulated
    amplitude the mean of the run's last fifth; settled where the envelope stays within BAND of it,
    or SETTLE_TAUS time constants past the threshold, whichever is later.
    """
    t_ns, env, edges = (np.asarray(v, dtype=float) for v in (t_ns, env, edges))
    if len(t_ns) < 10 or np.any(np.diff(t_ns) <= 0):
        raise ValueError("the start-up samples are too few or out of order")
    if tau_s <= 0 or f_hz <= 0:
        raise ValueError("a start-up needs a positive time constant and frequency")
    running = np.nonzero(edges > 0)[0]
    if len(running) == 0:
        raise ValueError("CKRAW never toggled: the envelope did not reach the squarer's threshold")
    i_sq = running[0]
    tail = t_ns >= 0.8 * t_ns[-1]
    regulated = float(np.mean(env[tail]))
    outside = np.nonzero(np.abs(env / regulated - 1) > BAND)[0]
    if len(outside) and t_ns[outside[-1]] >= 0.8 * t_ns[-1]:
        raise ValueError("the envelope is not settled in the last fifth of the run")
    i_band = outside[-1] + 1 if len(outside) else 0
    t_sq = t_ns[i_sq] * 1e-9
    t_band = t_ns[i_band] * 1e-9
    t_taus = t_sq + SETTLE_TAUS * tau_s
    t_settle = max(t_band, t_taus)
    ckraw = (np.interp(t_settle * 1e9, t_ns, edges) if t_settle * 1e9 <= t_ns[-1]
             else edges[-1] + (t_settle * 1e9 - t_ns[-1]) * 1e-9 * f_hz)
    return dict(tau_s=tau_s, t_sq_s=t_sq, amp_sq=float(env[i_sq]), regulated=regulated, t_band_s=t_band,
                t_settle_s=t_settle, cycles_sq=t_sq * f_hz, cycles_settle=t_settle * f_hz,
                ckraw_settle=float(ckraw), rdy_sel=least_rdy_sel(ckraw))


def least_rdy_sel(cycles):
    """The least RDY_SEL whose count 2^(RDY_SEL+4) covers this many CKRAW cycles."""
    if not np.isfinite(cycles) or cycles < 0:
        raise ValueError(f"{cycles} is not a count of cycles")
    for n in range(16):
        if 2 ** (n + 4) >= cycles:
            return n
    raise ValueError(f"{cycles:.0f} cycles exceed the longest count, 2^19")


# ---- the code space
def read_sweep(text):
    """The sweep bench's lines: {code: (values, temps, vctrl, ppm)}, each an array by temperature and value."""
    rows = re.findall(r"^sweep (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    if not rows:
        raise ValueError("the sweep printed no points")
    out = {}
    for code in {r[0] for r in rows}:
        pts = np.array([[to_float(v, code) for v in r[1:]] for r in rows if r[0] == code])
        temps = sorted(set(pts[:, 1]), key=list(pts[:, 1]).index)
        values = sorted(set(pts[:, 0]))
        if len(pts) != len(temps) * len(values):
            raise ValueError(f"the {code} sweep is not a whole grid of codes and temperatures")
        grid = pts.reshape(len(temps), len(values), 4)
        if np.any(grid[:, :, 0] != np.array(values)) or np.any(grid[:, :, 1].T != np.array(temps)):
            raise ValueError(f"the {code} sweep's points are out of order")
        out[code] = (np.array(values), np.array(temps), grid[:, :, 2], grid[:, :, 3])
    return out


def code_steps(values, vctrl, ppm, span=SPAN):
    """One code's sweep at one temperature: the span of f, its steps and any step against the trend.

    Only neighbouring codes whose VCTRL both lie inside the control span count.
    """
    values, vctrl, ppm = (np.asarray(v, dtype=float) for v in (values, vctrl, ppm))
    if not (len(values) == len(vctrl) == len(ppm)) or len(values) < 2:
        raise ValueError("a code sweep needs two points or more, each with VCTRL and f")
    inside = (vctrl > span[0] + 1e-6) & (vctrl < span[1] - 1e-6)
    pair = inside[1:] & inside[:-1] & (np.diff(values) == 1)
    if not np.any(pair):
        return None
    steps = np.diff(ppm)[pair]
    trend = np.sign(ppm[inside][-1] - ppm[inside][0]) or 1.0
    wrong = np.sign(steps) == -trend
    against = values[1:][pair][wrong]
    return dict(span=float(np.ptp(ppm[inside])), mean=float(np.mean(np.abs(steps))),
                largest=float(np.max(np.abs(steps))), against=[int(v) for v in against],
                against_largest=float(np.max(np.abs(steps[wrong]))) if np.any(wrong) else 0.0,
                first=int(values[inside][0]), last=int(values[inside][-1]))


def step_at(values, ppm, code):
    """The step of f from a code to the next (to the one before at the last code), by temperature."""
    values = list(np.asarray(values, dtype=int))
    if code not in values:
        raise ValueError(f"code {code} is not in the sweep")
    i = values.index(code)
    j = i + 1 if i + 1 < len(values) else i - 1
    if j < 0:
        raise ValueError("a step needs two codes")
    return np.abs(np.asarray(ppm)[:, j] - np.asarray(ppm)[:, i])


def code_table(sweep, code, trimmed):
    """A code's figures at 27 C and the worst over the temperatures before it (-40..85 C), and its step
    at the trimmed code."""
    values, temps, vctrl, ppm = sweep[code]
    rows = [code_steps(values, vctrl[k], ppm[k]) for k in range(len(temps))]
    at27 = [r for k, r in enumerate(rows) if temps[k] == 27.0 and r is not None]
    over = [(temps[k], r) for k, r in enumerate(rows) if temps[k] != 27.0 and r is not None]
    if not at27 or not over:
        raise ValueError(f"the {code} sweep has no point inside the control span at 27 C or over temperature")
    worst = dict(span=max(r["span"] for _, r in over), mean=float(np.mean([r["mean"] for _, r in over])),
                 largest=max(r["largest"] for _, r in over),
                 at=float(max(over, key=lambda tr: tr[1]["largest"])[0]),
                 against=[(float(t), v) for t, r in over for v in r["against"]],
                 against_largest=max(r["against_largest"] for _, r in over),
                 trimmed=float(np.max(step_at(values, ppm[temps != 27.0], trimmed))))
    return at27[0], worst


# ---- runs
def run_model_bench(out):
    """The model bench at tt, ss and ff through signoff, three at a time."""
    cmd = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "--samples", "0", "-j", "3",
           "--out", out]
    say(" ".join(cmd) + " (about an hour)")
    with open(out + ".commit", "w") as fh:
        fh.write(git_commit() + "\n")
    with open(out + ".log", "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT)
    say(f"signoff sim ended with exit {r.returncode}; its output is in {out}.log")
    return r.returncode


def git_commit():
    """The short commit of the work tree, marked when it has changes not committed."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, cwd=ROOT)
    if head.returncode != 0 or dirty.returncode != 0:
        raise RuntimeError("git cannot name the commit")
    return head.stdout.strip() + ("-modified" if dirty.stdout.strip() else "")


def bench_commit(out):
    """The commit at which the model bench in `out` ran, as run_model_bench wrote it."""
    path = os.path.join(ROOT, out + ".commit")
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} is missing: the model bench's commit is not known")
    return open(path).read().split()[0]


def corner_results(out):
    """Each corner's bench log and parameter file: {corner: (results, params path)} and the failures."""
    found, failed = {}, {}
    for corner in CORNERS:
        d = os.path.join(ROOT, out, "spec", "model", corner)
        log, params = os.path.join(d, "command.log"), os.path.join(d, "model_params.txt")
        try:
            if not os.path.isfile(log):
                raise ValueError(f"{log} is missing")
            if not os.path.isfile(params):
                raise ValueError(f"{params} is missing")
            found[corner] = (read_bench_log(open(log).read()), params)
        except ValueError as e:
            tail = open(log).read().strip().splitlines()[-3:] if os.path.isfile(log) else []
            failed[corner] = f"{e}" + (f"; the log ends: {' / '.join(tail)}" if tail else "")
            say(f"{corner}: FAILED: {failed[corner]}")
    return found, failed


def compile_bench(work):
    """The records bench, once for each range (the model reads RANGE at power-up)."""
    vvp = {}
    for rng in RANGES:
        vvp[rng] = os.path.join(work, f"model_records_{rng}.vvp")
        r = subprocess.run(["iverilog", "-g2012", f"-Pmodel_records.RANGE_BIT={int(rng == 'high')}", "-o", vvp[rng]]
                           + [os.path.join(ROOT, s) for s in SOURCES], capture_output=True, text=True)
        if r.returncode != 0:
            raise RuntimeError("iverilog failed:\n" + r.stdout + r.stderr)
    return vvp


def simulate(vvp, params, codes, cap, *extra, timeout=3600):
    ofs, lin, cub, t0 = codes
    args = ["vvp", "-n", vvp, f"+params={params}", f"+cap={cap}", f"+ofs={ofs}", f"+lin={lin}", f"+cub={cub}",
            f"+t0={t0}"] + list(extra)
    r = subprocess.run(args, capture_output=True, text=True, timeout=timeout)
    if r.returncode != 0 or "FATAL" in r.stdout or "$finish called" not in r.stdout + r.stderr:
        raise RuntimeError(f"the model run failed ({' '.join(args[3:])}):\n" + (r.stdout + r.stderr)[-2000:])
    return r.stdout


def start_records(vvp, params, res, work, corner):
    """Start-up of each range at the trimmed codes, and READY at the least and next lower RDY_SEL."""
    out = {}
    for rng in RANGES:
        text = simulate(vvp[rng], params, res["codes"][rng], res["cap"], "+mode=start", f"+taus={RUN_TAUS}",
                        f"+sample_ns={SAMPLE_NS}")
        samples, figs = read_start(text)
        f_hz = float(samples[-1, 4])
        s = start_up(samples[:, 0], samples[:, 1], samples[:, 2], figs["tau_s"], f_hz)
        s["model_t_start_s"] = figs["t_start_s"]
        # READY from the clock-ready logic at that count and one lower
        for key, n in (("ready_s", s["rdy_sel"]), ("ready_lower_s", s["rdy_sel"] - 1)):
            if n < 0:
                s[key] = None
                continue
            t = read_start(simulate(vvp[rng], params, res["codes"][rng], res["cap"], "+mode=start",
                                    f"+taus={RUN_TAUS}", "+sample_ns=100000", f"+rdy={n}"))[1]["ready_ns"]
            s[key] = t * 1e-9 if t > 0 else None
        if s["ready_s"] is None or s["ready_s"] < s["t_settle_s"]:
            raise RuntimeError(f"{corner} {rng}: READY at RDY_SEL {s['rdy_sel']} comes before the settling")
        np.savetxt(os.path.join(work, f"start_{corner}_{rng}.txt"), samples[:, :2], fmt="%.6g",
                   header="t_ns envelope (model, generated by tools/model_records.py)")
        out[rng] = s
        say(f"{corner} {rng}: tau {s['tau_s'] * 1e6:.1f} us, threshold at {s['t_sq_s'] * 1e3:.3f} ms, "
            f"settled at {s['t_settle_s'] * 1e3:.3f} ms, RDY_SEL {s['rdy_sel']}")
    return out


# ---- the document
def fmt(v, digits=3):
    return "-" if v is None else f"{v:.{digits}f}"


def write_doc(path, commit, run_commit, found, failed, starts, sweeps, params_note, how):
    lines = ["# vanxo model records", "",
             f"Generated by tools/model_records.py ({how}) on {datetime.date.today()} at commit "
             f"{commit}, from the model bench run at commit {run_commit}; do not edit by hand. Every figure "
             "here is from the real-number model "
             "(model/vanxo_model.sv in Icarus, bench benches/model_records.sv) with the parameters that the "
             f"model bench wrote at each corner: `signoff sim {CONFIG} model --corner {','.join(CORNERS)} "
             f"--samples 0 -j 3 --out {BENCH_OUT}` (the trim search on the drawn core extracted and the rest "
             f"schematic, then the model fitted to its block runs); files {BENCH_OUT}/spec/model/CORNER/"
             "model_params.txt and command.log.", ""]
    if failed:
        lines += ["## Corners that did not run", ""] + [f"- {c}: {e}" for c, e in failed.items()] + [""]
    lines += ["## Trim codes and the model's agreement", "",
              "Error after trim: the transistors' worst over -40..85 C and 1.62, 1.80, 1.98 V at the kept codes "
              "(trim search of the model bench, xo_core and xo_varcap extracted, the rest schematic). Model "
              "against transistors: the largest difference of f(T) at 1.80 V.", "",
              "| corner | range | TRIM_CAP | TRIM_OFS | TRIM_LIN | TRIM_CUB | TRIM_T0 | error after trim | "
              "model against transistors |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, (res, _) in found.items():
        for rng in RANGES:
            o, l, c, t = res["codes"][rng]
            dev = res["dev"].get(f"dev_{rng}_ppm")
            lines.append(f"| {corner} | {rng} | {res['cap']} | {o} | {l} | {c} | {t} | {res['error'][rng]:.2f} ppm | "
                         f"{fmt(dev, 2)} ppm |")
    lines += ["", "## Start-up", "",
              "From power-up at 27 C, RST_N released at once, codes as trimmed. tau = 2 L1/(Rn - R1) with Rn "
              "at the nominal bias, 27 C, VCTRL 0.7 V and the trimmed TRIM_CAP, at each corner's process and "
              "1.80 V, from the model bench's AC run of the sustaining circuit. The squarer's threshold is the envelope when CKRAW first "
              f"toggles; settled is the later of the envelope within {BAND * 100:g} % of its regulated "
              f"amplitude and {SETTLE_TAUS} tau past the threshold. Cycles are the crystal's from power-up; "
              "the count is CKRAW's, which starts at the threshold. READY is the clock-ready logic's own rise "
              "in the same run at that RDY_SEL (and one lower).", "", params_note, "",
              f"| corner | range | tau | threshold at | cycles | within {BAND * 100:g} % at | settled at | cycles | "
              "CKRAW cycles to settle | least RDY_SEL | READY at | READY one lower |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, by_range in starts.items():
        for rng, s in by_range.items():
            lines.append(
                f"| {corner} | {rng} | {s['tau_s'] * 1e6:.1f} us | {s['t_sq_s'] * 1e3:.3f} ms | {s['cycles_sq']:.0f} | "
                f"{s['t_band_s'] * 1e3:.3f} ms | {s['t_settle_s'] * 1e3:.3f} ms | {s['cycles_settle']:.0f} | {s['ckraw_settle']:.0f} | "
                f"{s['rdy_sel']} | {fmt(s['ready_s'] and s['ready_s'] * 1e3)} ms | "
                f"{fmt(s['ready_lower_s'] and s['ready_lower_s'] * 1e3)} ms |")
    if starts:
        worst = max(s["rdy_sel"] for by in starts.values() for s in by.values())
        lines += ["", f"Recommended RDY_SEL for every corner run here: **{worst}** "
                  f"({2 ** (worst + 4)} CKRAW cycles, {2 ** (worst + 4) / 12.8e3:.2f} ms after the threshold)."]
    for rng, sweep in sweeps.items():
        lines += ["", f"## Code space, {rng} range, tt", "",
                  "Each code over its whole range, the others at the trimmed codes of tt; f from the model's "
                  f"f_ppm() at 27 C and at {TEMPS} temperatures over -40..85 C. Only neighbouring codes whose "
                  f"VCTRL lies inside {SPAN[0]} to {SPAN[1]} V count; the codes column gives that part at 27 C. "
                  "Against the trend: steps whose sign differs from the code's overall direction at that "
                  "temperature. TRIM_T0 moves the centre of the line and the cube together: VCTRL's slope in "
                  "VT0 is -(K1 + 3 K3 x^2 / Xu^2), which changes sign where the two terms cancel when the line "
                  "and the cube have opposite signs, so its steps against the trend come from the function "
                  "itself.", "",
                  "| code | codes inside the span (27 C) | span of f, 27 C | LSB mean, 27 C | LSB largest, 27 C | "
                  "span, worst over T | LSB mean over T | LSB largest over T (at) | LSB at the trimmed code, "
                  "worst over T | steps against the trend (largest) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for code in CODES:
            if code not in sweep["table"]:
                lines.append(f"| {NAMES[code]} | {sweep['missing'].get(code, 'not swept')} | | | | | | | | |")
                continue
            a, w = sweep["table"][code]
            against = (f"{len(w['against'])}, e.g. code {w['against'][0][1]} at {w['against'][0][0]:.1f} C"
                       if w["against"] else "none") + (f"; {len(a['against'])} at 27 C" if a["against"] else "") \
                + (f" ({max(w['against_largest'], a['against_largest']):.4f} ppm)" if w["against"] or a["against"]
                   else "")
            lines.append(f"| {NAMES[code]} | {a['first']} to {a['last']} | {a['span']:.2f} ppm | {a['mean']:.4f} ppm | "
                         f"{a['largest']:.4f} ppm | {w['span']:.2f} ppm | {w['mean']:.4f} ppm | "
                         f"{w['largest']:.4f} ppm ({w['at']:.1f} C) | {w['trimmed']:.4f} ppm | {against} |")
        verdict = [f"{NAMES[c]} {sweep['table'][c][1]['largest']:.3f} ppm (at the trimmed code "
                   f"{sweep['table'][c][1]['trimmed']:.3f})" for c in FINE if c in sweep["table"]]
        met = all(sweep["table"][c][1]["largest"] <= LSB_LIMIT for c in FINE if c in sweep["table"]) \
            and all(c in sweep["table"] for c in FINE)
        lines += ["", f"R9 (each fine code's LSB <= {LSB_LIMIT} ppm over -40..85 C), {rng} range, model at tt: "
                  f"**{'met' if met else 'not met'}** (largest step {', '.join(verdict)})."]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="model_records: start-up and code space of the model")
    parser.add_argument("--no-sim", action="store_true", help="use the model bench runs already in --out")
    parser.add_argument("--out", default=BENCH_OUT)
    args = parser.parse_args()
    os.chdir(ROOT)
    commit = git_commit()
    if not args.no_sim:
        run_model_bench(args.out)
    run_commit = bench_commit(args.out)
    found, failed = corner_results(args.out)
    if "tt" not in found:
        raise RuntimeError("the tt corner's model bench did not run: no records")
    os.makedirs(WORK, exist_ok=True)
    vvp = compile_bench(WORK)
    starts, sweeps, summary = {}, {}, {}
    for corner, (res, params) in found.items():
        starts[corner] = start_records(vvp, params, res, WORK, corner)
        summary[corner] = dict(codes=res["codes"], cap=res["cap"], start=starts[corner])
    res, params = found["tt"]
    text = open(params).read()
    caps = {rng: cap_codes(text, rng) for rng in RANGES}
    for rng in RANGES:
        if res["cap"] not in caps[rng]:
            raise RuntimeError(f"tt's parameter file has no load table of the trimmed TRIM_CAP {res['cap']}")
        say(f"tt {rng}: sweeping every code ({len(caps[rng])} TRIM_CAP codes in the parameter file; "
            "a few minutes)")
    # the two ranges at once, one Icarus run each
    with concurrent.futures.ThreadPoolExecutor(len(RANGES)) as pool:
        outs = dict(zip(RANGES, pool.map(
            lambda rng: simulate(vvp[rng], params, res["codes"][rng], res["cap"], "+mode=sweep", f"+temps={TEMPS}",
                                 f"+capmask={sum(1 << c for c in caps[rng])}"), RANGES)))
    for rng in RANGES:
        sweep = read_sweep(outs[rng])
        # TRIM_CAP has steps only between neighbouring codes whose load tables the file holds
        neighbours = any(b - a == 1 for a, b in zip(caps[rng], caps[rng][1:]))
        trimmed = dict(zip(FINE, res["codes"][rng]), cap=res["cap"])
        table = {code: code_table(sweep, code, trimmed[code]) for code in CODES if code != "cap" or neighbours}
        missing = {} if len(caps[rng]) == 8 else {
            "cap": f"codes {', '.join(map(str, caps[rng]))} only: the parameter file holds no load table of the others"}
        sweeps[rng] = dict(table=table, missing=missing)
    note = params_note(text)
    how = ("`python3 tools/model_records.py --no-sim` on the model bench run that `make model-records` starts"
           if args.no_sim else "`make model-records`")
    write_doc(os.path.join(ROOT, DOC), commit, run_commit, found, failed, starts, sweeps, note, how)
    with open(os.path.join(WORK, "summary.json"), "w") as fh:
        json.dump(summary, fh, indent=1)
    say(f"wrote {DOC}")
    if failed:
        raise RuntimeError(f"the model bench did not run at {', '.join(failed)}; the records hold the other corners")


def params_note(text):
    """What the start-up rests on: the parameter file's start-up figures, where it names them."""
    values = dict(re.findall(r"^(amp_start|amp_sq|amp_ss) (\S+)", text, re.M))
    if not values:
        return "The start-up figures come from the parameter file's own start-up parameters."
    return ("The parameter file's start-up amplitudes at tt: " + ", ".join(f"{k} {v} V" for k, v in values.items())
            + "; the time to the threshold grows with ln(threshold / start), so it rests on amp_start, the "
            "envelope at power-up.")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as e:
        sys.exit(f"model_records: {e}")
