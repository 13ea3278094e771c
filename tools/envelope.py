"""Envelope of a transient oscillation by per-cycle demodulation."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xtal  # noqa: E402

F_NOM = 12.8e6


def read_columns(path, columns):
    """An ngspice `wrdata` file of `columns` vectors: rows of (t, y1, t, y2, ...); returns t, [y...]."""
    a = xtal.read_numbers(path, 2 * columns, "transient file")
    if len(a) < 2:
        raise ValueError(f"transient file {path} is empty")
    t = a[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"transient file {path}: time does not increase")
    return t, [a[:, 2 * i + 1] for i in range(columns)]


def cycle_amplitudes(t, y, f=F_NOM, start=0.0):
    """Amplitude of y in each whole cycle of 1/f from `start`: |2/T * integral y exp(-j w t) dt|.

    Each window is exact: y is interpolated at its ends, and integrated by the trapezoidal rule over
    the simulator's own points inside it. Returns (cycle start times, amplitudes).
    """
    starts, zs = cycle_phasors(t, y, f, start)
    return starts, np.abs(zs)


def cycle_phasors(t, y, f=F_NOM, start=0.0):
    """Complex amplitude of y in each whole cycle of 1/f from `start` (as cycle_amplitudes)."""
    period = 1.0 / f
    n = int(math.floor((t[-1] - start) / period + 1e-9))
    if n < 1 or start < t[0]:
        raise ValueError("the transient holds no whole cycle after the start time")
    w = 2 * math.pi * f
    starts, zs = [], []
    for i in range(n):
        a, b = start + i * period, start + (i + 1) * period
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
        zs.append(np.trapezoid(yy * np.exp(-1j * w * tt), tt) * 2 / period)
        starts.append(a)
    return np.array(starts), np.array(zs)


def unwarp(f_sim, steps):
    """The frequency that trapezoidal steps `steps` read as f_sim: sum 2 atan(w h/2) = w_sim sum h."""
    steps = np.asarray(steps, dtype=float)
    if len(steps) == 0 or np.any(steps <= 0):
        raise ValueError("no time steps to correct the frequency from")
    target = 2 * math.pi * f_sim * steps.sum()
    w = 2 * math.pi * f_sim
    for _ in range(50):
        g = np.sum(2 * np.arctan(w * steps / 2)) - target
        dg = np.sum(steps / (1 + (w * steps / 2) ** 2))
        w -= g / dg
        if abs(g) < 1e-15 * target:
            break
    return w / (2 * math.pi)


def frequency(t, y, first, count, f=F_NOM):
    """Frequency over `count` cycles from cycle `first`: the slope of the per-cycle phase, corrected
    for trapezoidal warping from the steps taken inside the window. Returns (raw, corrected) in Hz."""
    starts, zs = cycle_phasors(t, y, f)
    if first < 0 or count < 2 or first + count > len(zs):
        raise ValueError(f"cycles {first}..{first + count - 1} are outside the run's {len(zs)} cycles")
    if np.any(np.abs(zs[first:first + count]) <= 0):
        raise ValueError("no oscillation in the frequency window")
    phase = np.unwrap(np.angle(zs[first:first + count]))
    slope = np.polyfit(starts[first:first + count], phase, 1)[0]
    raw = f + slope / (2 * math.pi)
    a, b = starts[first], starts[first + count - 1] + 1.0 / f
    inside = (t >= a) & (t <= b)
    return raw, unwarp(raw, np.diff(t[inside]))


def window_mean(starts, amps, first, count):
    """Mean amplitude of `count` cycles from cycle index `first`."""
    if first < 0 or first + count > len(amps):
        raise ValueError(f"cycles {first}..{first + count - 1} are outside the run's {len(amps)} cycles")
    return float(np.mean(amps[first:first + count]))


def envelope_ratio(t, y, early, late, count=20, f=F_NOM):
    """Late over early envelope: mean amplitude of `count` cycles from cycle `late` over `early`."""
    if late - early < 150:
        raise ValueError("the late window must start at least 150 cycles after the early one")
    starts, amps = cycle_amplitudes(t, y, f)
    e = window_mean(starts, amps, early, count)
    if e <= 0:
        raise ValueError("no oscillation in the early window")
    return window_mean(starts, amps, late, count) / e


def duty(t, y, level, start, stop):
    """Share of [start, stop] during which y is above `level`, with linear interpolation at crossings."""
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("the duty window lies outside the run")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)])) - level
    high = 0.0
    for i in range(len(tt) - 1):
        a, b, dt = yy[i], yy[i + 1], tt[i + 1] - tt[i]
        if a >= 0 and b >= 0:
            high += dt
        elif a > 0 or b > 0:
            high += dt * max(a, b) / abs(b - a)
    return high / (stop - start)


def swing(t, y, first, count, f=F_NOM):
    """Peak-to-peak of y in each of `count` whole cycles of 1/f from cycle `first`, averaged; each
    cycle's ends interpolated as in cycle_phasors."""
    period = 1.0 / f
    if first < 0 or count < 1 or t[0] > first * period or (first + count) * period > t[-1] * (1 + 1e-12):
        raise ValueError(f"cycles {first}..{first + count - 1} are outside the run of {t[-1] * f:.1f} cycles")
    spans = []
    for i in range(first, first + count):
        a, b = i * period, (i + 1) * period
        inside = (t > a) & (t < b)
        yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
        spans.append(float(np.max(yy) - np.min(yy)))
    return float(np.mean(spans))


def average(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal over the simulator's own points."""
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("the averaging window lies outside the run")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.trapezoid(yy, tt) / (stop - start))


def crossings(t, y, level):
    """Times at which y crosses level upward and downward, interpolated linearly: (rises, falls)."""
    above = y > level
    i = np.nonzero(above[1:] != above[:-1])[0]
    at = t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    return at[above[i + 1]], at[~above[i + 1]]


def rises(t, y, level, start, cycles, f=F_NOM):
    """Rises of a clock y through level in `cycles` periods of 1/f from its first fall after start.

    Started at a fall, the window's ends lie half a period from any rise, so a running clock gives
    exactly `cycles`; a clock that never falls after start gives 0.
    """
    if not (t[0] <= start and start + (cycles + 1) / f <= t[-1] * (1 + 1e-12)):
        raise ValueError(f"{cycles + 1} cycles from {start * f:.1f} lie outside the run of {t[-1] * f:.1f} cycles")
    up, down = crossings(t, y, level)
    down = down[down > start]
    if len(down) == 0:
        return 0
    return int(np.sum((up > down[0]) & (up <= down[0] + cycles / f)))


class ClockReadyFailure(ValueError):
    """The gate did not do its job in the run: READY high in reset, or never rising."""


def own_high(ck_rise, ck_fall, at):
    """The high time of the CKRAW phase in which a CLK_OUT rise at `at` lies; inf where there is none."""
    before = ck_rise[ck_rise <= at]
    if len(before) == 0:
        return float("inf")
    falls = ck_fall[ck_fall > before[-1]]
    return float(falls[0] - before[-1]) if len(falls) else float("inf")


def clock_ready(t, ckraw, clk_out, ready, level, release):
    """The clock-ready gate read from a run: READY's rise counted in CKRAW cycles from the release,
    and CLK_OUT's runts. ready_cycles is the ordinal of the CKRAW rising edge after `release` on
    which READY rises, the one nearest to it (a slow CKRAW may cross the level after READY);
    short_pulses are CLK_OUT high pulses after the release shorter than 0.8 of the CKRAW high phase
    that they gate (the last CKRAW rise before theirs, to its next fall), early_pulses those that
    end while READY is still low; ready_drops the falls of READY after its rise, where the logic holds
    it until RST_N."""
    ck_rise, ck_fall = crossings(t, ckraw, level)
    rdy_rise, rdy_fall = crossings(t, ready, level)
    out_rise, out_fall = crossings(t, clk_out, level)
    if ready[0] > level or clk_out[0] > level:
        raise ClockReadyFailure("READY or CLK_OUT is high at the start of the run, in reset")
    after = rdy_rise[rdy_rise > release]
    if len(after) == 0:
        raise ClockReadyFailure("READY never rises after the release")
    t_ready = after[0]
    edges = ck_rise[ck_rise > release]
    if len(edges) == 0 or edges[0] > t_ready + 0.5 / F_NOM:
        raise ClockReadyFailure("no CKRAW edge between the release and READY")
    on = int(np.argmin(np.abs(edges - t_ready)))
    # CKRAW's high times after the release, each from a rise to the next fall
    highs = [f - r for r in ck_rise[ck_rise > release] for f in ck_fall[ck_fall > r][:1]]
    if len(highs) < 2:
        raise ClockReadyFailure("CKRAW has no whole high phase after the release")
    high = float(np.median(highs))
    # CLK_OUT's whole pulses: each rise with the next fall
    pulses = [(r, f) for r in out_rise for f in out_fall[out_fall > r][:1]]
    # each against its own CKRAW phase: CKRAW's duty moves while the amplitude settles
    short = sum(1 for r, f in pulses if r > release and f - r < 0.8 * own_high(ck_rise, ck_fall, r))
    early = sum(1 for r, f in pulses if f < t_ready)
    return {"ready_cycles": on + 1, "short_pulses": short, "early_pulses": early,
            "runts": short + early, "ckraw_high_ns": high * 1e9,
            "ready_drops": int(np.sum(rdy_fall > t_ready)),
            "release_margin_ns": (ck_rise[ck_rise > release][0] - release) * 1e9}


def read_clock_ready(path, level, release):
    """clock_ready from an ngspice `wrdata` file of v(ckraw), v(clk_out), v(ready)."""
    t, (ckraw, clk_out, ready) = read_columns(path, 3)
    return clock_ready(t, ckraw, clk_out, ready, level, release)
