"""Crystal-terminal measurements of vanxo (architecture.md, "Crystal, frequency and the control span").

The sustaining circuit is simulated with the crystal's L1, C1, R1 and C0 removed and the 0.5 pF stray
left in place (R3). A 1 A AC current is injected at XI, so Zc = V(XI).

    Rn  = -Re(Zc || 1/(j w C0))        start-up negative resistance, crystal's C0 put back
    CL  = -1 / (w Im Zp) - C0          load capacitance beside C0, Zp = Zc || 1/(j w C0)
    f   = fs * (1 + C1 / (2 (C0 + CL)))  pulling equation
    span = (max f - min f) / 12.8 MHz over the control span, in ppm
    supply shift = max over VDD of abs(f(VDD) - f(1.80 V)), in ppm (R5)

Frequency is taken at the sustaining point (R2): the bench's IREF is scaled by k until Rn(k) = R1
of the range; `sustain_scale` finds k on a grid of simulated points, interpolating between the two
that bracket R1 (tools/xoac.py simulates a coarse grid, then three points inside the bracket).

Every reader raises ValueError with a plain message on a missing, empty or garbled input.
"""
import math
import os

import numpy as np

F_NOM = 12.8e6      # Hz, the product's frequency
C1 = 6e-15          # F, motional capacitance of the bench crystal
C0 = 2.5e-12        # F, shunt capacitance of the bench crystal


def omega(f):
    return 2.0 * math.pi * f


def read_numbers(path, columns, what="AC file"):
    """Rows of `columns` finite numbers from a `wrdata` file, as an array (rows, columns).

    Raises ValueError if the file is missing, empty, or has a line that is not `columns` numbers.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{what} {path} is missing")
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s:
                continue
            parts = s.split()
            if len(parts) != columns:
                raise ValueError(f"{what} {path} line {n}: expected {columns} numbers, got {s!r}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise ValueError(f"{what} {path} line {n}: not numbers: {s!r}") from None
            if not all(math.isfinite(v) for v in vals):
                raise ValueError(f"{what} {path} line {n}: not finite: {s!r}")
            rows.append(vals)
    if not rows:
        raise ValueError(f"{what} {path} is empty")
    return np.array(rows)


def read_ac(path, columns=3):
    """An ngspice `wrdata` file of one complex vector: rows of (x, re, im)."""
    return read_numbers(path, columns, "AC file")


def zc_rows(path):
    """Zc = V(XI) for 1 A injected, one complex value per row of a wrdata file; returns (f, Zc)."""
    a = read_ac(path)
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


def rn(zc, f, c0=C0):
    """Start-up negative resistance: -Re(Zc || 1/(j w C0)). Positive means the circuit can start."""
    zc = np.asarray(zc, dtype=complex)
    y = 1.0 / zc + 1j * omega(np.asarray(f)) * c0
    return -np.real(1.0 / y)


def cl(zc, f, c0=C0):
    """Load capacitance that the motional arm sees beside C0: -1/(w Im Zp) - C0, Zp = Zc || C0.

    Exact where Re Zp is not zero; -1/(w Im Zc) alone reads several ppm off there (R13).
    """
    zc = np.asarray(zc, dtype=complex)
    w = omega(np.asarray(f))
    zp = 1.0 / (1.0 / zc + 1j * w * c0)
    im = np.imag(zp)
    if np.any(im >= 0):
        raise ValueError("Zp is not capacitive (Im Zp >= 0): no load capacitance")
    return -1.0 / (w * im) - c0


def pulled(fs, cload, c1=C1, c0=C0):
    """Pulling equation: frequency of the crystal into the load cload."""
    return fs * (1.0 + c1 / (2.0 * (c0 + np.asarray(cload))))


def ppm(f, fref=F_NOM):
    return (np.asarray(f) - fref) / fref * 1e6


def span_ppm(freqs, fref=F_NOM):
    """Pulling span: max f - min f, in ppm of fref."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size < 2:
        raise ValueError("a span needs at least two frequencies")
    return (freqs.max() - freqs.min()) / fref * 1e6


def worst_min(values):
    """The least of several figures (Rn over the control span, span over the two ranges)."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick a worst from")
    return min(values)


def supply_shift_ppm(f_by_vdd, vnom=1.80):
    """R5: largest abs(f(VDD) - f(vnom)) in ppm of f(vnom); f_by_vdd maps VDD to frequency."""
    if vnom not in f_by_vdd:
        raise ValueError(f"no frequency at the nominal supply {vnom} V")
    f0 = f_by_vdd[vnom]
    others = [v for v in f_by_vdd if v != vnom]
    if not others:
        raise ValueError("a supply shift needs a frequency away from the nominal supply")
    return max(abs(f_by_vdd[v] - f0) / f0 * 1e6 for v in others)


def sustain_scale(scales, rns, r1):
    """Sustaining point (R2): the IREF scale k at which Rn(k) = r1.

    scales: increasing IREF scales of a grid; rns: Rn at each. Rn rises with k near the crossing.
    Returns k, interpolated as a power law (log Rn linear in log k, exact for gm proportional to
    k or to sqrt(k)) between the two grid points that bracket r1, the first crossing from below;
    linearly where an end is not positive. Raises ValueError if r1 is not bracketed.
    """
    k = np.asarray(scales, dtype=float)
    r = np.asarray(rns, dtype=float)
    if k.size != r.size or k.size < 2:
        raise ValueError("sustain_scale needs equal grids of at least two points")
    if np.any(np.diff(k) <= 0):
        raise ValueError("scales must increase")
    i = bracket(r, r1)
    if i is None:
        raise ValueError(f"Rn does not cross {r1} ohm over IREF scales {k[0]:g}..{k[-1]:g}")
    if r[i + 1] == r[i]:
        return k[i]
    if r[i] > 0:
        t = math.log(r1 / r[i]) / math.log(r[i + 1] / r[i])
        return float(math.exp(math.log(k[i]) + t * math.log(k[i + 1] / k[i])))
    t = (r1 - r[i]) / (r[i + 1] - r[i])
    return float(k[i] + t * (k[i + 1] - k[i]))


def bracket(rns, r1):
    """Index i of the first grid interval with Rn[i] <= r1 <= Rn[i+1], or None."""
    for i in range(len(rns) - 1):
        if rns[i] <= r1 <= rns[i + 1]:
            return i
    return None


def interp_at(scales, values, k):
    """A quantity (CL) at the IREF scale k, log-linear in k between grid points."""
    s = np.log(np.asarray(scales, dtype=float))
    return float(np.interp(math.log(k), s, np.asarray(values, dtype=float)))


def crystal(path=None):
    """The bench crystal's constants from the .param lines of benches/xtal.sp (C1, C0, CL_spec, A1..A3)."""
    path = path or os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "xtal.sp")
    if not os.path.isfile(path):
        raise ValueError(f"crystal file {path} is missing")
    units = {"p": 1e-12, "f": 1e-15, "n": 1e-9, "u": 1e-6}
    par = {}
    with open(path) as fh:
        for line in fh:
            if not line.startswith(".param xt_"):
                continue
            name, _, value = line[len(".param "):].partition("=")
            name, value = name.strip(), value.strip().strip("{}")
            if "xt_" in value:
                continue
            scale = units.get(value[-1:], 1.0)
            text = value[:-1] if value[-1:] in units else value
            try:
                # plain arithmetic of numbers only, such as -5.08e-6*4/60
                par[name] = float(eval(text, {"__builtins__": {}})) * scale
            except (SyntaxError, NameError, TypeError, ZeroDivisionError) as e:
                raise ValueError(f"crystal file {path}: cannot read {name} = {value}") from e
    need = ("xt_c1", "xt_c0", "xt_clspec", "xt_a1", "xt_a2", "xt_a3")
    missing = [n for n in need if n not in par]
    if missing:
        raise ValueError(f"crystal file {path} has no {', '.join(missing)}")
    c = {n[3:]: par[n] for n in need}
    c["fs0"] = F_NOM / (1 + c["c1"] / (2 * (c["c0"] + c["clspec"])))
    return c


def fs(temp, xt, arcmin=None):
    """Series resonance of the crystal at temp (C): AT-cut cubic about 25 C; arcmin overrides the cut."""
    a1 = xt["a1"] if arcmin is None else -5.08e-6 * arcmin / 60
    d = np.asarray(temp, dtype=float) - 25.0
    return xt["fs0"] * (1 + a1 * d + xt["a2"] * d**2 + xt["a3"] * d**3)


def load_for(f_target, fs_t, c1=C1, c0=C0):
    """The load CL at which a crystal of series resonance fs_t runs at f_target (pulling equation solved)."""
    ratio = np.asarray(f_target) / np.asarray(fs_t) - 1
    if np.any(ratio <= 0):
        raise ValueError("the target lies below the series resonance: no load reaches it")
    return c1 / (2 * ratio) - c0
