"""The skip-referenced detector's residual and the skip's charge, on the core's whole deck."""
import dataclasses

import numpy as np

from . import blocks, measure
from .deck import (D1_NODE, FINE_BITS, FINE_MAX, FREE_SETTLE, FREF, N_DIV, REF_RISE, T_REF, BenchError, Deck,
                   bits, find_null)

# Every other code from null - 3 to null + 3: the line's ends stay 6 codes apart at 10 windows, not 16.
SPAN_LSB, CODE_STEP = 3, 2
LEAD_WINDOWS = 2  # injected windows at the first code before its skip
EDGE = 20e-12  # the bench's code and enable sources, into kit inverters
INJEN_PORT, FINE_PORT = 4, 13  # in the core's instance line: xcore, VDD, VSS, REF, INJEN, ARM, OE, DIVRSTB, B0..B4, F0..
AIM_STOP = FREE_SETTLE + 1.0e-9  # four falls of stage 0 after the supplies have settled
TAIL = 3.0e-9  # after the last window: its falls for the fit
CHANGE_SETTLE = 0.5e-9  # a window's falls are fitted from this long after a code change
# the charge is taken from just before the reference edge to just before clk_ref falls, so that the
# code change (on clk_ref's fall) and the enable's own edges (REF low) stay out of it
CHARGE_SPAN = (-0.25e-9, 1.75e-9)
BIAS = "xcore.xbias"
CURRENTS = [f"@n.{BIAS}.nph[ids]", f"@r.{BIAS}.rp[i]", f"@c.{BIAS}.cdr[i]", f"@c.{BIAS}.cw_vddr[i]",
            f"@c.{BIAS}.cdp[i]", f"@c.{BIAS}.cw_vddp[i]"]
VECTORS = ["v(refsrc)", "v(xcore.rp0)", f"v({D1_NODE})", "v(xcore.vddr)", "v(xcore.vddp)", "v(injen)",
           "i(vdd)"] + CURRENTS


def schedule(null, span=SPAN_LSB, step=CODE_STEP):
    """The codes in the order they run, and the window each one skips; the window after it gives
    phi_S. Every code holds from clk_ref's fall before its skipped window to the one after its
    phi_S window."""
    codes = list(range(null - span, null + span + 1, step))
    if codes[0] < 0 or codes[-1] > FINE_MAX:
        raise BenchError(f"fine codes {codes[0]}..{codes[-1]} run off the bank")
    return codes, [LEAD_WINDOWS + 2 * j for j in range(len(codes))]


def code_changes(t0, skips):
    """clk_ref's falling edge before each code's skipped window (the first code runs from the start)."""
    return [t0 + (skip - 1) * T_REF + T_REF / 2 for skip in skips[1:]]


def _pwl(levels, times, vdd):
    """A source whose level (0 or 1) changes at each time; the kit inverter after it inverts it."""
    points = [f"0 {vdd * levels[0]:.4f}"]
    for time, before, after in zip(times, levels, levels[1:]):
        points += [f"{time:.6e} {vdd * before:.4f}", f"{time + EDGE:.6e} {vdd * after:.4f}"]
    return "pwl(" + " ".join(points) + ")"


def residual_deck(deck, band, null, vddr, vddp, t0, n_div=N_DIV):
    """Injection on with one skip for each code, the fine code stepped by CODE_STEP from
    null - SPAN_LSB to null + SPAN_LSB. The enable and the fine bits that change come from the
    bench's own sources through kit inverters: the enable falls a quarter cycle before a skipped
    window's reference edge and rises a quarter cycle before the next, while REF is low, and the
    code moves on clk_ref's fall."""
    codes, skips = schedule(null)
    vdd = deck.c.vdd
    core = deck.core(False, band, codes[0], 1, n_div)
    ports = core[0].split()
    if ports[INJEN_PORT] != "tie_hi":
        raise BenchError(f"the core's INJEN port is not where the residual deck drives it ({ports[INJEN_PORT]})")
    changes = code_changes(t0, skips)
    drivers, starts = [], []

    # fine bits that change over the sweep
    for k in range(FINE_BITS):
        levels = [bits(code, FINE_BITS)[k] for code in codes]
        if len(set(levels)) == 1:
            continue
        drivers += [f"Vres{k} resgen{k} 0 {_pwl([1 - level for level in levels], changes, vdd)}",
                    f"xres{k} 0 vddd resgen{k} fres{k} INVx2_ASAP7_75t_SL"]
        ports[FINE_PORT + k] = f"fres{k}"
        starts.append(f"v(fres{k})={vdd * levels[0]:.4f}")

    # the enable, low for the skipped windows only
    times, levels = [], [0]
    for skip in skips:
        times += [t0 + skip * T_REF - T_REF / 4, t0 + (skip + 1) * T_REF - T_REF / 4]
        levels += [1, 0]
    drivers += [f"Vinj injgen 0 {_pwl(levels, times, vdd)}", "xinj 0 vddd injgen injen INVx1_ASAP7_75t_SL"]
    ports[INJEN_PORT] = "injen"
    starts.append(f"v(injen)={vdd:.4f}")

    core[0] = " ".join(ports)
    return (deck.common(f"residual, band {band}, fine {codes[0]} to {codes[-1]} with skips")
            + deck.reference(t0) + core + drivers
            + [".save all " + " ".join(CURRENTS),  # the header's and the bias block's own currents
               deck.initial(vddr, vddp, band, codes[0]) + " " + " ".join(starts)])


def aim(deck, band, null, vddr, vddp, lag, n_div=N_DIV):
    """The first reference edge that puts stage 0's fall near the zero-work point (the phase
    response's guessed zero, late of d1) at the first window, from the residual deck itself with the
    reference held low."""
    if not 10e-12 < lag < 0.5e-9:
        raise BenchError(f"d1 follows the reference by {lag * 1e12:.1f} ps, not a stage or two")
    lines = residual_deck(deck, band, null, vddr, vddp, 1.0, n_div)
    w = deck.run("residual_aim", lines, AIM_STOP, deck.tstep, ["v(xcore.rp0)", "v(xcore.vddr)"])
    level = float(np.mean(w["v(xcore.vddr)"])) / 2
    falls = measure.edges(w["time"], w["v(xcore.rp0)"], level, rising=False)
    falls = falls[falls > FREE_SETTLE]
    if len(falls) < 3:
        raise BenchError(f"residual aim run: {len(falls)} falls of stage 0 after {FREE_SETTLE * 1e9:.1f} ns")
    period = float(np.mean(np.diff(falls)))
    return float(falls[-1]) - blocks.PRC_GUESS_ZERO * period - lag - REF_RISE / 2


# ---- measurement ----

def crossing(codes, diffs_ps):
    """The code where phi_S - phi_I is zero, from a line fitted to (code, ps) in any order, and the
    line's slope (ps a code). Raises ValueError on a garbled table, a slope that does not rise with
    the code (a higher code runs the ring slower, so it drifts later), or a crossing outside the codes."""
    x = np.asarray(codes, float)
    y = np.asarray(diffs_ps, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("the residual needs three or more (code, phi_S - phi_I) pairs of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the residual table holds NaN or infinity")
    if len(set(x)) != x.size:
        raise ValueError("the residual table repeats a code")
    slope, at_zero = np.polyfit(x, y, 1)
    if not slope > 0:
        raise ValueError(f"phi_S - phi_I falls with the code ({slope:+.4f} ps a code): the drift's sign is wrong")
    code = -at_zero / slope
    if not x.min() <= code <= x.max():
        raise ValueError(f"phi_S and phi_I agree at fine {code:.2f}, outside the codes run "
                         f"({x.min():.0f}..{x.max():.0f})")
    return float(code), float(slope)


def drift_ps(code, null, f_null_hz, slope_hz_per_code, n=N_DIV, fref=FREF):
    """The free ring's drift per reference cycle at a fine code (ps, > 0 late: the ring is slow),
    from the null search's frequency at the null and its slope."""
    if not slope_hz_per_code < 0 or not f_null_hz > 0:
        raise ValueError("the null needs a positive frequency and a falling slope")
    freq = f_null_hz + slope_hz_per_code * (code - null)
    return n * (n * fref - freq) / freq / (n * fref) * 1e12


def charge(t, i, start, stop):
    """Integral of a current over [start, stop] (C), the ends interpolated."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise ValueError("a charge needs matching 1-d time and current")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and both must be finite")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"[{start:.4g}, {stop:.4g}] s is not inside the trace")
    inside = (t > start) & (t < stop)
    x = np.concatenate([[start], t[inside], [stop]])
    y = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def skip_charge(t, i, refs, skips, span=CHARGE_SPAN):
    """A skipped window's charge less the mean of the injected windows either side (C), averaged
    over the skips; each window's charge is taken over span about its reference edge."""
    refs = np.asarray(refs, float)
    each = []
    for skip in skips:
        if skip < 1 or skip + 1 >= len(refs):
            raise ValueError(f"window {skip} has no injected window on both sides")
        q = [charge(t, i, refs[k] + span[0], refs[k] + span[1]) for k in (skip - 1, skip, skip + 1)]
        each.append(q[1] - (q[0] + q[2]) / 2)
    if not each:
        raise ValueError("no skipped window")
    return float(np.mean(each))


def supply_loads(w):
    """The current drawn by the loads on each supply (A): VDD's from its ideal source; VDDR's is the
    header's drain current less what leaves through Rp and into VDDR's capacitors; VDDP's is Rp's
    less what goes into VDDP's capacitors."""
    header = -w[f"@n.{BIAS}.nph[ids]"]  # the pmos header's drain current is negative into VDDR
    feed = w[f"@r.{BIAS}.rp[i]"]
    return {"vdd": -w["i(vdd)"],
            "vddr": header - feed - w[f"@c.{BIAS}.cdr[i]"] - w[f"@c.{BIAS}.cw_vddr[i]"],
            "vddp": feed - w[f"@c.{BIAS}.cdp[i]"] - w[f"@c.{BIAS}.cw_vddp[i]"]}


def window_times(ref, d1, skips):
    """Each window's reference point: its reference edge plus the injected windows' median lag to d1,
    and the skipped windows' d1 against that lag (s). The replica's d1 comes about 2 ps early in a
    skipped window (tt), where the stopped gate chains load its tap less; no decision is taken there,
    so the ring's phase is referred to the injected windows' timing instead."""
    ref = np.asarray(ref, float)
    d1 = np.asarray(d1, float)
    if ref.ndim != 1 or ref.shape != d1.shape or ref.size < 3:
        raise ValueError("each window needs one reference edge and one d1 edge")
    lags = d1 - ref
    injected = np.ones(ref.size, bool)
    injected[list(skips)] = False
    injected[0] = False  # the first window follows no window
    if not injected.any() or not np.all(np.isfinite(lags)) or np.any(lags <= 0):
        raise ValueError("d1 must follow each reference edge, with an injected window to refer to")
    lag = float(np.median(lags[injected]))
    return ref + lag, float(np.mean(lags[list(skips)]) - lag)


def window_span(marks, k, t0, t_out, changes, end):
    """The span (lo, hi) of stage 0's falls that window k's fit takes: from 4.5 periods after the
    window before it (from 2 ns before t0 for the first) to 0.6 periods before the next (to `end` for
    the last), and never across a change of the ring's codes: from CHANGE_SETTLE after the last
    change before the window to the first change after it. A code change can kick the phase (a carry
    turns the bank's largest bits over), so a period fitted across it is neither code's."""
    lo = marks[k - 1] + 4.5 * t_out if k else t0 - 2e-9
    hi = marks[k + 1] - 0.6 * t_out if k + 1 < len(marks) else end
    changes = np.asarray(changes, float)
    before = changes[changes < marks[k]]
    after = changes[changes > marks[k]]
    if before.size:
        lo = max(lo, float(before.max()) + CHANGE_SETTLE)
    if after.size:
        hi = min(hi, float(after.min()))
    return lo, hi


def window_phases(w, t0, skips, half, t_out):
    """phi (UI, > 0 late) at every window, from stage 0's falls fitted either side of it; a window's
    fit never reaches across a code change."""
    t = w["time"]
    level = float(np.mean(w["v(xcore.vddr)"][t > t0 - 2e-9])) / 2
    falls = measure.edges(t, w["v(xcore.rp0)"], level, rising=False)
    d1 = measure.edges(t, w[f"v({D1_NODE})"], half, rising=True)
    d1 = d1[d1 > t0]
    ref = measure.edges(t, w["v(refsrc)"], half, rising=True)
    ref = ref[ref > t0 - REF_RISE]
    windows = skips[-1] + 2
    if len(d1) < windows or len(ref) < windows:
        raise BenchError(f"residual run: {len(d1)} windows and {len(ref)} reference edges, fewer than {windows}")
    try:
        marks, d1_shift = window_times(ref[:windows], d1[:windows], skips)
    except ValueError as error:
        raise BenchError(f"residual run: {error}") from None
    changes = code_changes(t0, skips)
    phis, removed = [], []
    for k in range(windows):
        lo, hi = window_span(marks, k, t0, t_out, changes, t[-1])
        try:
            phi, gone = blocks.window_response(falls, marks[k], lo, hi, t_out)
        except ValueError as error:
            raise BenchError(f"residual run, window {k}: {error}") from None
        phis.append(phi)
        removed.append(gone)
    return np.array(phis), np.array(removed), ref[:windows], d1_shift


def _measure(deck, null, n_div):
    band, fine = null["band"], null["null"]
    vddr, vddp = null["vddr"], null["vddp"]
    _, skips = schedule(fine)
    t0 = aim(deck, band, fine, vddr, vddp, null["lag"], n_div)
    stop = t0 + (skips[-1] + 1) * T_REF + TAIL
    w = deck.run("residual", residual_deck(deck, band, fine, vddr, vddp, t0, n_div), stop, deck.tstep, VECTORS)
    return w, t0


def residual_figures(w, t0, null, vdd, n_div=N_DIV):
    """The residual's figures from the run's waveforms; (figures, lsb)."""
    fine = null["null"]
    t_out = 1 / (n_div * FREF)
    codes, skips = schedule(fine)
    phis, removed, refs, d1_shift = window_phases(w, t0, skips, vdd / 2, t_out)
    diffs = [(phis[skip + 1] - phis[skip]) * t_out * 1e12 for skip in skips]
    slope_hz = null["slope_hz_per_code"]
    try:
        code, slope_ps = crossing(codes, diffs)
        r = drift_ps(code, fine, null["f_null_hz"], slope_hz, n_div)
        lsb = -slope_hz / null["f_null_hz"]
        budget = n_div * lsb * t_out * 1e12
        loads = supply_loads(w)
        charges = {name: skip_charge(w["time"], current, refs, skips) for name, current in loads.items()}
    except ValueError as error:
        raise BenchError(f"residual run: {error}") from None
    figures = {"residual_code_lsb": code - fine, "residual_ps": r, "residual_budget_ps": budget,
               "residual_slope_ratio": slope_ps / budget,
               "residual_skip_removed_ui": float(np.max(np.abs(removed[skips]))),
               "residual_skip_d1_shift_ps": d1_shift * 1e12, "residual_lsb_ppm": lsb * 1e6}
    for name, value in charges.items():
        figures[f"skip_charge_fc_{name}"] = value * 1e15
    for code_run, diff in zip(codes, diffs):
        offset = code_run - fine
        figures[f"residual_diff_ps_{'m' if offset < 0 else 'p'}{abs(offset)}"] = diff
    return figures, lsb


def _null_step(deck, null):
    """The one time step of the null's fine runs, or None when they ran at more than one."""
    names = [f"band{band}_fine{code}" for band, code in null["freqs"] if band == null["band"]]
    steps = {deck.steps[name] for name in names if name in deck.steps}
    return steps.pop() if len(steps) == 1 else None


def residual_run(deck, null, n_div=N_DIV):
    """The residual run at the step of the free runs that gave its null. When either was retried at
    a finer step, the null and the residual run both again at that step on a deck of their own; a
    retry there fails the bench. Returns (figures, lsb), lsb the fractional fine step of that null."""
    # the steps are compared before anything is measured: a residual taken against a null from
    # another step can sit several LSB off and leave the codes run
    w, t0 = _measure(deck, null, n_div)
    step, null_step = deck.steps["residual"], _null_step(deck, null)
    if step == null_step:
        figures, lsb = residual_figures(w, t0, null, deck.c.vdd, n_div)
        figures.update(residual_tstep_ps=step * 1e12, null_tstep_ps=null_step * 1e12)
        return figures, lsb

    finer = dataclasses.replace(deck.c, folder=deck.c.folder / "residual_finer")
    finer.folder.mkdir(exist_ok=True)
    again = Deck(finer)
    again.tstep = deck.tstep * 2 / 3
    try:
        null = find_null(again, n_div)
        w, t0 = _measure(again, null, n_div)
    finally:
        deck.cpu_seconds.update({f"residual_finer_{name}": cpu for name, cpu in again.cpu_seconds.items()})
    step, null_step = again.steps["residual"], _null_step(again, null)
    if step != null_step or step != again.tstep:
        raise BenchError(f"the residual ran at {step * 1e12:.3f} ps and its null at "
                         f"{(null_step or float('nan')) * 1e12:.3f} ps after a rerun at one step")
    figures, lsb = residual_figures(w, t0, null, again.c.vdd, n_div)
    figures.update(residual_tstep_ps=step * 1e12, null_tstep_ps=null_step * 1e12, residual_null_fine=null["null"])
    return figures, lsb
