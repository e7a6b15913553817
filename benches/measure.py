"""Measurements from ngspice output. Everything inside is SI; a function named for a unit (spe_ps)
returns that unit, and every function raises ValueError on input it cannot measure."""

from __future__ import annotations

import math
import re
import warnings
import sys
from pathlib import Path

import numpy as np

from model.common import LOCK_CYCLES, LOCK_DELAY_SPAN_PS, LOCK_FINE_LSB, NotSettled

PS = 1e-12
LOCK_VOTE_IMBALANCE = 4   # |#late - #early| <= 4 of 16


# --------------------------------------------------------------------------------------- input

def _finite_1d(name, x):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-d array, got shape {a.shape}")
    if a.size and not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return a


def _trace(t, v, min_len=2):
    t = _finite_1d("time", t)
    v = _finite_1d("value", v)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples, value {v.size}")
    if t.size < min_len:
        raise ValueError(f"trace has {t.size} samples, needs at least {min_len}")
    if np.any(np.diff(t) <= 0):
        i = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise ValueError(f"time is not strictly increasing at sample {i + 1}")
    return t, v


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True


def _norm_name(s):
    return s.strip().lower()


def read_wrdata(path, names):
    """Read ngspice `wrdata` ASCII output; return {'time': t, name: values, ...}.

    The bench writes it with `set wr_vecnames` (one header line of vector names) and preferably
    `set wr_singlescale` (columns: time v1 v2 ...).  Without wr_singlescale ngspice writes a time
    column before every vector (time v1 time v2 ...); those time columns must agree.  Names are
    matched case-insensitively, and a bare node name `x` also matches the header's `v(x)`.
    Raises ValueError on a missing file, no header, no rows, a wrong column count, a garbled number,
    NaN, time that is not strictly increasing, or a requested name that is missing or ambiguous.
    """
    p = Path(path)
    if not p.is_file():
        raise ValueError(f"{p}: no such file")
    header, skip = None, 0
    with open(p, errors="replace") as fh:
        for skip, line in enumerate(fh, 1):
            if line.split():
                header = line.split()
                break
    if header is None:
        raise ValueError(f"{p}: empty file")
    if _is_number(header[0]):
        raise ValueError(f"{p}: no header line of vector names (the bench must `set wr_vecnames`)")
    ncol = len(header)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")        # numpy warns, not raises, on an empty body
            data = np.loadtxt(p, dtype=float, skiprows=skip, ndmin=2, comments=None)
    except UserWarning:
        raise ValueError(f"{p}: header but no data rows") from None
    except ValueError as e:
        raise ValueError(f"{p}: garbled data after the header ({e})") from None
    if data.shape[0] == 0:
        raise ValueError(f"{p}: header but no data rows")
    if data.shape[1] != ncol:
        raise ValueError(f"{p}: {data.shape[1]} columns, header has {ncol}")
    if not np.all(np.isfinite(data)):
        r = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise ValueError(f"{p}: data row {r + 1}: NaN or infinity")

    hnames = [_norm_name(h) for h in header]
    scale = hnames[0]
    paired = ncol > 2 and ncol % 2 == 0 and all(hnames[k] == scale for k in range(0, ncol, 2))
    if paired:
        for k in range(2, ncol, 2):
            if not np.array_equal(data[:, k], data[:, 0]):
                raise ValueError(f"{p}: time column {k + 1} differs from column 1")
        cols = {k: hnames[k] for k in range(1, ncol, 2)}
    else:
        if scale in hnames[1:]:
            raise ValueError(f"{p}: scale '{header[0]}' repeats in a single-scale header")
        cols = {k: hnames[k] for k in range(1, ncol)}
    t = data[:, 0]
    if t.size < 2:
        raise ValueError(f"{p}: only {t.size} data row")
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        raise ValueError(f"{p}: data row {int(bad[0]) + 2}: time is not strictly increasing")

    out = {"time": t}
    for name in names:
        want = _norm_name(name)
        hits = [k for k, h in cols.items() if h == want]
        if not hits:
            hits = [k for k, h in cols.items() if h == f"v({want})"]
        if len(hits) != 1:
            what = "missing" if not hits else "ambiguous"
            raise ValueError(f"{p}: vector '{name}' {what} (header: {' '.join(header)})")
        out[name] = data[:, hits[0]]
    return out


# ngspice prints these when a run fails; several of them come with exit code 0.
_LOG_FATAL = [
    (re.compile(r"simulation\(s\) aborted", re.I), "simulation aborted"),
    (re.compile(r"timestep too small", re.I), "time step too small"),
    (re.compile(r"doanalyses", re.I), "analysis failed (doAnalyses)"),
    (re.compile(r"\berror\b", re.I), "error"),
    (re.compile(r"\bfatal\b", re.I), "fatal error"),
    (re.compile(r"\baborted\b", re.I), "aborted"),
    (re.compile(r"no simulations run", re.I), "no simulation run"),
    (re.compile(r"\bfailed!", re.I), "a .meas failed"),
    (re.compile(r"source stepping failed", re.I), "operating point failed"),
    (re.compile(r"transient op failed|op(erating point)? failed", re.I), "operating point failed"),
    (re.compile(r"iteration limit reached", re.I), "iteration limit reached"),
    (re.compile(r"segmentation fault|core dumped|killed", re.I), "ngspice crashed"),
    (re.compile(r"unknown (subckt|model|device|parameter)", re.I), "unknown element in netlist"),
    (re.compile(r"could not find", re.I), "missing model or subcircuit"),
]
_LOG_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)", re.I)


def check_log(text, min_rows=2, allow=()):
    """Raise ValueError if an ngspice log shows an error, an abort or no finished analysis.

    Fails on: "simulation(s) aborted", "Timestep too small", "doAnalyses", any "Error", "fatal",
    "no simulations run", a failed .meas ("... failed!"), a failed operating point, a crash, and on
    a log without "No. of Data Rows : k" with k >= min_rows for every analysis (a truncated log).
    `allow` holds regular expressions for lines the bench has judged harmless; a line matching one
    is not checked.  The kit's "Warning: Model issue ... unrecognized parameter" lines are not
    failures.  Returns None on a clean log.
    """
    if text is None or not str(text).strip():
        raise ValueError("ngspice log is empty")
    allow = [re.compile(a, re.I) for a in allow]
    problems = []
    for n, line in enumerate(str(text).splitlines(), 1):
        if any(a.search(line) for a in allow):
            continue
        for rx, what in _LOG_FATAL:
            if rx.search(line):
                problems.append(f"line {n}: {what}: {line.strip()[:160]}")
                break
    rows = [int(m.group(1)) for m in _LOG_ROWS.finditer(str(text))]
    if not rows:
        problems.append("no 'No. of Data Rows' line: the analysis did not finish (truncated log?)")
    elif min(rows) < min_rows:
        problems.append(f"an analysis wrote {min(rows)} data rows, fewer than {min_rows}")
    if problems:
        raise ValueError("ngspice run failed:\n  " + "\n  ".join(problems))


# --------------------------------------------------------------------------------------- timing

def edges(t, v, level, rising=True, hyst=0.0):
    """Times where v crosses `level` (rising or falling), by linear interpolation between samples.

    A sample equal to the level counts as above it.  With hyst > 0 a crossing counts only once the
    trace has gone from below level-hyst to at or above level+hyst (or back, for falling edges); its
    time is the last crossing of `level` in that excursion, so ripple near the level gives one edge.
    """
    t, v = _trace(t, v)
    if not math.isfinite(level) or hyst < 0 or not math.isfinite(hyst):
        raise ValueError("level must be finite and hyst >= 0")
    state = np.where(v >= level + hyst, 1, np.where(v < level - hyst, -1, 0))
    nz = np.flatnonzero(state)
    if nz.size < 2:
        return np.empty(0)
    s = state[nz]
    go = +1 if rising else -1
    k = np.flatnonzero((s[:-1] == -go) & (s[1:] == go))
    out = np.empty(k.size)
    above = v >= level
    for j, kk in enumerate(k):
        a, b = nz[kk], nz[kk + 1]
        seg = above[a:b + 1]
        if rising:
            m = np.flatnonzero(~seg[:-1] & seg[1:])
        else:
            m = np.flatnonzero(seg[:-1] & ~seg[1:])
        i = a + int(m[-1])
        out[j] = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return out


def periods(e):
    """Differences of successive edge times; needs at least two strictly increasing edges."""
    e = _finite_1d("edges", e)
    if e.size < 2:
        raise ValueError(f"{e.size} edge(s): a period needs two")
    p = np.diff(e)
    if np.any(p <= 0):
        raise ValueError("edges are not strictly increasing")
    return p


def _edge_list(name, e, min_len=1):
    e = _finite_1d(name, e)
    if e.size < min_len:
        raise ValueError(f"{name}: {e.size} edge(s), needs {min_len}")
    if np.any(np.diff(e) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return e


def ref_cycles(ref_edges, ph0_rise, n):
    """Split phase-0 rising edges by reference cycle [r_k, r_k+1), k = 0 .. len(ref_edges)-2.

    Returns a dict of per-cycle lists/arrays:
      start   r_k (s)
      edges   the phase-0 rising edges in [r_k, r_k+1) (array per cycle)
      count   how many there are (n at lock)
      delay   r_k to the first phase-0 rising edge at or after r_k (s); NaN if phase 0 has no edge
              after r_k at all (a stopped ring), which lock() reports as not locked
      delay_ps  the same in ps, as lock() takes it
    """
    r = _edge_list("ref_edges", ref_edges, 2)
    e = _edge_list("ph0_rise", ph0_rise, 0)
    if int(n) != n or n < 1:
        raise ValueError(f"n must be a positive integer, got {n}")
    lo = np.searchsorted(e, r[:-1], side="left")
    hi = np.searchsorted(e, r[1:], side="left")
    delay = np.full(lo.size, np.nan)
    has = lo < e.size
    delay[has] = e[lo[has]] - r[:-1][has]
    return {
        "start": r[:-1].copy(),
        "edges": [e[a:b] for a, b in zip(lo, hi)],
        "count": (hi - lo).astype(int),
        "delay": delay,
        "delay_ps": delay / PS,
    }


def injection_periods(ref_edges, ph0_rise, n, window_start_offset, window_end_offset):
    """Per reference cycle, the phase-0 period that holds the injection window and the mean of the
    n-1 periods after it (the ring running free). Returns (injected, free) arrays in s.

    A phase-0 period is the interval between two successive phase-0 rising edges. For the
    reference edge r_k the injection window is [r_k + a, r_k + b] (a, b: the offsets, in s); the
    injected period is the one that holds the window, or overlaps it most (the earlier one on a
    tie). The next window must lie exactly n periods later. The cycles are those between
    successive reference edges (len(ref_edges)-1 of them). Raises when a window overlaps no
    period, when two windows are not n periods apart, or when the phase-0 edges do not cover a
    cycle's n periods.
    """
    r = _edge_list("ref_edges", ref_edges, 2)
    e = _edge_list("ph0_rise", ph0_rise, 2)
    a, b = float(window_start_offset), float(window_end_offset)
    if not (math.isfinite(a) and math.isfinite(b) and b > a):
        raise ValueError(f"window offsets must be finite with end > start, got {a}, {b}")
    if int(n) != n or n < 2:
        raise ValueError(f"n must be an integer >= 2, got {n}")
    n = int(n)
    per = np.diff(e)

    def holder(k):
        w0, w1 = r[k] + a, r[k] + b
        ov = np.minimum(e[1:], w1) - np.maximum(e[:-1], w0)
        i = int(np.argmax(ov))
        return i if ov[i] > 0 else None

    idx = [holder(k) for k in range(r.size)]
    injected, free = [], []
    for k in range(r.size - 1):
        i = idx[k]
        if i is None:
            raise ValueError(f"cycle {k}: the injection window overlaps no phase-0 period")
        if idx[k + 1] is not None and idx[k + 1] - i != n:
            raise ValueError(f"cycle {k}: {idx[k + 1] - i} phase-0 periods between windows, not {n}")
        if idx[k + 1] is None and k + 1 < r.size - 1:
            raise ValueError(f"cycle {k + 1}: the injection window overlaps no phase-0 period")
        if i + n > per.size:
            raise ValueError(f"cycle {k}: phase-0 edges end before the cycle's {n} periods")
        injected.append(per[i])
        free.append(per[i + 1:i + n].mean())
    return np.array(injected), np.array(free)


def spe_ps(ref_edges, ph0_rise, n, window_start_offset, window_end_offset):
    """Static phase error: per reference cycle, |injected period - mean of the other n-1|, in ps
    (see injection_periods). Returns (mean over cycles, per-cycle list)."""
    injected, free = injection_periods(ref_edges, ph0_rise, n, window_start_offset, window_end_offset)
    out = list(np.abs(injected - free) / PS)
    return float(np.mean(out)), out


def spe_signed_ps(ref_edges, ph0_rise, n, window_start_offset, window_end_offset):
    """The mean of injected period - mean of the other n-1, in ps: positive when the injection
    lengthens the period (it retards a ring that runs fast)."""
    injected, free = injection_periods(ref_edges, ph0_rise, n, window_start_offset, window_end_offset)
    return float(np.mean(injected - free)) / PS


def free_period_error_ppm(ref_edges, ph0_rise, n, window_start_offset, window_end_offset):
    """The ring's free-running periods in lock (the n-1 periods without injection) against the
    reference's 1/(n fref), in ppm: positive when the ring runs slow."""
    r = _edge_list("ref_edges", ref_edges, 2)
    _, free = injection_periods(r, ph0_rise, n, window_start_offset, window_end_offset)
    target = float(np.mean(np.diff(r))) / n
    return (float(np.mean(free)) / target - 1) * 1e6


# --------------------------------------------------------------------------------------- spectrum

def spur_sidebands(t, v, t0, t1, fref, n, min_cycles=4):
    """Coherent spectrum of v over [t0, t1]: (lower_dbc, upper_dbc, f_carrier).

    [t0, t1] must span a whole number M >= min_cycles of reference periods within 1 ps.  v is
    resampled linearly on M/fref / K steps of ~1 ps (K = round(span / 1 ps), so the record is
    exactly M reference periods), its mean removed, and transformed with a rectangular window.
    The carrier is bin n*M (n*fref), the sidebands bins n*M -+ M.  Raises if the carrier bin is
    not the largest bin above DC (phase 0 is not at n*fref, or n is wrong).
    """
    t, v = _trace(t, v)
    if not (fref > 0 and math.isfinite(fref)):
        raise ValueError(f"fref must be positive, got {fref}")
    if int(n) != n or n < 2:
        raise ValueError(f"n must be an integer >= 2, got {n}")
    n = int(n)
    span = float(t1) - float(t0)
    m = int(round(span * fref))
    if abs(span - m / fref) > 1 * PS:
        raise ValueError(f"span {span:.6g} s is not a whole number of reference periods within 1 ps")
    if m < min_cycles:
        raise ValueError(f"span holds {m} reference periods, needs at least {min_cycles}")
    if t0 < t[0] or t0 + m / fref > t[-1] + 0.5 * PS:
        raise ValueError(f"[{t0:.6g}, {t1:.6g}] s is not inside the trace [{t[0]:.6g}, {t[-1]:.6g}]")
    span = m / fref
    k = int(round(span / PS))
    grid = t0 + np.arange(k) * (span / k)
    x = np.interp(grid, t, v)
    x = x - x.mean()
    mag = np.abs(np.fft.rfft(x))
    c = n * m
    if c + m >= mag.size:
        raise ValueError("upper sideband above the Nyquist frequency of the 1 ps resampling")
    peak = 1 + int(np.argmax(mag[1:]))
    if peak != c:
        raise ValueError(f"largest bin is {peak * fref / m:.6g} Hz, not the carrier {n * fref:.6g} Hz")
    lo = 20 * math.log10(max(mag[c - m], 1e-300) / mag[c])
    up = 20 * math.log10(max(mag[c + m], 1e-300) / mag[c])
    return lo, up, c * fref / m


def spur_dbc(t, v, t0, t1, fref, n, min_cycles=4):
    """Reference spur of one clock: (worse of the two sidebands in dBc, carrier bin frequency in Hz).

    See spur_sidebands for the method and for what raises.
    """
    lo, up, fc = spur_sidebands(t, v, t0, t1, fref, n, min_cycles)
    return max(lo, up), fc


# --------------------------------------------------------------------------------------- power

def power_mw(t, i, v, t0, t1):
    """Mean power delivered by a supply over [t0, t1], in mW (trapezoid, ends interpolated).

    `i` is ngspice's branch current of the supply's voltage source, i(Vsup), positive into its +
    terminal, so a supply that delivers power has i < 0; the result is -mean(v*i) and is positive
    for a delivering supply.  `v` is the supply voltage, an array on the same time points or a
    number.
    """
    t, i = _trace(t, i)
    if np.ndim(v) == 0:
        v = np.full_like(t, float(v))
    _, v = _trace(t, v)
    t0, t1 = float(t0), float(t1)
    if not (t1 > t0 and t0 >= t[0] and t1 <= t[-1]):
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] is empty or outside [{t[0]:.6g}, {t[-1]:.6g}]")
    p = v * i
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    energy = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))
    return -energy / (t1 - t0) * 1e3


# --------------------------------------------------------------------------------------- lock

def _last(name, x, count):
    a = _finite_1d(name, x) if name != "delays_ps" else np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-d sequence")
    if a.size < count:
        raise ValueError(f"{name}: {a.size} cycles given, the lock criterion needs {count}")
    return a[-count:]


def lock(counts, delays_ps, fine_codes, votes, null_code, n):
    """The lock criterion over the last 16 reference cycles: returns (locked 0/1, reasons).

    Each sequence holds one value per reference cycle (the last 16 of each are used):
      counts      phase-0 rising edges in the cycle (ref_cycles()['count'])   all == n
      delays_ps   reference edge to the next phase-0 rising edge, in ps       max - min < 5 ps
      fine_codes  the fine capacitor code                                     |code - null| <= 2
      votes       the sampler's bb_late: 1 = ring late, 0 = ring early        |#late - #early| <= 4
    so of 16 votes 6..10 are late; both signs are then necessarily seen.  A NaN delay (phase 0 had
    no edge after the reference edge) is a reason, not an error.  Raises on fewer than 16 cycles,
    NaN in counts, codes or votes, a non-integer count or code, or a vote other than 0 or 1.
    `reasons` lists every criterion that failed (empty when locked).
    """
    w = LOCK_CYCLES
    c = _last("counts", counts, w)
    d = _last("delays_ps", delays_ps, w)
    f = _last("fine_codes", fine_codes, w)
    vt = _last("votes", votes, w)
    if int(n) != n or n < 1:
        raise ValueError(f"n must be a positive integer, got {n}")
    if not (math.isfinite(null_code) and int(null_code) == null_code):
        raise ValueError(f"null_code must be an integer, got {null_code}")
    for name, a in (("counts", c), ("fine_codes", f)):
        if np.any(a != np.round(a)):
            raise ValueError(f"{name}: non-integer value")
    if not np.all((vt == 0) | (vt == 1)):
        raise ValueError("votes: every vote must be 0 (early) or 1 (late)")
    reasons = []
    bad = np.flatnonzero(c != n)
    if bad.size:
        reasons.append(f"cycle count != {n} in {bad.size} of {w} cycles (e.g. {int(c[bad[0]])})")
    if not np.all(np.isfinite(d)):
        reasons.append("no phase-0 edge after a reference edge")
    elif d.max() - d.min() >= LOCK_DELAY_SPAN_PS:
        reasons.append(f"delay moves {d.max() - d.min():.3f} ps >= {LOCK_DELAY_SPAN_PS} ps")
    off = np.abs(f - null_code)
    if off.max() > LOCK_FINE_LSB:
        reasons.append(f"fine code {int(f[np.argmax(off)])} is {int(off.max())} LSB from null "
                       f"{int(null_code)} (> {LOCK_FINE_LSB})")
    late = int(vt.sum())
    early = w - late
    if abs(late - early) > LOCK_VOTE_IMBALANCE:
        reasons.append(f"votes unbalanced: {late} late, {early} early")
    return (0 if reasons else 1), reasons


def settle_time(times, values, final, tol):
    """First time after which |value - final| stays <= tol (linear between samples).

    Returns times[0] if the trace is inside the band throughout.  The time is where the segment
    from the last sample outside the band to the next one crosses the band's edge.  Raises
    NotSettled if the last sample is outside the band.
    """
    t, v = _trace(times, values)
    if not (math.isfinite(final) and math.isfinite(tol) and tol > 0):
        raise ValueError("final must be finite and tol > 0")
    d = v - final
    out = np.flatnonzero(np.abs(d) > tol)
    if out.size == 0:
        return float(t[0])
    j = int(out[-1])
    if j == t.size - 1:
        raise NotSettled(f"trace is {abs(d[j]):.4g} from its final value at the last sample "
                         f"(tol {tol:.4g})")
    edge = tol if d[j] > 0 else -tol
    return float(t[j] + (d[j] - edge) / (d[j] - d[j + 1]) * (t[j + 1] - t[j]))


# --------------------------------------------------------------------------------------- output

_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


def figure_line(name, value):
    """`name = value` with value as %.6g; raises on a bad name or a non-finite value."""
    if not _NAME.match(str(name)):
        raise ValueError(f"bad figure name {name!r}")
    x = float(value)
    if not math.isfinite(x):
        raise ValueError(f"figure {name} is not finite ({value})")
    if isinstance(value, (bool, np.bool_)) or (isinstance(value, (int, np.integer))):
        return f"{name} = {int(value)}"
    return f"{name} = {x:.6g}"


def print_figure(name, value, file=None):
    print(figure_line(name, value), file=file or sys.stdout, flush=True)


# --------------------------------------------------------------------------------------- phases

def phase_chains(phases):
    """The eight phases' rising edges by output cycle: one row a phase-0 edge that has a later one,
    holding that edge, each next phase's first edge after the one before, and the next phase-0 edge.
    Rows stop at the first cycle whose chain is cut short. Raises unless there are 8 phases and a
    whole chain."""
    if len(phases) != 8:
        raise ValueError(f"need 8 phases, got {len(phases)}")
    ph = [_edge_list(f"phase {k}", p, 1) for k, p in enumerate(phases)]
    rows = []
    for e0 in ph[0][:-1]:
        times = [e0]
        for p in ph[1:] + [ph[0]]:
            later = p[p > times[-1]]
            if not later.size:
                break
            times.append(later[0])
        if len(times) < 9:
            break
        rows.append(times)
    if not rows:
        raise ValueError("no whole chain of the eight phases")
    return np.array(rows)


def _period(t_out):
    if not (math.isfinite(t_out) and t_out > 0):
        raise ValueError(f"t_out must be positive, got {t_out}")
    return float(t_out)


def spacing_static_ps(phases, t_out):
    """Static spacing: each phase's mean spacing from its predecessor over the cycles, in ps, and
    the worst |spacing - T/8|. Returns (worst, [spacing of phase 0..7]); phase 0's predecessor is
    phase 7 of the cycle before. `phases` holds the rising edges of phase 0..7 (s), phase k+1
    following phase k by T/8."""
    t_out = _period(t_out)
    steps = np.diff(phase_chains(phases), axis=1)  # column j: phase j to phase j+1
    spacing = np.roll(steps.mean(axis=0), 1) / PS
    return float(np.max(np.abs(spacing - t_out / 8 / PS))), [float(x) for x in spacing]


def duty_static_pct(rises, falls, t_out):
    """Static duty: each phase's mean high time over its whole high phases against T, in %, and the
    worst |duty - 50 %|. Returns (worst, [duty of each phase]). A high phase runs from a rise to the
    one fall before the next rise."""
    t_out = _period(t_out)
    if len(rises) != len(falls) or not len(rises):
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling edge lists")
    duty = []
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        r = _edge_list(f"phase {k} rise", rise, 2)
        f = _edge_list(f"phase {k} fall", fall, 1)
        high = []
        for a, b in zip(r[:-1], r[1:]):
            inside = f[(f > a) & (f < b)]
            if inside.size == 1:
                high.append(inside[0] - a)
        if not high:
            raise ValueError(f"phase {k}: no whole high phase between two rising edges")
        duty.append(float(np.mean(high)) / t_out * 100)
    return float(np.max(np.abs(np.array(duty) - 50))), duty


def dj_pp_ps(phases, t_out):
    """Deterministic jitter: each phase's rising edges against a grid of period T through their
    mean place; the peak-to-peak of that displacement in ps, the worst phase. Returns (worst, [pp of
    each phase]). Raises on a missing or extra edge (a period off T by more than a quarter)."""
    t_out = _period(t_out)
    out = []
    for k, p in enumerate(phases):
        e = _edge_list(f"phase {k}", p, 2)
        if np.any(np.abs(np.diff(e) - t_out) > t_out / 4):
            raise ValueError(f"phase {k}: a period is more than T/4 off T (a missing or extra edge)")
        shift = e - e[0] - np.arange(e.size) * t_out
        out.append(float(np.ptp(shift)) / PS)
    if len(out) != 8:
        raise ValueError(f"need 8 phases, got {len(out)}")
    return max(out), out


def spur_worst_dbc(t, waves, t0, t1, fref, n):
    """Reference spur of each phase (spur_dbc) and the worst: returns (worst dBc, its phase index,
    [each phase's spur])."""
    if not len(waves):
        raise ValueError("no phase to measure")
    spurs = [spur_dbc(t, v, t0, t1, fref, n)[0] for v in waves]
    k = int(np.argmax(spurs))
    return spurs[k], k, spurs
