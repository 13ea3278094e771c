#!/usr/bin/env python3
"""osc: the whole macro oscillating, pre-charged about its regulated state."""
import argparse
import math
import multiprocessing
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import envelope  # noqa: E402
import macro  # noqa: E402
import xoac  # noqa: E402
import xtal  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
R1 = {"low": 50.0, "high": 140.0}
CAP = 4
CYCLES, EARLY, LATE, COUNT = 300, 40, 280, 20
NBURST = 20
# T/100: at tt, osc_twice's decay moved by 4e-5 (low) and 1e-5 (high) against T/200, at half the
# cost (doc/design-notes.md)
STEP = 1 / (12.8e6 * 100)
# the regulated runs start at rest (R36): pre-charged at the regulated motional current, VBS at its
# regulated value, so 100 cycles read over the last 30 show the state and how far it still drifts
REG_CYCLES, REG_EARLY, REG_COUNT = 100, 25, 30
# T/100: at tt, low range, mid-codes, swing, duty and idd moved by 0.07, 0.07 and 0.19 % against
# T/200, and the run took 1.0 minute against 1.5 (doc/design-notes.md)
REG_STEP = 1 / (12.8e6 * 100)
# CLK_OUT's rises read over the last cycles of each run
RISES = 20
# the transients of a corner side by side, longest first: the two 300-cycle runs, then the
# regulated runs over two workers
WORKERS = 4
# the run with the logic in kit cells: a flop's internal race fits inside one 0.39 ns step, and at
# ff the count went wrong at that step; at 0.1 ns it counts as the RTL (doc/design-notes.md).
# 80 cycles hold the release, READY and 30 cycles after it
LOGIC_CYCLES = 80
LOGIC_STEP = 1 / (12.8e6 * 800)
# the load's extremes, where XS/XI is least and most: the regulated swing's bounds (R23)
EXTREMES = ((7, 1.2), (0, 0.2))
# XS amplitudes of the amplitude loop's probe, 10 mV to 1 V
PROBE = list(np.geomspace(0.01, 1.0, 15))
# the loop's node and its probe, as named in ip/xo.sp and ip/xo_agc.sp
AGC_NODE = "vbs"
RANGES = ("low", "high")
# the whole macro's nodes in the transient, and the sustaining circuit's in a deck of xo alone
MACRO_NODES = {"motional": "xc.nm3", "vbs": f"xvanxo.xxo.{AGC_NODE}", "xs": "xvanxo.xxo.xs", "ckraw": "xvanxo.ckraw"}
XO_NODES = {"motional": "xc.nm3", "vbs": f"x1.{AGC_NODE}", "xs": "x1.xs", "ckraw": "ckraw"}
COLUMNS = ("motional", "clock", "idd", "vbs", "xi", "xs")
# a regulated run's figures, printed as NAME_reg_RANGE_POINT UNIT
REG_NAMES = {"xi_mvpp": ("xi", "_mvpp"), "xs_mvpp": ("xs", "_mvpp"), "duty_pct": ("duty", "_pct"),
             "idd_ua": ("idd", "_ua"), "im_ua": ("im", "_ua"), "env": ("env", ""), "vbs_move_mv": ("vbs_move", "_mv")}
# Clock-ready logic: RST_N released in cycle RELEASE, RDY_SEL 0, so READY rises on the
# 2^(0+4) + 3 = 19th CKRAW rise after the release (two synchroniser edges, 16 counted, the gate's
# low phase), inside the run. CKRAW rises about 0.59 of a cycle into each cycle (tt, low range):
# a release half a cycle away keeps the first flop's recovery time clear (release_margin_ns).
RDY_SEL = 0
RELEASE = 30.1


def say(text):
    print(f"osc: {text}", flush=True)


def simulate(name, text, folder=None):
    """Run one generated deck in folder ($SIGNOFF_DIR by default); fails on an ngspice error or a
    transient op point."""
    d = folder or os.environ["SIGNOFF_DIR"]
    path = os.path.join(d, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=d)
    log = r.stdout + r.stderr
    with open(os.path.join(d, f"{name}.log"), "w") as fh:
        fh.write(log)
    if r.returncode != 0:
        raise RuntimeError(f"{name}: ngspice failed ({r.returncode}); see {d}/{name}.log")
    if "transient op" in log.lower():
        raise RuntimeError(f"{name}: the operating point failed (transient op); see {d}/{name}.log")
    return log, d


def printed(log, name):
    """A value that a deck echoed as 'name = number'."""
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if left.strip() == name:
            try:
                return float(right.split()[0])
            except (ValueError, IndexError):
                break
    raise RuntimeError(f"the deck printed no number for {name}")


def xo_lines(title, vdd, rng, vctrl, cap=CAP):
    """The sustaining circuit on the sustain_ac bench, as tools/xoac.py draws it."""
    lines = xoac.header_lines(title) + [
        f"Vdd vdd 0 dc {vdd}", f"Iiref vdd iref dc {xoac.IREF}", "Riref vdd iref 100meg", "Ciref vdd iref 0.2p",
        f"Vrange range 0 dc {vdd if rng == 'high' else 0}", f"Vvctrl vctrl 0 dc {vctrl}",
    ]
    lines += [f"Vtc{b} tc{b} 0 dc {vdd if (cap >> b) & 1 else 0}" for b in range(3)]
    return lines + ["X1 xi iref range vctrl tc0 tc1 tc2 ckraw vbn vdd 0 xo", "Xstray xi 0 xtal_stray",
                    "Xload vbn ckraw vdd 0 xo_loads"]


def temp_lines(temp):
    return [] if temp is None else [f"option temp={temp:.6g}"]


def regulated(rng, vdd, vctrl, k, temp=None, name=None, cap=CAP):
    """At the sustaining scale k: VBS that sinks k of the nominal current (VBN of the reference diode
    at k IREF), XS's DC level and the AC transfer from XI to XS; VBN at the nominal IREF."""
    lines = xo_lines("xo at its sustaining point (generated by tools/osc.py)", vdd, rng, vctrl, cap) + [
        "Iinj 0 xi dc 0 ac 1", ".control", "set num_threads=1"] + temp_lines(temp) + [
        f"alter iiref dc = {xoac.IREF * k:.6g}", "op",
        'echo "vbs_reg = $&v(vbn)"', 'echo "xs_dc = $&v(x1.xs)"',
        "ac lin 1 12.8e6 12.8e6",
        "let h_mag = mag(v(x1.xs) / v(xi))", "let zc_re = real(v(xi))", "let zc_im = imag(v(xi))",
        'echo "zc_re = $&zc_re"', 'echo "zc_im = $&zc_im"', 'echo "h_mag = $&h_mag"',
        f"alter iiref dc = {xoac.IREF:.6g}", "op", 'echo "vbn_nom = $&v(vbn)"',
        ".endc", ".end"]
    log, _ = simulate(name or f"osc_{rng}_point", "\n".join(lines) + "\n")
    out = {n: printed(log, n) for n in ("vbs_reg", "xs_dc", "zc_re", "zc_im", "h_mag", "vbn_nom")}
    out["zc"] = complex(out["zc_re"], out["zc_im"])
    return out


def probe_amplitude(rng, vdd, point, temp=None, name=None):
    """The XS amplitude at which the amplitude loop, driven alone by a sine at XS, holds VBS at its
    regulated value: VBS after 60 us at each probe amplitude, interpolated in log amplitude."""
    lines = [f"the amplitude loop alone at XS (generated by tools/osc.py)",
             f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             ".param amp=0.01",
             f"Vdd vdd 0 dc {vdd}", f"Vbn vbn 0 dc {point['vbn_nom']:.6g}",
             f"Vrange range 0 dc {vdd if rng == 'high' else 0}",
             f"Vxs xs 0 dc {point['xs_dc']:.6g} sin({point['xs_dc']:.6g} {{amp}} 12.8meg)",
             "Xagc xs vbn vbs range vdd 0 xo_agc", ".control", "set num_threads=1"] + temp_lines(temp) + ["save vbs"]
    for i, a in enumerate(PROBE):
        lines += [f"alterparam amp={a:.6g}", "reset", "tran 5n 60u 0 5n",
                  f"meas tran vbs_{i} avg v(vbs) from=50u to=60u", "destroy all"]
    lines += [".endc", ".end"]
    log, _ = simulate(name or f"osc_{rng}_probe", "\n".join(lines) + "\n")
    vbs = np.array([printed(log, f"vbs_{i}") for i in range(len(PROBE))])
    target = point["vbs_reg"]
    for i in range(len(PROBE) - 1):
        if (vbs[i] - target) * (vbs[i + 1] - target) <= 0 and vbs[i] != vbs[i + 1]:
            u = (target - vbs[i]) / (vbs[i + 1] - vbs[i])
            return math.exp(math.log(PROBE[i]) + u * (math.log(PROBE[i + 1]) - math.log(PROBE[i])))
    raise RuntimeError(f"{rng} range: VBS {vbs.min():.4f} to {vbs.max():.4f} V over XS amplitudes "
                       f"{PROBE[0]:g} to {PROBE[-1]:g} V never reaches the regulated {target:.4f} V")


def regulated_state(rng, vdd, vctrl, cap=CAP, temp=None, prefix="osc_"):
    """The regulated state at one point, the chain that every bench of the running oscillator takes:
    the sustaining scale and load (xoac.sustaining), VBS and the AC transfer there (regulated), the XS amplitude
    at which the loop holds that VBS (probe_amplitude), XI's through the transfer, and the motional
    current that XI's amplitude drives through Zp = Zc || C0. Its runs are named PREFIXsustain,
    PREFIXpoint and PREFIXprobe."""
    base = dict(rng=rng, vdd=vdd, tc=cap, vctrl=vctrl)
    if temp is not None:
        base["temp"] = temp
    (cl, _, k), = xoac.sustaining([base], f"{prefix}sustain")
    point = regulated(rng, vdd, vctrl, k, temp=temp, name=f"{prefix}point", cap=cap)
    a_xs = probe_amplitude(rng, vdd, point, temp=temp, name=f"{prefix}probe")
    zp = 1 / (1 / point["zc"] + 1j * xtal.omega(12.8e6) * xtal.C0)
    a_xi = a_xs / point["h_mag"]
    return dict(point, k=k, cl=cl, a_xs=a_xs, a_xi=a_xi, im=a_xi / abs(zp), rng=rng, vctrl=vctrl, cap=cap)


def burst_for(im, temp):
    """Burst amplitude that builds a motional current im in NBURST cycles: im = vb NBURST / (2 L1 f)."""
    xt = xtal.crystal()
    f = float(xtal.fs(temp, xt))
    l1 = 1 / ((2 * math.pi * f) ** 2 * xt["c1"])
    return im * 2 * l1 * 12.8e6 / NBURST


def run_lines(name, nodes, clock, cycles, step, klu=False):
    """The transient's control lines: the columns of COLUMNS into NAME.txt."""
    waves = {"motional": f"v({nodes['motional']})", "clock": clock, "idd": "i(vdd)",
             "vbs": f"v({nodes['vbs']})", "xi": "v(xi)", "xs": f"v({nodes['xs']})"}
    return [".options method=trap" + (" klu" if klu else ""), ".control", "set num_threads=1",
            "save " + " ".join(sorted(set(waves.values()) | {"v(clk_out)", f"v({nodes['ckraw']})", "v(ready)"})),
            f"tran {step:.6g} {cycles / 12.8e6:.6g} 0 {step:.6g}",
            f"wrdata {name}.txt " + " ".join(waves[c] for c in COLUMNS)]


def transient(rng, vdd, vbs_ic, vburst, name, logic="ready", cycles=CYCLES, step=STEP):
    """The whole macro from the pre-charge. logic: kit (the clock-ready logic in kit cells, released
    in cycle RELEASE), ready (held ready: CLK_OUT through the clock path's kit cells) or rest
    (CLK_OUT held low, CKRAW read in its place)."""
    d = os.environ["SIGNOFF_DIR"]
    clock = f"v({MACRO_NODES['ckraw']})" if logic == "rest" else "v(clk_out)"
    if logic == "kit":
        cycles, step = LOGIC_CYCLES, LOGIC_STEP
    lines = [f"the whole vanxo macro oscillating (generated by tools/osc.py)",
             f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += macro.level_lines(d, logic) + [
        f".include {ROOT}/benches/xtal.sp",
        f".param rng={int(rng == 'high')} cap_code={CAP} ofs_code=256 lin_code=0 cub_code=64 "
        f"t0_code=64 rdy_code={RDY_SEL} rst_release={RELEASE / 12.8e6:.6g}",
        f".include {ROOT}/benches/vanxo_pins.sp",
        f"Xc xi 0 xtal_burst r1={R1[rng]} vburst={vburst:.6g} nburst={NBURST}",
        f".ic v({MACRO_NODES['vbs']})={vbs_ic:.6g}"]
    # KLU: with the logic's kit cells (10,429 equations) at least 1.13 times faster (doc/design-notes.md)
    lines += run_lines(name, MACRO_NODES, clock, cycles, step, klu=logic == "kit")
    if logic == "kit":
        lines.append(f"wrdata {name}_logic.txt v(xvanxo.ckraw) v(clk_out) v(ready)")
    simulate(name, "\n".join(lines + [".endc", ".end"]) + "\n", d)
    return os.path.join(d, f"{name}.txt"), os.path.join(d, f"{name}_logic.txt")


def xo_transient(state, vdd, vburst, name, cycles=REG_CYCLES, step=REG_STEP):
    """The sustaining circuit alone from the pre-charge, VCTRL from the bench and the clock-ready
    logic held ready: the load's extremes, whose VCTRL the generator reaches only at its codes' ends."""
    d = os.environ["SIGNOFF_DIR"]
    lines = [line for line in xo_lines("xo with the bench crystal, regulated (generated by tools/osc.py)",
                                       vdd, state["rng"], state["vctrl"], state["cap"])
             if not line.startswith("Xload ")]
    # xo_loads but CKRAW's: the bias block on VBN, the held logic and CLK_OUT's pin load on CKRAW
    lines += [f".include {ROOT}/benches/clkready_held.sp", "Xbias vbn vdd vdd vdd vdd 0 bias",
              "Xlogic ckraw 0 0 0 0 0 clk_out ready vdd 0 clkready_held", "Cclk clk_out 0 20f",
              "Cready ready 0 5f",
              f"Xc xi 0 xtal_burst r1={R1[state['rng']]} vburst={vburst:.6g} nburst={NBURST}",
              f".ic v({XO_NODES['vbs']})={state['vbs_reg']:.6g}"]
    lines += run_lines(name, XO_NODES, "v(clk_out)", cycles, step)
    simulate(name, "\n".join(lines + [".endc", ".end"]) + "\n", d)
    return os.path.join(d, f"{name}.txt")


def farthest(values, target):
    """The value farthest from target: the worst of the two ranges."""
    return max(values, key=lambda v: abs(v - target))


def read_run(path):
    t, columns = envelope.read_columns(path, len(COLUMNS))
    return t, dict(zip(COLUMNS, columns))


def measure(path, rng, vdd):
    """The run from a pre-charge at half or twice: envelope ratio of the motional current, its late
    amplitude, and over the last COUNT cycles supply current, duty, VBS; CLK_OUT's last RISES rises."""
    t, w = read_run(path)
    im = w["motional"] / R1[rng]
    figs = {"env": envelope.envelope_ratio(t, im, EARLY, LATE, COUNT)}
    _, amps = envelope.cycle_amplitudes(t, im)
    figs["im_ua"] = envelope.window_mean(None, amps, LATE, COUNT) * 1e6
    last = (LATE / envelope.F_NOM, (LATE + COUNT) / envelope.F_NOM)
    figs["duty_pct"] = envelope.duty(t, w["clock"], vdd / 2, *last) * 100
    figs["idd_ua"] = -envelope.average(t, w["idd"], *last) * 1e6
    figs["vbs_end_v"] = envelope.average(t, w["vbs"], *last)
    figs["clk_rises"] = envelope.rises(t, w["clock"], vdd / 2, (CYCLES - RISES - 1) / envelope.F_NOM, RISES)
    return figs


def measure_regulated(path, rng, vdd):
    """A run started at the regulated state, over its last REG_COUNT cycles: XI's and XS's swing
    (mean peak-to-peak a cycle), CLK_OUT's duty, the supply current; and its drift: the motional
    current's envelope over those cycles against REG_COUNT cycles from REG_EARLY (after the burst), and
    VBS's mean over the same two windows."""
    t, w = read_run(path)
    late = REG_CYCLES - REG_COUNT
    window = (late / envelope.F_NOM, REG_CYCLES / envelope.F_NOM)
    early = (REG_EARLY / envelope.F_NOM, (REG_EARLY + REG_COUNT) / envelope.F_NOM)
    if early[1] > window[0]:
        raise ValueError("the regulated run's early and late windows overlap")
    _, amps = envelope.cycle_amplitudes(t, w["motional"] / R1[rng])
    first = envelope.window_mean(None, amps, REG_EARLY, REG_COUNT)
    if first <= 0:
        raise ValueError("no oscillation after the burst")
    return {"xi_mvpp": envelope.swing(t, w["xi"], late, REG_COUNT) * 1e3,
            "xs_mvpp": envelope.swing(t, w["xs"], late, REG_COUNT) * 1e3,
            "duty_pct": envelope.duty(t, w["clock"], vdd / 2, *window) * 100,
            "idd_ua": -envelope.average(t, w["idd"], *window) * 1e6,
            "im_ua": envelope.window_mean(None, amps, late, REG_COUNT) * 1e6,
            "env": envelope.window_mean(None, amps, late, REG_COUNT) / first,
            "vbs_move_mv": (envelope.average(t, w["vbs"], *window) - envelope.average(t, w["vbs"], *early)) * 1e3}


def picks(rows):
    """The bench's figures from the regulated runs: the largest XI swing, the least XS swing, the
    duty farthest from 50 %."""
    if not rows:
        raise ValueError("no regulated run to pick from")
    for r in rows:
        for key in ("xi_mvpp", "xs_mvpp", "duty_pct"):
            if not math.isfinite(r[key]):
                raise ValueError(f"regulated run {r.get('tag', '?')}: {key} is {r[key]}")
    return {"xi_reg_max_mvpp": max(r["xi_mvpp"] for r in rows),
            "xs_reg_min_mvpp": min(r["xs_mvpp"] for r in rows),
            "duty_pct": farthest([r["duty_pct"] for r in rows], 50)}


def states(job):
    """One range: VCTRL of the whole macro at mid-codes, the regulated state there and, with
    extremes, at the load's extremes."""
    rng, vdd, temp, extremes = job
    say(f"{rng} range: VCTRL of the whole macro at DC, codes at mid-scale")
    vctrl, _ = macro.vctrl([dict(vdd=vdd, rng=rng, cap=CAP, ofs=256, lin=0, cub=64, t0=64)],
                           f"osc_{rng}_dc", temps=[temp])
    vc = float(vctrl[0, 0])
    say(f"{rng} range: regulated state at VCTRL {vc:.4f} V")
    found = {"mid": regulated_state(rng, vdd, vc, prefix=f"osc_{rng}_")}
    for cap, vc in EXTREMES if extremes else ():
        say(f"{rng} range: regulated state at TRIM_CAP {cap}, VCTRL {vc} V")
        found[f"c{cap}"] = regulated_state(rng, vdd, vc, cap=cap, prefix=f"osc_{rng}_{cap}_")
    for tag, st in found.items():
        say(f"{rng} range, {tag}: sustaining scale {st['k']:.4g}, regulated VBS {st['vbs_reg']:.4f} V, "
            f"probe XS {st['a_xs'] * 2e3:.1f} mVpp, XI {st['a_xi'] * 2e3:.0f} mVpp, motional {st['im'] * 1e6:.1f} uA")
    return rng, found


def run_job(job):
    """One transient of the corner's pool: (kind, range, point, path)."""
    kind, rng, tag, st, vdd, temp, share, logic = job
    vburst = burst_for(share * st["im"], temp)
    if kind == "from":
        cycles = LOGIC_CYCLES if logic == "kit" else CYCLES
        say(f"{rng} range: transient from {share:g} of the regulated motional current, {cycles} cycles")
        path, logic_path = transient(rng, vdd, st["vbs_reg"], vburst, f"osc_{rng}", logic)
        return kind, rng, tag, logic_path if logic == "kit" else path
    say(f"{rng} range, {tag}: regulated run, {REG_CYCLES} cycles")
    if tag == "mid":
        path, _ = transient(rng, vdd, st["vbs_reg"], vburst, f"osc_{rng}_reg", logic, REG_CYCLES, REG_STEP)
    else:
        path = xo_transient(st, vdd, vburst, f"osc_{rng}_{tag}_reg")
    return kind, rng, tag, path


def main():
    parser = argparse.ArgumentParser(description="osc: the whole macro about its regulated state")
    parser.add_argument("--precharge", type=float, default=0.5,
                        help="pre-charge as a share of the regulated motional current (0.5: must grow)")
    parser.add_argument("--extremes", action="store_true",
                        help="also the regulated state at the load's extremes (TRIM_CAP 7 and 0)")
    parser.add_argument("--regulated", action="store_true",
                        help="also runs started at the regulated state, which give swing, duty and idd")
    parser.add_argument("--logic", choices=("kit", "ready", "rest"), default="ready",
                        help="the clock-ready logic in kit cells, held ready (CLK_OUT through its clock path) "
                             "or at rest (CKRAW read)")
    args = parser.parse_args()
    if args.logic == "kit" and args.regulated:
        parser.error("--regulated reads CLK_OUT with the logic held ready, not in kit cells")
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    with multiprocessing.Pool(len(RANGES)) as pool:
        found = dict(pool.map(states, [(rng, vdd, temp, args.extremes) for rng in RANGES]))
    # every transient in one pool, the runs from the pre-charge first
    jobs = [("from", rng, "mid", found[rng]["mid"], vdd, temp, args.precharge, args.logic) for rng in RANGES]
    if args.regulated:
        jobs += [("reg", rng, tag, st, vdd, temp, 1.0, args.logic) for rng in RANGES for tag, st in found[rng].items()]
    with multiprocessing.Pool(min(WORKERS, len(jobs))) as pool:
        done = pool.map(run_job, jobs, chunksize=1)
    figs = {}
    if args.logic == "kit":
        gates = {}
        for _, rng, _, path in done:
            gate = envelope.read_clock_ready(path, vdd / 2, RELEASE / 12.8e6)
            say(f"{rng} range: READY on CKRAW rise {gate['ready_cycles']} after the release "
                f"({gate['release_margin_ns']:.1f} ns before the first), {gate['short_pulses']} "
                f"short and {gate['early_pulses']} early CLK_OUT pulses")
            say(f"{rng} range: READY fell {gate['ready_drops']} times after its rise")
            for key in ("ready_cycles", "short_pulses", "early_pulses", "ready_drops", "release_margin_ns"):
                figs[f"{key}_{rng}"] = gate[key]
            gates[rng] = gate
        figs["ready_cycles"] = farthest([g["ready_cycles"] for g in gates.values()], 2 ** (RDY_SEL + 4) + 3)
        figs["runts"] = sum(g["runts"] for g in gates.values())
        figs["ready_drops"] = sum(g["ready_drops"] for g in gates.values())
    else:
        figs.update(report(done, found, vdd, args.precharge))
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")


def report(done, found, vdd, precharge):
    """The figures of the runs: from the pre-charge per range (env_RANGE, ...), the regulated runs per
    range and point, the bench's picks from them, and the probe's figures beside them."""
    figs, rows = {}, []
    for kind, rng, tag, path in done:
        if kind == "from":
            m = measure(path, rng, vdd)
            st = found[rng]["mid"]
            figs[f"env_{rng}"] = m["env"]
            figs[f"im_{rng}_ua"] = m["im_ua"]
            figs[f"im_reg_{rng}_ua"] = st["im"] * 1e6
            figs[f"vbs_reg_{rng}_v"] = st["vbs_reg"]
            figs[f"vbs_end_{rng}_v"] = m["vbs_end_v"]
            figs[f"k_{rng}"] = st["k"]
            figs[f"duty_from_{rng}_pct"] = m["duty_pct"]
            figs[f"idd_from_{rng}_ua"] = m["idd_ua"]
            figs[f"clk_rises_{rng}"] = m["clk_rises"]
            say(f"{rng} range, from {precharge:g} of the regulated state: env {m['env']:.4f}, motional "
                f"{m['im_ua']:.1f} uA at the end, duty {m['duty_pct']:.1f} %, idd {m['idd_ua']:.1f} uA, "
                f"{m['clk_rises']} CLK_OUT rises in the last {RISES} cycles")
        else:
            m = measure_regulated(path, rng, vdd)
            st = found[rng][tag]
            m["tag"] = f"{rng}_{tag}"
            rows.append(m)
            for key, (name, unit) in REG_NAMES.items():
                figs[f"{name}_reg_{rng}_{tag}{unit}"] = m[key]
            figs[f"xi_probe_{rng}_{tag}_mvpp"] = st["a_xi"] * 2e3
            figs[f"xs_probe_{rng}_{tag}_mvpp"] = st["a_xs"] * 2e3
            say(f"{rng} range, {tag}, regulated: XI {m['xi_mvpp']:.1f} mVpp (probe {st['a_xi'] * 2e3:.1f}), "
                f"XS {m['xs_mvpp']:.1f} mVpp (probe {st['a_xs'] * 2e3:.1f}), duty {m['duty_pct']:.2f} %, "
                f"idd {m['idd_ua']:.1f} uA{'' if tag == 'mid' else ' (xo alone)'}, motional {m['im_ua']:.2f} uA "
                f"(probe {st['im'] * 1e6:.2f}), drift: env {m['env']:.4f}, VBS {m['vbs_move_mv']:+.2f} mV")
    figs["clk_rises_min"] = min(figs[f"clk_rises_{rng}"] for rng in RANGES)
    if rows:
        figs.update(picks(rows))
        figs["idd_low_ua"] = figs["idd_reg_low_mid_ua"]
        probes = [st for rng in RANGES for st in found[rng].values()]
        figs["xi_probe_max_mvpp"] = max(st["a_xi"] for st in probes) * 2e3
        figs["xs_probe_min_mvpp"] = min(st["a_xs"] for st in probes) * 2e3
    else:
        figs["duty_pct"] = farthest([figs[f"duty_from_{rng}_pct"] for rng in RANGES], 50)
    return figs


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as e:
        sys.exit(f"osc: {e}")
