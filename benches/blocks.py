"""Bench blocks: the leaf blocks measured at this corner on the core's deck, short runs side by side,
and the model fitted from them in the same process."""
import os
import sys

import numpy as np

from model.bandwidth import skip_track_bw_mhz
from model.fit import WAKE_KEYS, Model, ModelError
from model.jitter import dither_series
from model.prc import harmonic_fit
from model.relock import relock_ns, relock_sweep
from model.settle import DEC_TRK, SHIFT_TRK

from . import jitter, logic, measure, residual, shared, trim
from .deck import (BAND_BITS, BAND_MAX, D1_NODE, FINE_BITS, FINE_MAX, FO4_CELL, FREF, N_DIV, PHASE_NODES, REF_RISE,
                   REF_START_FREE, STOP_TIES, T_REF, TRIM_BITS, VDDR_START, BenchError, Corner, Deck, bank_start, bits,
                   find_null, free_run, main, parallel)


# ---- phase response and detector ----

WORKERS = 3  # ngspice runs side by side (the loop bench shares them, module shared)
PRC_POINTS = 24
# windows in the transient: more than the table's points, because the response bunches the windows near
# the zero and leaves wider gaps near the unstable root (24 left a 0.126 UI gap at ss)
PRC_WINDOWS = 30
PRC_GUESS_BETA, PRC_GUESS_ZERO = 0.9, 0.075  # place the windows only; every position is measured
PRE_EDGES = 2  # regular reference edges, injection off, before the windows
INJ_ON = 8.0e-9  # injection enabled here, while REF is low
FIRST_WINDOW = 9.0e-9
PRE_SETTLED = 5.5e-9  # the pre-run's stage 0 falls after this time place the windows
TAIL_CYCLES = 12  # output cycles run after the last window
# windows 11 ring periods apart: 6 to settle, then 4 falls before the next window for the fit
WINDOW_SPACING_UI = 11
REF_HIGH = 1.0e-9  # the windows' reference pulses: REF falls well before the next window
BEFORE_GAP_UI, AFTER_GAP_UI, SETTLE_UI = 0.55, 4.0, 6.0
BALANCE_SPAN_UI = 2.5 / PRC_POINTS  # windows this near the zero map the sampler's balance
# sampler offset deck
SAMPLER_SPAN = 15e-12  # the test clock from -15 to +15 ps about the data crossing
SAMPLER_STEPS = 8
SAMPLER_EVENT = 0.3e-9  # first data crossing; the second follows 1 ns later
# CLK high; the decision is read at the end of the test edge's high time
SAMPLER_HIGH = (0.15e-9, 0.4e-9)
SAMPLER_STOP = 2.0e-9

DETECTOR_CORE = """* the core's detector path: every leaf that times or feels the window, with the phase buffers'
* cross-coupled first stages (and the ~16 fins they drive) and the divider's clock gates as loads in
* place of those blocks
.subckt jw_detector_core VDD VSS REF INJEN ARM B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10
+ T0 T1 T2 T3 T4 T5 T6 T7 CLKREF BBLATE
xbias VDD VSS VDDR VDDP jw_bias
xrefbuf VDD VSS REF CLKREF jw_refbuf
xpulse VDD VSS VDDP CLKREF INJEN ARM B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10
+ T0 T1 T2 T3 T4 T5 T6 T7 UP DN UPB DNB SCLK REL RELB jw_pulse
xring VDD VSS VDDR B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 UP DN UPB DNB REL RELB
+ RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 TP0 TN0 TP1 TN1 TP2 TN2 TP3 TN3 jw_ring
xsamp VDD VSS SCLK TN3 TP3 BBLATE jw_sampler
{loads}
Nldn VSS TP0 VSS VSS nmos_slvt l=20n nfin=13 delvtrand=0   $ jw_div's clock gates: 13 NMOS fins
Nldp VDD TP0 VDD VDD pmos_slvt l=20n nfin=10 delvtrand=0   $ and 10 PMOS fins (a unit test holds them equal)
.ends jw_detector_core"""

# Every node made here carries a wire load too: an unloaded dummy output stopped trap with "timestep
# too small" (tt, 3 ps) within the first ns. The last load has no output node at all (gates of 9 fins
# for an inverter of 8, drains on the rails), because an output with only its wire load rings under
# trap at ff and stopped it at 3 ps.
BUFFER_LOAD = """Nbn_{p} B_{p} {p} VSS VSS nmos_slvt l=20n nfin=3 delvtrand=0
Nbp_{p} B_{p} {p} VDD VDD pmos_slvt l=20n nfin=3 delvtrand=0
Nbn_{n} B_{n} {n} VSS VSS nmos_slvt l=20n nfin=3 delvtrand=0
Nbp_{n} B_{n} {n} VDD VDD pmos_slvt l=20n nfin=3 delvtrand=0
Nbkp_{p} B_{n} B_{p} VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nbkn_{p} B_{n} B_{p} VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nbkp_{n} B_{p} B_{n} VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nbkn_{n} B_{p} B_{n} VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nbln_{p} VSS B_{p} VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0
Nblp_{p} VDD B_{p} VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0
Nbln_{n} VSS B_{n} VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0
Nblp_{n} VDD B_{n} VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0
Cb_{p} B_{p} VSS {{0.15f*wire*cscale}}
Cb_{n} B_{n} VSS {{0.15f*wire*cscale}}"""

RING_PAIRS = [("RP0", "RN0"), ("RP1", "RN1"), ("RP2", "RN2"), ("RP3", "RN3")]
PRC_VECTORS = ["v(xcore.xpulse.d0)", f"v({D1_NODE})", "v(xcore.rp0)", "v(xcore.vddr)", "v(xcore.vddp)",
               "v(xcore.sclk)", "v(xcore.tn3)", "v(xcore.tp3)", "v(bblate)", "v(xcore.up)", "v(xcore.upb)",
               "v(xcore.dn)", "v(xcore.dnb)"]


def _fit_line(x, y):
    """Least squares y = a + b x; returns (a, b)."""
    b, a = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(a), float(b)


def window_response(falls, d1, lo, hi, t_out):
    """One window's position and effect from stage 0's fall times around it.

    The falls in (lo, d1 - 0.55 UI) come before the window, those in (d1 + 4 UI, hi) after it; one
    period and two offsets are fitted to both. Returns (phi_ui, removed_ui): the unperturbed fall
    nearest d1 against d1 (> 0: the ring is late), and the phase the window removed (> 0: the edges
    after it come earlier than the free ring's)."""
    falls = np.asarray(falls, float)
    if falls.ndim != 1 or not np.all(np.isfinite(falls)) or np.any(np.diff(falls) <= 0):
        raise ValueError("stage 0's falls must be finite and strictly increasing")
    before = (falls > lo) & (falls < d1 - BEFORE_GAP_UI * t_out)
    after = (falls > d1 + AFTER_GAP_UI * t_out) & (falls < hi)
    if before.sum() < 3 or after.sum() < 3:
        raise ValueError(f"window at {d1 * 1e9:.3f} ns: {before.sum()} falls before and {after.sum()} after, "
                         "needs 3 of each")
    # cycles counted on the free ring's time line: a window can add a fall of its own (stage 0
    # pulled back up after an early fall), so the falls between are not counted
    start, period = _fit_line(np.arange(before.sum()), falls[before])
    index = np.round((falls - start) / period)
    pick = before | after
    design = np.column_stack([np.ones(pick.sum()), index[pick], after[pick].astype(float)])
    (start, period, jump), *_ = np.linalg.lstsq(design, falls[pick], rcond=None)
    if not 0.5 * t_out < period < 1.5 * t_out:
        raise ValueError(f"window at {d1 * 1e9:.3f} ns: the ring's period {period * 1e12:.1f} ps is far "
                         f"from {t_out * 1e12:.1f} ps")
    nearest = np.round((d1 - start) / period)
    phi = (start + nearest * period - d1) / period
    return float(phi), float(-jump / period)


def _periodic(phis, values):
    phis = np.asarray(phis, float)
    values = np.asarray(values, float)
    if phis.shape != values.shape or phis.ndim != 1 or phis.size < 4:
        raise ValueError("the phase response needs matching 1-d positions and values, 4 or more")
    if not (np.all(np.isfinite(phis)) and np.all(np.isfinite(values))):
        raise ValueError("the phase response holds NaN or infinity")
    phis = (phis + 0.5) % 1.0 - 0.5
    order = np.argsort(phis)
    return phis[order], values[order]


def prc_table(phis, values, points=PRC_POINTS, max_gap_ui=3.0 / PRC_POINTS):
    """The measured response interpolated (periodically, linearly) onto phi = j/points, j = 0..points-1."""
    x, y = _periodic(phis, values)
    gaps = np.diff(np.concatenate([x, [x[0] + 1.0]]))
    if gaps.max() > max_gap_ui or gaps.min() <= 0:
        raise ValueError(f"window positions leave a gap of {gaps.max():.3f} UI or repeat a position")
    grid = np.arange(points) / points
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


def prc_zero(phis, values):
    """The zero-work point (UI): the rising zero crossing of the response nearest phi = 0, which must
    lie within a quarter UI of it."""
    x, y = _periodic(phis, values)
    x2, y2 = np.concatenate([x, [x[0] + 1]]), np.concatenate([y, [y[0]]])
    zeros = [x2[i] - y2[i] * (x2[i + 1] - x2[i]) / (y2[i + 1] - y2[i])
             for i in range(len(x)) if y2[i] <= 0 < y2[i + 1]]
    if not zeros:
        raise ValueError("the phase response has no rising zero: no stable point")
    zero = min(((z + 0.5) % 1.0 - 0.5 for z in zeros), key=abs)
    if abs(zero) > 0.25:
        raise ValueError(f"the response's stable point is at {zero:+.3f} UI, not near lock")
    return float(zero)


def prc_slopes(phis, values, zero, span_ui=2.5 / PRC_POINTS):
    """Slope of the response through its zero on the late and on the early side (each a fit through
    the zero and the points within span_ui of it)."""
    x, y = _periodic(phis, values)
    x = (x - zero + 0.5) % 1.0 - 0.5
    slopes = []
    for side in (x > 0, x < 0):
        pick = side & (np.abs(x) <= span_ui)
        if not pick.any():
            raise ValueError("no window position near the zero on one side: no slope")
        slopes.append(float(np.sum(x[pick] * y[pick]) / np.sum(x[pick] ** 2)))
    return slopes[0], slopes[1]


def sampler_balance(phis, lags, own_offset, t_out, zero, span_ui=BALANCE_SPAN_UI):
    """Where the sampler's decision flips, on the phase axis (UI).

    lags: per window, stage 3's crossing at the sampler's inputs minus SCLK's rise (s). The sampler
    flips where that lag equals own_offset (from its own deck), and the lag follows the ring's phase
    one to one, so each window near the zero gives phi + (own_offset - lag)/t_out. Returns the mean
    and the spread of those windows."""
    lags = np.asarray(lags, float)
    known = ~np.isnan(lags)  # a window far from the zero may have no lag; infinity is garbage
    _, known = _periodic(phis, known.astype(float))
    phis, lags = _periodic(phis, np.where(np.isnan(lags), 0.0, lags))
    near = np.abs((phis - zero + 0.5) % 1.0 - 0.5) <= span_ui
    if near.sum() < 2:
        raise ValueError(f"{near.sum()} window(s) near the zero: the sampler's balance needs 2")
    if not np.all(known[near] == 1.0):
        raise ValueError("a window near the zero has no stage 3 crossing within half a UI of SCLK")
    each = phis[near] + (own_offset - lags[near]) / t_out
    return float(np.mean(each)), float(np.ptp(each))


def detector_budget_ps(n, lsb, t_out, beta):
    """|delta| allowed: 1.5 LSB of correction a reference cycle."""
    if not (beta > 0 and lsb > 0):
        raise ValueError("beta and the LSB must be positive")
    return 1.5 * n * lsb * t_out / beta * 1e12


def code_offset_lsb(delta, n, lsb, t_out, beta):
    """Where the loop parks against the null (LSB, > 0 above it) for a balance delta (s) late of zero work."""
    if not lsb > 0:
        raise ValueError("the LSB must be positive")
    return beta * delta / (n * lsb * t_out)


def window_targets(points=PRC_POINTS):
    """Window phases 0, +1, -1, +2, -2 ... (in 1/points UI): each pair's guessed shifts cancel."""
    order = [0]
    for j in range(1, points // 2):
        order += [j, -j]
    return [j / points for j in order + [points // 2]]


def _detector_lines(deck, title, band, fine, vddr, rises, injen_on):
    c = deck.c
    loads = "\n".join(BUFFER_LOAD.format(p=p, n=n) for p, n in RING_PAIRS)
    pwl = ["0 0"]
    for r in rises:
        pwl += [f"{r:.6e} 0", f"{r + REF_RISE:.6e} {c.vdd}", f"{r + REF_HIGH:.6e} {c.vdd}",
                f"{r + REF_HIGH + REF_RISE:.6e} 0"]
    codes = ["tie_hi" if b else "tie_lo"
             for b in bits(band, BAND_BITS) + bits(fine, FINE_BITS) + bits(deck.trim, TRIM_BITS)]
    inj = f"pwl(0 {c.vdd} {INJ_ON:.4e} {c.vdd} {INJ_ON + REF_RISE:.4e} 0)" if injen_on else f"dc {c.vdd}"
    return (deck.common(title) + [DETECTOR_CORE.format(loads=loads),
            "Vref refgen 0 pwl(" + " ".join(pwl) + ")",
            "Rref refgen refsrc 200",
            "xrd1 0 vddd refsrc refb INVx1_ASAP7_75t_SL",
            "xrd2 0 vddd refb ref INVx2_ASAP7_75t_SL",
            f"Vinj injgen 0 {inj}",
            "xinj 0 vddd injgen injen INVx1_ASAP7_75t_SL",
            "xcore vdd 0 ref injen tie_hi " + " ".join(codes) + " clkref bblate jw_detector_core",
            "xtie_hi 0 vddd tie_hi TIEHIx1_ASAP7_75t_SL",
            "xtie_lo 0 vddd tie_lo TIELOx1_ASAP7_75t_SL",
            "xlin_bb 0 vddd bblate bb_logic INVx1_ASAP7_75t_SL",
            "xlin_clk 0 vddd clkref clk_logic INVx1_ASAP7_75t_SL",
            deck.initial(vddr)])


def _crossing_after(times, t, span):
    pick = times[(times > t) & (times < t + span)]
    if not len(pick):
        raise BenchError(f"no edge within {span * 1e12:.0f} ps after {t * 1e9:.3f} ns")
    return float(pick[0])


def phase_response(deck, band, fine, vddr):
    """The phase-response transient (PRC_WINDOWS windows): the ring free-running at the null code, injection on, each reference
    edge placed for the next window phase. Returns the per-window measurements."""
    c, half = deck.c, deck.c.vdd / 2
    regular = [REF_START_FREE + k * T_REF for k in range(PRE_EDGES)]
    pre = deck.run("prc_pre", _detector_lines(deck, "phase response, pre-run", band, fine, vddr, regular, False),
                   INJ_ON, deck.tstep, PRC_VECTORS)
    t = pre["time"]
    level = float(np.mean(pre["v(xcore.vddr)"][t > PRE_SETTLED])) / 2
    falls = measure.edges(t, pre["v(xcore.rp0)"], level, rising=False)
    falls = falls[falls > PRE_SETTLED]
    d1 = measure.edges(t, pre[f"v({D1_NODE})"], half, rising=True)
    if len(falls) < 4 or len(d1) < PRE_EDGES:
        raise BenchError(f"phase response pre-run: {len(falls)} stage 0 falls, {len(d1)} d1 edges")
    lag = float(d1[-1] - regular[-1])
    start, t_out = _fit_line(np.arange(len(falls)), falls)

    # window j sits on the free ring's fall n_j, the target phase late of d1; the guessed response
    # moves the later falls
    rises, shift, n = [], 0.0, int(np.ceil((FIRST_WINDOW - start) / t_out))
    for phi in window_targets(PRC_WINDOWS):
        d1_at = start + n * t_out + shift - phi * t_out
        rises.append(d1_at - lag)
        shift -= PRC_GUESS_BETA / (2 * np.pi) * np.sin(2 * np.pi * (phi - PRC_GUESS_ZERO)) * t_out
        n += WINDOW_SPACING_UI
    if rises[0] < INJ_ON + 0.3e-9 or np.min(np.diff(rises)) < REF_HIGH + 0.5e-9:
        raise BenchError("phase response: the window edges do not fit the run's timing")
    stop = rises[-1] + lag + TAIL_CYCLES * t_out
    w = deck.run("prc", _detector_lines(deck, "phase response", band, fine, vddr, regular + rises, True),
                 stop, deck.tstep, PRC_VECTORS)
    return _windows(w, rises, lag, t_out, half)


def _windows(w, rises, lag, t_out, half):
    t = w["time"]
    level = float(np.mean(w["v(xcore.vddr)"][t > PRE_SETTLED])) / 2
    falls = measure.edges(t, w["v(xcore.rp0)"], level, rising=False)
    d1s = measure.edges(t, w[f"v({D1_NODE})"], half, rising=True)
    d0s = measure.edges(t, w["v(xcore.xpulse.d0)"], half, rising=True)
    sclk = measure.edges(t, w["v(xcore.sclk)"], half, rising=True)
    cross = measure.edges(t, w["v(xcore.tn3)"] - w["v(xcore.tp3)"], 0.0, rising=False)
    boundary = {"up": (w["v(xcore.up)"], False), "upb": (w["v(xcore.upb)"], True),
                "dn": (w["v(xcore.dn)"], True), "dnb": (w["v(xcore.dnb)"], False)}
    times = {name: measure.edges(t, v, half, rising=rising) for name, (v, rising) in boundary.items()}
    out = []
    for j, r in enumerate(rises):
        d1 = _crossing_after(d1s, r, 2 * lag)
        d0 = _crossing_after(d0s, r, 2 * lag)
        lo = (rises[j - 1] + lag + SETTLE_UI * t_out) if j else PRE_SETTLED
        hi = rises[j + 1] + lag - BEFORE_GAP_UI * t_out if j + 1 < len(rises) else t[-1]
        try:
            phi, removed = window_response(falls, d1, lo, hi, t_out)
        except ValueError as error:
            raise BenchError(f"phase response: {error}") from None
        clock = _crossing_after(sclk, d0 - 5e-12, 80e-12)
        # Near the unstable root stage 3 can cross just over half a UI from SCLK (ss, SCLK at trim code
        # 128). Such a window gets no lag: only windows near the zero map the sampler's balance, and
        # sampler_balance() fails if one of those has none.
        near = cross[np.abs(cross - clock) <= t_out / 2]
        near = near[np.argsort(np.abs(near - clock))]  # two only where the window sits half a UI off
        sample_lag = float(near[0] - clock) if len(near) else float("nan")
        late = bool(np.interp(clock + 60e-12, t, w["v(bblate)"]) > half)
        row = {"phi": phi, "removed": removed, "lag": sample_lag, "late": late,
               "sclk_after_d0": clock - d0}
        for name, edge in times.items():
            row[f"{name}_after_d1"] = _crossing_after(edge, d1 - 20e-12, 80e-12) - d1
        out.append(row)
    return out


def _sampler_lines(deck, title, band, fine, vddr, clocks):
    """The sampler with its input taps and clock tap; the data come from two ring stages loaded as
    ring nodes, the clock through kit inverters as sharp as SCLK's driver."""
    c = deck.c
    first, second = SAMPLER_EVENT, SAMPLER_EVENT + 1e-9
    data = [(0, 0), (first, 0), (first + REF_RISE, 1), (first + 0.5e-9, 1), (first + 0.5e-9 + REF_RISE, 0),
            (second, 0), (second + REF_RISE, 1)]
    rising = " ".join(f"{t:.4e} {v * vddr:.4f}" for t, v in data)
    falling = " ".join(f"{t:.4e} {(1 - v) * vddr:.4f}" for t, v in data)
    clk = [f"0 {c.vdd}"]  # three inversions to CLK: the source idles high
    for k, high in zip(clocks, SAMPLER_HIGH):
        clk += [f"{k - REF_RISE:.6e} {c.vdd}", f"{k:.6e} 0", f"{k + high:.6e} 0",
                f"{k + high + REF_RISE:.6e} {c.vdd}"]
    band_bits = " ".join("tie_hi" if b else "tie_lo" for b in bits(band, BAND_BITS))
    fine_bits = " ".join("tie_hi" if b else "tie_lo" for b in bits(fine, FINE_BITS)[3:])
    lines = deck.common(title) + [
        f"Vrdr vddrd 0 {vddr:.4f}",  # the data stages' supply, at the ring's own level
        f"Vda dga 0 pwl({rising})", "xda 0 vddrd dga ina INVx1_ASAP7_75t_SL",
        f"Vdb dgb 0 pwl({falling})", "xdb 0 vddrd dgb inb INVx1_ASAP7_75t_SL",
        "xsa vddrd 0 ina inb xap xan 0 vdd jw_stage",
        "xsb vddrd 0 xap xan xbp xbn 0 vdd jw_stage",
        "xia xap xan 0 0 vdd vdd 0 jw_inj",
        "xib xbp xbn 0 0 vdd vdd 0 jw_inj",
        "xtap vdd 0 xap tap_ap jw_tap", "xtan vdd 0 xan tap_an jw_tap",
        "xtp vdd 0 xbn inp jw_tap", "xtn vdd 0 xbp inn jw_tap",
        f"Vck ckgen 0 pwl({' '.join(clk)})", "xck1 0 vddd ckgen ckb INVx1_ASAP7_75t_SL",
        "xck2 0 vddd ckb cki INVx2_ASAP7_75t_SL",
        "xtc vdd 0 cki clk jw_tap",
        "xs vdd 0 clk inp inn q jw_sampler",
        "xq 0 vddd q q_logic INVx1_ASAP7_75t_SL",
        "xtie_hi 0 vddd tie_hi TIEHIx1_ASAP7_75t_SL", "xtie_lo 0 vddd tie_lo TIELOx1_ASAP7_75t_SL"]
    for node in ("xap", "xan", "xbp", "xbn"):  # each stage output loaded as a ring node
        lines += [f"xc_{node} vdd 0 {node} {band_bits} jw_cband", f"xf_{node} vdd 0 {node} 0 0 0 {fine_bits} jw_cfine"]
    for pair in (("xap", "xan"), ("xbp", "xbn")):
        lines += BUFFER_LOAD.format(p=pair[0], n=pair[1]).replace("VSS", "0").replace("VDD", "vdd").split("\n")
    for node in ("xbp", "xbn"):  # the next stage's drivers
        lines += [f"Nxn_{node} nx_{node} {node} 0 0 nmos_slvt l=40n nfin=16 delvtrand=0",
                  f"Nxp_{node} nx_{node} {node} vddrd vddrd pmos_slvt l=40n nfin=20 delvtrand=0",
                  f"Cx_{node} nx_{node} 0 {{0.15f*wire*cscale}}"]
    return lines


def sampler_offset(deck, band, fine, vddr, prior):
    """The sampler's own balance: stage 3's crossing at its inputs minus CLK's rise where the decision
    flips, by bisection of the clock's time, with the decision before it `prior` (1: late)."""
    half = deck.c.vdd / 2
    second = SAMPLER_EVENT + 1e-9
    prior_clock = SAMPLER_EVENT + (0.7e-9 if prior else 0.2e-9)
    vectors = ["v(inp)", "v(inn)", "v(clk)", "v(q)"]

    def trial(step, test):
        name = f"sampler{prior}_{step:02d}"
        w = deck.run(name, _sampler_lines(deck, f"sampler offset, prior {prior}", band, fine, vddr,
                                          [prior_clock, test]), SAMPLER_STOP, deck.tstep, vectors)
        t = w["time"]
        cross = measure.edges(t, w["v(inp)"] - w["v(inn)"], 0.0, rising=False)
        clock = measure.edges(t, w["v(clk)"], half, rising=True)
        cross, clock = cross[cross > second], clock[clock > prior_clock + 0.1e-9]
        if len(cross) != 1 or len(clock) != 1:
            raise BenchError(f"{name}: {len(cross)} data crossings and {len(clock)} clock edges in the test")
        before = bool(np.interp(clock[0] - 20e-12, t, w["v(q)"]) > half)
        if before != bool(prior):
            raise BenchError(f"{name}: the first decision gave {int(before)}, not {prior}")
        decided = bool(np.interp(clock[0] + SAMPLER_HIGH[1] - 30e-12, t, w["v(q)"]) > half)
        return float(cross[0] - clock[0]), decided, float(cross[0]), float(clock[0] - test)

    _, _, cross, clock_delay = trial(0, second + 0.25e-9)
    late_at = cross - clock_delay - SAMPLER_SPAN  # clock well before the crossing: late
    early_at = cross - clock_delay + SAMPLER_SPAN
    lag_late, q_late, _, _ = trial(1, late_at)
    lag_early, q_early, _, _ = trial(2, early_at)
    if not (q_late and not q_early):
        raise BenchError(f"sampler offset: decisions {int(q_late)} and {int(q_early)} at lags "
                         f"{lag_late * 1e12:+.1f} and {lag_early * 1e12:+.1f} ps do not bracket its balance")
    for step in range(3, 3 + SAMPLER_STEPS):
        lag, q, _, _ = trial(step, (late_at + early_at) / 2)
        if q:
            late_at, lag_late = (late_at + early_at) / 2, lag
        else:
            early_at, lag_early = (late_at + early_at) / 2, lag
    return (lag_late + lag_early) / 2


# ---- tap and buffer edges, divider, standby and wake ----

EDGE_STOP, EDGE_SETTLE = 2.2e-9, 1.0e-9
# the ring decks tie the sampler's clock low, so nothing regenerates and ff runs at the others' step
RING_STEP = 3e-12
STAGES = [(f"rp{k}", f"rn{k}") for k in range(4)]
# each stage's buffer pair drives (OUTP, OUTN): the phases in the core's order
STAGE_PHASES = [("ph0", "ph4"), ("ph5", "ph1"), ("ph2", "ph6"), ("ph7", "ph3")]
# one divider a ratio, each on a tap of its own, so every ratio runs in one short transient
DIVIDER_TAPS = {"tp0": 16, "tn0": 12, "tp1": 13, "tn1": 14, "tp2": 15}
DIVIDER_PERIODS = 2  # whole output periods counted at each ratio
DIVIDER_RELEASE = 0.4e-9  # RSTB rises once the ring runs
# the input period at band 0, fine 0 on this deck with some margin (measured 138, 212 and 96 ps at tt,
# ss and ff); a slower ring leaves too few output edges and fails the run
DIVIDER_PERIOD = {"tt": 155e-12, "ss": 235e-12, "ff": 106e-12}
# The reference runs through standby, as it does in use, so the replica keeps drawing from VDDP.
# Two reference cycles settle the held core, the third is measured as standby, and the ring is
# released by the window after ARM. After release the ring takes over 10 ns to reach its free
# frequency (ss: +900 ppm at 3 ns, +300 ppm at 10 ns), so the course runs for three cycles and the
# model holds its last point.
WAKE_REF_START = 1.6e-9
WAKE_ARM = WAKE_REF_START + 2 * T_REF - 0.4e-9
WAKE_RELEASE = WAKE_REF_START + 2 * T_REF
WAKE_RST = WAKE_RELEASE + T_REF / 2
WAKE_AFTER = 3 * T_REF
WAKE_GROUP = 8  # output periods a point: the replica's ripple repeats at each of REF's two edges
HELD_VDDR_DROP = 2e-3  # VDDR under VDD in standby (measured 1.4, 2.3 and 1.2 mV at tt, ss and ff)


def edge_delays(t, first, second, out, level, inverting, start=0.0):
    """Mean delays (rise, fall) of an output edge after its input edge, in s. Input edges are the
    crossings of a stage's two nodes (first - second through zero; first rising is a rising input),
    output edges the crossings of `level`. Each output edge must follow its input edge within a
    quarter of the input's period, so a wrong polarity or a missing edge raises ValueError."""
    t = np.asarray(t, float)
    up = measure.edges(t, np.asarray(first, float) - np.asarray(second, float), 0.0, rising=True)
    down = measure.edges(t, np.asarray(first, float) - np.asarray(second, float), 0.0, rising=False)
    up, down = up[up >= start], down[down >= start]
    if len(up) < 2 or len(down) < 2:
        raise ValueError(f"{len(up)} rising and {len(down)} falling input crossings after {start:.3g} s")
    period = float(np.mean(np.diff(up)))
    rise = measure.edges(t, out, level, rising=True)
    fall = measure.edges(t, out, level, rising=False)
    after_up, after_down = (fall, rise) if inverting else (rise, fall)

    def delays(inputs, outputs):
        found = []
        for e in inputs[:-1]:
            later = outputs[outputs > e]
            if not later.size or later[0] - e > period / 4:
                raise ValueError(f"no output edge within a quarter period after the input edge at {e:.4g} s")
            found.append(later[0] - e)
        return float(np.mean(found))

    up_delay, down_delay = delays(up, after_up), delays(down, after_down)
    return (down_delay, up_delay) if inverting else (up_delay, down_delay)


def _finite(name, values):
    values = np.asarray(values, float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: not a list of finite numbers")
    return values


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst of")
    return max(values, key=abs)


def _ring_lines(deck, title, band, fine, dividers=None, rstb="tie_hi"):
    """The ring with its bias and its taps' loads: the sampler on stage 3 and a divider on phase 0
    (or the dividers given, tap: ratio), each into a kit inverter as the logic's pin. The flat node
    names follow the core's."""
    dividers = dividers or {"tp0": N_DIV}
    codes = ["tie_hi" if b else "tie_lo" for b in bits(band, BAND_BITS) + bits(fine, FINE_BITS)]
    taps = " ".join(f"t{node[1:]}" for pair in STAGES for node in pair)
    nodes = " ".join(node for pair in STAGES for node in pair)
    lines = deck.common(title) + [
        "xbias vdd 0 vddr vddp jw_bias",
        "xring vdd 0 vddr " + " ".join(codes) + f" tie_lo tie_lo tie_hi tie_hi stop stopb {nodes} {taps} jw_ring",
        "xsamp vdd 0 tie_lo tn3 tp3 bblate jw_sampler",
        "xlin_bb 0 vddd bblate bb_logic INVx1_ASAP7_75t_SL",
        "xtie_hi 0 vddd tie_hi TIEHIx1_ASAP7_75t_SL",
        "xtie_lo 0 vddd tie_lo TIELOx1_ASAP7_75t_SL", *STOP_TIES]
    for tap, ratio in dividers.items():
        ratio_bits = " ".join("tie_hi" if b else "tie_lo" for b in bits(ratio, 5))
        lines += [f"xdiv_{tap} vdd 0 {tap} {rstb} {ratio_bits} div_{tap} jw_div",
                  f"xlin_{tap} 0 vddd div_{tap} logic_{tap} INVx1_ASAP7_75t_SL"]
    return lines


def _ring_initial(deck, vddr):
    ic = {"vddr": vddr, "vddp": vddr, "tie_hi": deck.c.vdd, "tie_lo": 0.0, "stop": 0.0, "stopb": deck.c.vdd}
    for k, (p, n) in enumerate(STAGES):
        ic[p] = 0.0 if k % 2 == 0 else vddr
        ic[n] = vddr - ic[p]
    return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ic.items())


def edge_skews(deck, band=0, fine=FINE_MAX // 2 + 1, vddr=None):
    """Each tap's and phase buffer's rise-minus-fall delay on the free-running ring at this code,
    with every real load: the buffer pairs into FO4, the divider and the sampler on their taps.
    Delays run from the crossing of the stage's two nodes, where the ring's half periods are equal."""
    vddr = vddr or VDDR_START.get(deck.c.name, 0.6)
    lines = _ring_lines(deck, f"tap and buffer edges, band {band}, fine {fine}", band, fine)
    for (p, n), (out_p, out_n) in zip(STAGES, STAGE_PHASES):
        lines.append(f"xbuf_{p[1:]} vdd 0 {p} {n} tie_hi {out_p} {out_n} jw_buf")
        lines += [f"xfo4_{ph}_{j} 0 vddl {ph} fo4_{ph}_{j} {FO4_CELL}" for ph in (out_p, out_n) for j in range(4)]
    lines.append(_ring_initial(deck, vddr))
    nodes = [node for pair in STAGES for node in pair]
    taps = [f"t{node[1:]}" for node in nodes]
    vectors = [f"v({v})" for v in nodes + taps + PHASE_NODES + ["vddr"]]
    w = deck.run(f"edges_b{band}_f{fine}", lines, EDGE_STOP, RING_STEP, vectors)
    t, level = w["time"], deck.c.vdd / 2
    taps_skew, bufs_skew, taps_delay, bufs_delay = [], [], [], []
    try:
        for (p, n), outputs in zip(STAGES, STAGE_PHASES):
            for node, other, out in ((p, n, outputs[0]), (n, p, outputs[1])):
                args = (t, w[f"v({node})"], w[f"v({other})"])
                rise, fall = edge_delays(*args, w[f"v(t{node[1:]})"], level, True, EDGE_SETTLE)
                taps_skew.append(rise - fall)
                taps_delay.append((rise + fall) / 2)
                rise, fall = edge_delays(*args, w[f"v({out})"], level, False, EDGE_SETTLE)
                bufs_skew.append(rise - fall)
                bufs_delay.append((rise + fall) / 2)
        p0 = measure.edges(t, w["v(rp0)"] - w["v(rn0)"], 0.0, rising=True)
        freq = 1 / float(np.mean(np.diff(p0[p0 > EDGE_SETTLE])))
    except ValueError as error:
        raise BenchError(f"edges: {error}") from None
    return {"tap_skew_ps": worst_signed(taps_skew) * 1e12, "buf_skew_ps": worst_signed(bufs_skew) * 1e12,
            "tap_skew_mean_ps": float(np.mean(taps_skew)) * 1e12,
            "buf_skew_mean_ps": float(np.mean(bufs_skew)) * 1e12,
            "tap_delay_ps": float(np.mean(taps_delay)) * 1e12, "buf_delay_ps": float(np.mean(bufs_delay)) * 1e12,
            "ring_ghz": freq / 1e9, "vddr_v": float(np.mean(w["v(vddr)"][t > EDGE_SETTLE]))}


def divider_periods(clock, out, start, stop):
    """Input rising edges in each whole output period that starts after `start` and ends before
    `stop`, and the delay of each of those output edges after the input edge before it (s)."""
    clock = _finite("input edges", clock)
    out = _finite("output edges", out)
    out = out[(out > start) & (out < stop)]
    counts = [int(np.sum((clock > a) & (clock <= b))) for a, b in zip(out[:-1], out[1:])]
    delays = []
    for e in out:
        before = clock[clock < e]
        if not before.size:
            raise ValueError(f"no input edge before the output edge at {e:.4g} s")
        delays.append(float(e - before[-1]))
    return counts, delays


def divider_counts(deck):
    """The divider at the corner's fastest ring (band 0, fine 0): one divider a ratio, each driven by
    a ring tap and loaded by the logic's pin. The phase buffers are left off, so the ring runs faster
    than in the core, which only makes the test harder."""
    c = deck.c
    longest = max(DIVIDER_TAPS.values())
    if c.name not in DIVIDER_PERIOD:
        raise BenchError(f"divider: no input period is set for corner {c.name}")
    stop = DIVIDER_RELEASE + (DIVIDER_PERIODS * longest + 4) * DIVIDER_PERIOD[c.name]
    rstb = f"pwl(0 {c.vdd} {DIVIDER_RELEASE:.5e} {c.vdd} {DIVIDER_RELEASE + REF_RISE:.5e} 0)"
    lines = (_ring_lines(deck, "divider at the fastest ring", 0, 0, DIVIDER_TAPS, "rstb")
             + [f"Vrstb rstbgen 0 {rstb}", "xrstb 0 vddd rstbgen rstb INVx1_ASAP7_75t_SL",
                _ring_initial(deck, VDDR_START.get(c.name, 0.6))])
    vectors = [f"v({tap})" for tap in DIVIDER_TAPS] + [f"v(div_{tap})" for tap in DIVIDER_TAPS]
    w = deck.run("divider", lines, stop, RING_STEP, vectors)
    t, half = w["time"], c.vdd / 2
    ok, worst_delay, slowest = 0, 0.0, np.inf
    try:
        for tap, ratio in DIVIDER_TAPS.items():
            clock = measure.edges(t, w[f"v({tap})"], half, rising=True)
            out = measure.edges(t, w[f"v(div_{tap})"], half, rising=True)
            counts, delays = divider_periods(clock, out, DIVIDER_RELEASE, stop)
            if len(counts) < DIVIDER_PERIODS:
                raise ValueError(f"{len(counts)} whole output periods at N = {ratio}, needs {DIVIDER_PERIODS}")
            ok += all(count == ratio for count in counts)
            worst_delay = max(worst_delay, max(delays))
            slowest = min(slowest, 1 / float(np.mean(np.diff(clock[clock > DIVIDER_RELEASE]))))
    except ValueError as error:
        raise BenchError(f"divider: {error}") from None
    return {"ok": ok, "fin_ghz": slowest / 1e9, "delay_ps": worst_delay * 1e12}


def wake_phase(release, d1, falls, t_out):
    """The first stage-0 fall after the release against d1 of the releasing window, in output UI
    (> 0: late)."""
    d1 = _finite("d1 edges", d1)
    falls = _finite("stage 0 falls", falls)
    if not t_out > 0:
        raise ValueError(f"output period {t_out} is not positive")
    window = d1[d1 > release - t_out]
    first = falls[falls > release]
    if not window.size or not first.size:
        raise ValueError("no d1 edge or no stage 0 fall after the release")
    if window[0] > release + t_out:
        raise ValueError(f"d1 follows the release by {(window[0] - release) * 1e12:.0f} ps: not its window")
    return float((first[0] - window[0]) / t_out)


def frequency_course(falls, release, f_settled, group=WAKE_GROUP):
    """The free-running frequency against f_settled after the release: (t_ns after the release,
    ppm) for each run of `group` whole periods."""
    falls = _finite("stage 0 falls", falls)
    falls = falls[falls > release]
    if not f_settled > 0 or len(falls) < group + 1:
        raise ValueError(f"{len(falls)} stage 0 falls after the release, needs {group + 1}")
    course = []
    for k in range(0, len(falls) - group, group):
        a, b = falls[k], falls[k + group]
        course.append((float((a + b) / 2 - release) * 1e9, float((group / (b - a) / f_settled - 1) * 1e6)))
    return course


def cycle_errors(falls, release, f_settled, t_ref=T_REF, cycles=3, min_periods=WAKE_GROUP):
    """The mean frequency against f_settled over each of the first `cycles` reference cycles after
    the release, in ppm: whole periods between the first and last stage-0 fall inside each cycle.
    The last cycle may end early with the run."""
    falls = _finite("stage 0 falls", falls)
    if not f_settled > 0 or not t_ref > 0:
        raise ValueError(f"settled frequency {f_settled} or reference period {t_ref} is not positive")
    errors = []
    for k in range(cycles):
        inside = falls[(falls > release + k * t_ref) & (falls <= release + (k + 1) * t_ref)]
        if len(inside) < min_periods + 1:
            raise ValueError(f"{len(inside)} stage 0 falls in reference cycle {k + 1} after the release, "
                             f"needs {min_periods + 1}")
        periods = len(inside) - 1
        errors.append(float((periods / (inside[-1] - inside[0]) / f_settled - 1) * 1e6))
    return errors


def shortest_pulse(t, v, level, start):
    """The shortest high or low time of a clock after `start`, in s."""
    rise = measure.edges(t, v, level, rising=True)
    fall = measure.edges(t, v, level, rising=False)
    marks = np.sort(np.concatenate([rise[rise > start], fall[fall > start]]))
    if len(marks) < 3:
        raise ValueError(f"{len(marks)} edges after {start:.4g} s")
    return float(np.min(np.diff(marks)))


def standby_wake(deck, band, fine, f_settled_hz=None):
    """The core held in standby (ARM low: REL holds the ring through STOP), then ARM raised through
    kit inverters and the ring released by the next window; injection off, so that the free-running
    ring is seen. The wake error is against d1 of the releasing window, where the windows that follow
    pull stage 0's fall."""
    c = deck.c
    f_settled = f_settled_hz or N_DIV * FREF
    # the held ring draws only leakage, so VDDR and VDDP start where standby leaves them; started at
    # the running level, Cdp was still charging through Rp in the measured cycle (about 14 uA at tt)
    vddr = c.vdd - HELD_VDDR_DROP
    stop = WAKE_RELEASE + WAKE_AFTER
    arm = f"pwl(0 {c.vdd} {WAKE_ARM:.5e} {c.vdd} {WAKE_ARM + REF_RISE:.5e} 0)"
    # the divider stays in reset through standby, as the logic holds it, and is released on the
    # reference's falling edge after the wake; left running on a held clock it drew 42 uA (tt)
    rstb = f"pwl(0 {c.vdd} {WAKE_RST:.5e} {c.vdd} {WAKE_RST + REF_RISE:.5e} 0)"
    # the hold's own state: latch set, stage 0's OUTP high and OUTN low, the ring consistent after it
    ic = {"xcore.vddr": vddr, "xcore.vddp": vddr, "tie_hi": c.vdd, "tie_lo": 0.0,
          "xcore.xpulse.rl": c.vdd, "xcore.xpulse.rlb": 0.0, "xcore.rel": c.vdd,
          "xcore.relb": 0.0, "divrstb": 0.0}
    for k in range(4):
        ic[f"xcore.rp{k}"] = vddr if k % 2 == 0 else 0.0
        ic[f"xcore.rn{k}"] = vddr - ic[f"xcore.rp{k}"]
    # the off bits' mid nodes where a long standby leaves them; under uic they would start at 0 V
    ring = {f"{side}{k}": ic[f"xcore.r{side}{k}"] for k in range(4) for side in "pn"}
    codes = dict(zip([f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)],
                     bits(band, BAND_BITS) + bits(fine, FINE_BITS)))
    ic.update(bank_start(deck.cells(), "jw_ring", "xcore.xring", ring, codes))
    lines = (deck.common(f"standby and wake, band {band}, fine {fine}") + deck.reference(WAKE_REF_START)
             + deck.core(False, band, fine, 0, arm="arm", rstb="divrstb")
             + [f"Varm armgen 0 {arm}", "xarm 0 vddd armgen arm INVx1_ASAP7_75t_SL",
                f"Vrstb rstgen 0 {rstb}", "xrstb 0 vddd rstgen divrstb INVx1_ASAP7_75t_SL",
                ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ic.items())])
    vectors = (["v(xcore.rel)", f"v({D1_NODE})", "v(xcore.rp0)", "v(xcore.rn0)", "v(xcore.vddr)", "i(vdd)"]
               + [f"v({ph})" for ph in PHASE_NODES])
    w = deck.run(f"wake_b{band}_f{fine}", lines, stop, deck.tstep, vectors)
    t, half = w["time"], c.vdd / 2
    try:
        rel = measure.edges(t, w["v(xcore.rel)"], half, rising=False)
        rel = rel[rel > WAKE_ARM]
        if not rel.size:
            raise ValueError("REL never fell after ARM rose")
        release = float(rel[0])
        # stage 0 falls where its two nodes cross: the held P0 sits below VDDR/2
        falls = measure.edges(t, w["v(xcore.rp0)"] - w["v(xcore.rn0)"], 0.0, rising=False)
        d1 = measure.edges(t, w[f"v({D1_NODE})"], half, rising=True)
        t_out = 1 / f_settled
        phase = wake_phase(release, d1, falls, t_out)
        course = frequency_course(falls, release, f_settled)
        by_cycle = cycle_errors(falls, release, f_settled)
        held = (t > WAKE_ARM - T_REF) & (t < WAKE_ARM)
        standby = measure.power_mw(t, w["i(vdd)"], c.vdd, WAKE_ARM - T_REF, WAKE_ARM)
        running = measure.power_mw(t, w["i(vdd)"], c.vdd, t[-1] - T_REF, t[-1])
        pulse = min(shortest_pulse(t, w[f"v({ph})"], half, release) for ph in PHASE_NODES)
    except ValueError as error:
        raise BenchError(f"standby and wake: {error}") from None
    first_after = (t > release) & (t < release + 2e-9)
    return {"standby_power_mw": standby, "running_power_mw": running,
            "first_edge_error_ui": phase, "first_edge_error_deg": phase * 360.0,
            "vddr_standby_v": float(np.mean(w["v(xcore.vddr)"][held])),
            "vddr_after_release_v": float(np.mean(w["v(xcore.vddr)"][first_after])),
            "vddr_running_v": float(np.mean(w["v(xcore.vddr)"][t > t[-1] - T_REF])),
            "shortest_pulse_ps": pulse * 1e12, "freq_error_ppm": course,
            **{f"freq_error_ppm_cycle{k + 1}": error for k, error in enumerate(by_cycle)}}


# ---- all block runs at this corner, and the model fitted from them ----


def _detector(rows, own_offset, t_out, lsb):
    """The phase response's table, slope and zero, and the sampler's balance on the same axis."""
    phis = [row["phi"] for row in rows]
    removed = [row["removed"] for row in rows]
    try:
        table = prc_table(phis, removed)
        zero = prc_zero(phis, removed)
        late, early = prc_slopes(phis, removed, zero)
        beta = (late + early) / 2
        balance, spread = sampler_balance(phis, [row["lag"] for row in rows], own_offset, t_out, zero)
        delta = (balance - zero) * t_out
        budget = detector_budget_ps(N_DIV, lsb, t_out, beta)
        offset = code_offset_lsb(delta, N_DIV, lsb, t_out, beta)
    except ValueError as error:
        raise BenchError(f"phase response: {error}") from None
    # the sampler's own decisions in the transient must fall on the sides its balance says
    misses = sum(1 for row in rows if abs(row["phi"]) < 0.45 and abs(row["phi"] - balance) * t_out > 2e-12
                 and row["late"] != (row["phi"] > balance))
    return {"table": table, "zero": zero, "beta": beta, "beta_late": late, "beta_early": early,
            "balance": balance, "spread": spread, "delta": delta, "budget_ps": budget,
            "code_offset_lsb": offset, "misses": misses}


def block_runs(corner, workers=WORKERS, deck=None, null=None):
    """Every block run at this corner, side by side after the null. Returns the model's parameters
    and the figures to print. The loop bench passes its own deck and null search."""
    deck = deck or Deck(corner)
    null = null or find_null(deck)
    band, fine, vddr = null["band"], null["null"], null["vddr"]
    t_out = 1 / null["f_null_hz"]
    lsb = -null["slope_hz_per_code"] / null["f_null_hz"]
    if not lsb > 0:
        raise BenchError(f"the fine code's slope {null['slope_hz_per_code']:.4g} Hz a code is not negative")
    neighbour = band + 1 if band < BAND_MAX else band - 1
    # the residual run is the longest, so it starts first
    (skips, _), rows, late_first, early_first, step, edges, divider, wake, trim_delays = parallel([
        (residual.residual_run, deck, null),
        (phase_response, deck, band, fine, vddr),
        (sampler_offset, deck, band, fine, vddr, 1),
        (sampler_offset, deck, band, fine, vddr, 0),
        (free_run, deck, f"neighbour_band{neighbour}_fine{fine}", neighbour, fine, vddr),
        (edge_skews, deck, band, fine, vddr),
        (divider_counts, deck),
        (standby_wake, deck, band, fine, null["f_null_hz"]),
        (trim.trim_runs, deck, band, fine, null["vddp"])], workers)
    own = (late_first + early_first) / 2
    detector = _detector(rows, own, t_out, lsb)
    params = {
        "n_div": N_DIV, "fref_hz": FREF, "band": band, "null_fine": fine, "f_null_hz": null["f_null_hz"],
        "prc_ui": [float(v) for v in detector["table"]], "beta": detector["beta"], "lsb_ppm": lsb * 1e6,
        "band_step_lsb": abs(step["freq"] - null["f_null_hz"]) / abs(null["slope_hz_per_code"]),
        "sampler_offset_ui": detector["delta"] / t_out,
        "divider": divider, "edges": edges, "wake": {key: wake[key] for key in WAKE_KEYS},
        "residual_ps": skips["residual_ps"]}
    near = [row for row in rows if abs(row["phi"] - detector["zero"]) <= BALANCE_SPAN_UI]
    figures = {
        "band": band, "fine_null": fine, "f_null_ghz": null["f_null_hz"] / 1e9, "fine_lsb_ppm": lsb * 1e6,
        "band_step_lsb": params["band_step_lsb"],
        "beta": detector["beta"], "beta_late": detector["beta_late"], "beta_early": detector["beta_early"],
        "prc_zero_ps": detector["zero"] * t_out * 1e12,
        "sampler_balance_ps": detector["balance"] * t_out * 1e12,
        "delta_ps": detector["delta"] * 1e12, "detector_delta_ps": detector["delta"] * 1e12,
        "delta_budget_ps": detector["budget_ps"],
        "code_offset_lsb": detector["code_offset_lsb"],
        "sampler_own_offset_ps": own * 1e12, "sampler_hysteresis_ps": (late_first - early_first) * 1e12,
        "sampler_balance_spread_ps": detector["spread"] * t_out * 1e12,
        "sampler_sign_misses": detector["misses"],
        "sclk_after_d0_ps": float(np.mean([row["sclk_after_d0"] for row in near])) * 1e12}
    for name in ("up", "upb", "dn", "dnb"):
        figures[f"{name}_after_d1_ps"] = float(np.mean([row[f"{name}_after_d1"] for row in near])) * 1e12
    try:
        figures.update(trim.figures(trim_delays, deck.trim, detector["delta"]))
        params.update(trim.model_params(trim_delays, deck.trim, detector["delta"]))
    except ValueError as error:
        raise BenchError(f"trim: {error}") from None
    for j, value in enumerate(detector["table"]):
        figures[f"prc_ui_{j:02d}"] = value
    for key, value in sorted(divider.items()):
        figures[f"divider_{key}"] = value
    for key, value in sorted(edges.items()):
        figures[f"edges_{key}"] = value
    for key, value in sorted(wake.items()):
        if key != "freq_error_ppm":
            figures[f"wake_{key}"] = value
    figures.update(skips)
    return params, figures


def measure_blocks(corner, workers=WORKERS):
    """The model's parameters at this corner, from every block run."""
    return block_runs(corner, workers)[0]


def null_and_block_runs(deck, n_div=N_DIV, workers=WORKERS):
    """The null search and every block run on this deck, made once a sign-off run at each corner: the
    blocks and loop benches both need them, and the first of the two to start makes them (module
    shared). Returns the null search, the model's parameters, the figures to print and whether this
    bench made the runs (their CPU time is counted where they were made)."""
    def make():
        null = find_null(deck, n_div)
        params, figures = block_runs(deck.c, workers, deck, null)
        return {"null": null, "params": params, "figures": figures}

    runs, origin = shared.once(deck.c, f"null_and_blocks_n{n_div}", make)
    if origin is not None:
        print(f"note: the null search and the block runs are those of {origin['folder']} in this sign-off run "
              f"(the same netlist, header and step; {origin['core_minutes']:.1f} core minutes, counted there)")
    return runs["null"], runs["params"], runs["figures"], origin is None


def blocks_mode():
    deck = Deck(Corner.from_env())
    null, params, figures, made_here = null_and_block_runs(deck)
    for name, value in figures.items():
        measure.print_figure(name, value)
    try:
        shape = harmonic_fit(params["prc_ui"])
        model = Model.fit(params)
        sweep = relock_sweep(model)
        relock = relock_ns(model, sweep)
        bandwidth = skip_track_bw_mhz(model, SHIFT_TRK, DEC_TRK)
    except (ModelError, measure.NotSettled) as error:
        raise BenchError(f"model: {error}") from None
    if not (np.isfinite(sweep.root_side_ns) and np.isfinite(sweep.unstable_root_deg)):
        raise BenchError("model: no unstable root, or a start beside it that does not settle")

    # response shape: roots on the table's axis, the unstable one in [0, 360)
    measure.print_figure("prc_kick_ratio", shape.kick_ratio)
    measure.print_figure("prc_h2_ratio", shape.h2_ratio)
    measure.print_figure("prc_fit_rms_ui", shape.rms_ui)
    measure.print_figure("prc_stable_root_deg", shape.stable_root * 360.0)
    measure.print_figure("prc_unstable_root_deg", shape.unstable_root * 360.0)
    measure.print_figure("prc_unstable_root_wake_deg", sweep.unstable_root_deg)

    measure.print_figure("relock_ns", relock)
    measure.print_figure("relock_worst_error_deg", sweep.worst[1])
    measure.print_figure("relock_root_side_ns", sweep.root_side_ns)
    measure.print_figure("relock_blanking_cycles", sweep.blanking_cycles)
    measure.print_figure("relock_roots_in_span", len(sweep.roots_deg))
    for k, root in enumerate(sweep.roots_deg):
        measure.print_figure(f"relock_root_{k}_deg", root)
    measure.print_figure("track_bw_mhz", bandwidth)

    # the jitter estimate's runs are this bench's own, so they run beside the loop bench's tracking run
    ring, sampler, pulse, jitter_figures = jitter.jitter_runs(deck, null["band"], null["null"], null["vddr"],
                                                              null["vddp"])
    for name, value in jitter_figures.items():
        measure.print_figure(name if name.startswith("core_minutes") else f"jitter_{name}", value)
    try:
        dither = dither_series(model, SHIFT_TRK, DEC_TRK)
        noisy = dither_series(model, SHIFT_TRK, DEC_TRK, noise_ps=sampler * 1e12)
        jitter.print_estimate(ring, model.beta, model.fref, pulse, dither, noisy)
    except ModelError as error:
        raise BenchError(f"jitter: {error}") from None

    # cold starts of the logic around this corner's model, in Icarus beside the block runs' pool
    before = os.times()
    try:
        locked = logic.cold_starts(params, deck.c.name, deck.c.temp, deck.c.folder / "cold_starts")
    except logic.LogicError as error:
        raise BenchError(f"cold starts: {error}") from None
    after = os.times()
    measure.print_figure("cal_locked", locked)
    measure.print_figure("core_minutes_cold_starts", (after.children_user + after.children_system
                                                      - before.children_user - before.children_system) / 60)

    if made_here:
        for group, minutes in cost_groups(deck.cpu_seconds).items():
            measure.print_figure(f"core_minutes_{group}", minutes)


# each group's runs, by the start of their names; the rest go to other
COST_GROUPS = {"jitter": ("jitter_",), "null": ("band",), "band_step": ("neighbour",), "residual": ("residual",), "prc": ("prc",),
               "sampler": ("sampler",), "trim": ("trim_",), "wake": ("wake_",), "edges_divider": ("edges_", "divider")}


def cost_groups(cpu):
    """CPU minutes by group from {run name: CPU seconds}."""
    out = {group: 0.0 for group in COST_GROUPS}
    out["other"] = 0.0
    for name, seconds in cpu.items():
        group = next((group for group, starts in COST_GROUPS.items() if name.startswith(starts)), "other")
        out[group] += seconds / 60
    return out


if __name__ == "__main__":
    # JEWIL_PART=jitter runs the jitter estimate's runs alone, at the codes of JEWIL_JITTER_AT
    sys.exit(main(jitter.jitter_mode if os.environ.get("JEWIL_PART") == "jitter" else blocks_mode))
