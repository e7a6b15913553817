"""Bench loop: the two-run form, the model's settling run and two short transistor runs at its codes."""
import dataclasses
import os
import sys

import numpy as np

from model.common import ModelError
from model import settle
from model.fit import Model
from model.prc import PRC_POINTS
from model.step import FREQ_STEP_CYCLES, PHASE_STEP_CYCLES, freq_step_shift_ui

from . import blocks, cosim, measure, residual
from .deck import (BAND_BITS, D1_NODE, FINE_BITS, FINE_MAX, FREE_SETTLE, FREF, N_DIV, PHASE_NODES, REF_RISE,
                   T_REF, TRIM_BITS, TRIM_MID, BenchError, Corner, Deck, bits, find_null, main, parallel)

TRIM_MAX = 2**TRIM_BITS - 1
SKIP_K = 8  # one window in K skipped
PRESET_OFFSET_LSB = 8  # the settling run starts this far above the null
PHASE_ERROR_DEG = 90.0  # stage 0's fall this late of d1 at the first window
START_TOLERANCE_DEG = 10.0
WORKERS = 3  # block runs side by side; the frozen run takes one more core

# check run: the logic through d_cosim, started off the settled fine code with skips at its third and
# seventh windows, so that two class S decisions fall inside ten reference cycles
CHECK_CYCLES = 10
CHECK_OFFSET_LSB = 4

# frozen run: windows from a 90 degree start at the settled codes, then after a +4 LSB code step.
# The cycles from IN_LOCK_FROM to the step are one whole skip period, so the spur at fref/K is coherent.
STEP_PHASE_CYCLES, STEP_FREQ_CYCLES, STEP_LSB = 16, 8, 4
IN_LOCK_FROM = STEP_PHASE_CYCLES - SKIP_K
FROZEN_FIRST_SKIP = 3
LEAD_PERIODS = 16  # skip periods the model runs at the settled code before its code step

PRESET_STOP = FREE_SETTLE + 3.0e-9
CHECK_VECTORS = (["v(refsrc)", "v(clkref)", "v(injen)", "v(xcore.rp0)", f"v({D1_NODE})", "v(xcore.vddr)",
                  "v(ph0)"])
STEP_VECTORS = (["v(refsrc)", "v(xcore.rp0)", f"v({D1_NODE})", "v(xcore.vddr)", "v(xcore.vddp)", "v(xcore.up)",
                 "v(xcore.dn)", "v(injen)", "i(vdd)"] + [f"v({ph})" for ph in PHASE_NODES])


# ---- skip pattern

@dataclasses.dataclass(frozen=True)
class Skips:
    """Window w is skipped when w = first (mod k); windows count from a run's first reference edge."""
    k: int
    first: int

    def __post_init__(self):
        if not isinstance(self.k, int) or isinstance(self.k, bool) or self.k < 3:
            raise ValueError(f"a skip period of {self.k!r}: never two skips in a row needs k >= 3")
        if not isinstance(self.first, int) or isinstance(self.first, bool) or not 0 <= self.first < self.k:
            raise ValueError(f"the first skip {self.first!r} is not a window of the period 0..{self.k - 1}")

    def __contains__(self, window):
        return (window - self.first) % self.k == 0

    def windows(self, count):
        return [w for w in range(count) if w in self]


CHECK_SKIPS = Skips(4, 2)
# The bench top holds the logic in reset until clk_ref's second rising edge, and in the deck the
# bridge's start gives clk_ref one rising edge at time zero, so the first decision edge falls in
# window 0 (sign-off sim of the loop bench at tt, the check run's trace).
RESET_CYCLES = 1


def skip_phase(skips):
    """The logic's skip phase preset that skips skips' windows: its first decision edge falls in
    window RESET_CYCLES - 1, and the window after decision edge e is skipped when preset + e is
    k - 1 (mod k)."""
    return (skips.k - 1 - (skips.first - RESET_CYCLES)) % skips.k


def injen_lines(t0, skips, windows, vdd):
    """INJEN from the bench's own source through a kit inverter, as in the residual run: low for each
    skipped window of the run, switching in the middle of REF's low half before and after it."""
    if windows < 1:
        raise ValueError(f"{windows} windows")
    points = [(0.0, 0.0)]  # the inverter's input: high while INJEN is low
    for w in skips.windows(windows):
        down, up = t0 + w * T_REF - T_REF / 4, t0 + w * T_REF + 3 * T_REF / 4
        if down <= points[-1][0]:
            raise ValueError(f"skipped window {w} starts at {down * 1e9:.2f} ns, before the run's first reference edge")
        points += [(down, 0.0), (down + 20e-12, vdd), (up, vdd), (up + 20e-12, 0.0)]
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return [f"Vinj injgen 0 pwl({pwl})", "xinj 0 vddd injgen injen INVx1_ASAP7_75t_SL"]


def skipped_windows(t, injen, ref, vdd):
    """The windows whose reference edge meets INJEN low: indices into ref."""
    return [k for k, r in enumerate(ref) if np.interp(r + REF_RISE, t, injen) < vdd / 2]


# ---- the model's windows with skips

def skip_trace(model, phi0, first, last, fine, skips, step_lsb=0, step_at=None, code_share=0.5):
    """phi at windows first..last with tracking frozen at `fine`; a skipped window removes nothing.
    The code steps by step_lsb on the falling edge of cycle step_at, so code_share of that interval
    runs on the new code."""
    before = model.tuning.slip_ui(fine)
    after = model.tuning.slip_ui(fine + step_lsb)
    phi = np.empty(last - first + 1)
    phi[0] = phi0
    for j, w in enumerate(range(first, last)):
        if step_at is None or w < step_at:
            slip = before
        elif w == step_at:
            slip = (1 - code_share) * before + code_share * after
        else:
            slip = after
        removed = 0.0 if w in skips else model.prc(phi[j])
        phi[j + 1] = phi[j] + slip - removed
    return phi


def _wrap(phi):
    return (np.asarray(phi, float) + 0.5) % 1.0 - 0.5


def _trace(name, values, least):
    v = np.asarray(values, float)
    if v.ndim != 1 or v.size < least or not np.all(np.isfinite(v)):
        raise ValueError(f"{name}: {least} or more finite phases needed")
    return v


def phase_step_err_pct(model, fine, phis, skips):
    """100 max|phi_tr - phi_model| / |phi_0| over the windows from a phase step at a frozen code, the
    model started at the transistors' first phase and skipping the same windows. phi_0 is that
    start's distance from the model's settled phase at the code."""
    measured = _trace("phase step", phis, PHASE_STEP_CYCLES)
    settled = model.prc.fixed_point(model.tuning.slip_ui(fine))
    size = abs(float(_wrap(measured[0] - settled)))
    if size < 1.0 / PRC_POINTS:
        raise ValueError(f"a phase step of {size:.4f} UI is too small to judge the response by")
    modelled = skip_trace(model, measured[0], 0, measured.size - 1, fine, skips)
    return 100.0 * float(np.max(np.abs(_wrap(measured - modelled)))) / size


def freq_step_model(model, fine, step_at, windows, step_lsb, skips):
    """The model's phase at windows step_at.. after a code step at step_at, against its phase there;
    before the step it has run LEAD_PERIODS skip periods at `fine` from its settled phase."""
    first = step_at - LEAD_PERIODS * skips.k
    settled = model.prc.fixed_point(model.tuning.slip_ui(fine))
    phi = skip_trace(model, settled, first, step_at + windows - 1, fine, skips, step_lsb, step_at)
    return phi[step_at - first:] - phi[step_at - first]


def freq_step_err_pct(model, fine, phis, step_at, step_lsb, skips):
    """100 max|dphi_tr - dphi_model| / |step N lsb / beta| over the windows from the code step on,
    each side's phase against its own at the step."""
    measured = _trace("frequency step", phis, FREQ_STEP_CYCLES)
    if step_lsb == 0:
        raise ValueError("no frequency step")
    modelled = freq_step_model(model, fine, step_at, measured.size, step_lsb, skips)
    shift = abs(freq_step_shift_ui(model, step_lsb))
    return 100.0 * float(np.max(np.abs(_wrap((measured - measured[0]) - modelled)))) / shift


# ---- spectrum

def spur_fref_k_dbc(t, waves, t0, t1, fref, n, k):
    """The skip pattern's spur: each phase's worse sideband at +-fref/k against its carrier, over a
    whole number of skip periods; returns (worst dBc, its phase, [each phase's])."""
    if not len(waves):
        raise ValueError("no phase to measure")
    spurs = [max(measure.spur_sidebands(t, v, t0, t1, fref / k, n * k, min_cycles=1)[:2]) for v in waves]
    worst = int(np.argmax(spurs))
    return spurs[worst], worst, spurs


# ---- the check run's judgement

def check_rows(trace, ref, cycles):
    """The logic's trace line of each reference cycle (at the falling edge inside it), or None."""
    rows = []
    for k in range(cycles):
        inside = [row for row in trace if ref[k] < row["t"] * 1e-9 < ref[k + 1]]
        if len(inside) > 1:
            raise ValueError(f"cycle {k} holds {len(inside)} trace lines, not one")
        rows.append(inside[0] if inside else None)
    return rows


def ring_code_changes(trace, band, fine):
    """The times (s) of the logic's trace lines whose band or fine code differs from the line before
    (from band and fine, the presets, for the first): the edges at which the ring's codes change.
    The trim and the skips do not reach the ring."""
    changes, codes = [], (band, fine)
    for row in trace:
        if (row["band"], row["fine"]) != codes:
            changes.append(row["t"] * 1e-9)
            codes = (row["band"], row["fine"])
    return changes


def judge_check(phis, removed, counts, rows, skipped, skips, start_fine, settled_fine, model, n, code_share=0.5):
    """The check run: every cycle holds n phase-0 periods, the planned windows were skipped, each
    class S decision moved fine toward the settled code, the phase jumped over each skip and the
    window after it corrected the phase as the model says (the same sign, at least half as far).
    phis: phase at each window; removed: the phase each window removed; rows: the logic's trace line
    of each cycle (vote, fine, cls), None in a reset cycle.
    Returns (reasons, figures)."""
    phis = _trace("check run phases", phis, 3)
    removed = _trace("check run corrections", removed, len(phis))
    counts = np.asarray(counts)
    windows = len(phis)
    if len(rows) < windows or len(counts) < windows:
        raise ValueError(f"{len(rows)} trace lines and {len(counts)} counts for {windows} windows")
    reasons = []
    if np.any(counts[:windows] != n):
        reasons.append(f"the cycles hold {[int(c) for c in counts[:windows]]} phase-0 periods, not {n} each")
    planned = skips.windows(windows)
    if list(skipped) != planned:
        reasons.append(f"windows {list(skipped)} were skipped, not {planned}")

    # codes: the one leaving the logic at each cycle's falling edge; the logic's reset cycles
    # take no decision and hold the preset
    fines, code = [], start_fine
    for k, row in enumerate(rows[:windows]):
        if row is None and k >= RESET_CYCLES - 1:
            raise ValueError(f"cycle {k} has no trace line")
        code = code if row is None else int(row["fine"])
        fines.append(code)
    class_s = [k for k, row in enumerate(rows[:windows]) if row is not None and row["cls"] == "S"]
    if class_s != [w + 1 for w in planned if w + 1 < windows]:
        reasons.append(f"class S decisions at windows {class_s}, not after the skips {planned}")
    toward = 0
    for k in class_s:
        before = fines[k - 1] if k else start_fine
        if abs(fines[k] - settled_fine) < abs(before - settled_fine):
            toward += 1
        else:
            reasons.append(f"the class S decision at window {k} (late = {rows[k]['vote']}) took fine from "
                           f"{before} to {fines[k]}, not toward {settled_fine}")
    if len(class_s) < 2:
        reasons.append(f"{len(class_s)} class S decisions, fewer than 2")

    # the phase over each skip and the window after it, against the model from the same phase
    def slip(k):
        before = fines[k - 1] if k else start_fine
        return ((1 - code_share) * model.tuning.slip_ui(before) + code_share * model.tuning.slip_ui(fines[k]))

    jumps, pulls = [], []
    for w in planned:
        if w + 2 >= windows:
            continue
        jump, want_jump = phis[w + 1] - phis[w], slip(w)
        pull, want_pull = removed[w + 1], model.prc(phis[w + 1])
        jumps.append((jump, want_jump))
        pulls.append((pull, want_pull))
        for name, got, want in (("skip moved the phase", jump, want_jump),
                                ("next window removed", pull, want_pull)):
            if np.sign(got) != np.sign(want) or abs(got) < abs(want) / 2:
                reasons.append(f"window {w}'s {name} {got:+.5f} UI, the model {want:+.5f} UI")
    if not jumps:
        reasons.append("no skip with two windows after it: no correction to judge")
    ui_ps = model.ui_s * 1e12
    figures = {"check_class_s_decisions": len(class_s), "check_class_s_toward": toward,
               "check_fine_start": start_fine, "check_fine_end": fines[-1],
               "check_counts_min": int(np.min(counts[:windows])), "check_counts_max": int(np.max(counts[:windows]))}
    for j, ((jump, want_jump), (pull, want_pull)) in enumerate(zip(jumps, pulls)):
        figures.update({f"check_skip{j}_jump_ps": jump * ui_ps, f"check_skip{j}_jump_model_ps": want_jump * ui_ps,
                        f"check_skip{j}_removed_ps": pull * ui_ps,
                        f"check_skip{j}_removed_model_ps": want_pull * ui_ps})
    return reasons, figures


def in_lock_checks(frozen, model, fine, n):
    """The frozen run's cycles from IN_LOCK_FROM on hold n phase-0 periods each, and the code step
    moves the phase the way the model with the same skips does, towards a settled shift."""
    phis, counts = frozen["phis"], np.asarray(frozen["counts"])[IN_LOCK_FROM:]
    shift = np.array(phis[STEP_PHASE_CYCLES:]) - phis[STEP_PHASE_CYCLES]
    skips = Skips(SKIP_K, FROZEN_FIRST_SKIP)
    want = freq_step_model(model, fine, STEP_PHASE_CYCLES, len(shift), STEP_LSB, skips)[-1]
    reasons = []
    if len(counts) < SKIP_K or np.any(counts != n):
        reasons.append(f"transistor cycles in lock hold {sorted(set(int(c) for c in counts))} phase-0 periods, "
                       f"not {n} in each of {len(counts)}")
    if np.sign(shift[-1]) != np.sign(want) or abs(shift[-1]) < abs(want) / 2:
        reasons.append(f"the code step moved the phase {shift[-1]:+.4f} UI, the model {want:+.4f} UI")
    if abs(shift[-1] - shift[-2]) > abs(shift[1] - shift[0]):
        reasons.append("after the code step the phase still moves as fast as at first: no correction")
    return reasons


# ---- the decks

class Loop(Deck):
    """The loop deck's two transistor runs at the model's settled codes."""

    def __init__(self, corner, n_div=N_DIV):
        super().__init__(corner)
        self.n_div = n_div
        self.t_out = T_REF / n_div

    def aim(self, name, lines, lag, phase_deg):
        """The first reference edge's time that puts stage 0's fall phase_deg late of d1 at the first
        window, from a run of the same deck with the reference held off."""
        if not 10e-12 < lag < 0.5e-9:
            raise BenchError(f"d1 follows the reference by {lag * 1e12:.1f} ps, not a stage or two")
        w = self.run(name, lines, PRESET_STOP, self.tstep, ["v(xcore.rp0)", "v(xcore.vddr)"])
        level = float(np.mean(w["v(xcore.vddr)"])) / 2
        falls = measure.edges(w["time"], w["v(xcore.rp0)"], level, rising=False)
        falls = falls[falls > FREE_SETTLE]
        if len(falls) < 3:
            raise BenchError(f"{name} run: {len(falls)} falls of stage 0 after {FREE_SETTLE * 1e9:.1f} ns")
        t_d1 = falls[-1] - phase_deg / 360 * float(np.mean(np.diff(falls)))
        return t_d1 - lag - REF_RISE / 2

    def logic_deck(self, folder_name, title, band, fine, trim, vddr, vddp, t0, **config):
        """The core with jw_track through d_cosim (configured as cosim.compile's keywords), run in
        folder_name, or in aim_<folder_name> for the aiming run (t0 >= 1)."""
        folder = self.c.folder / (folder_name if t0 < 1 else f"aim_{folder_name}")
        folder.mkdir(exist_ok=True)
        try:
            vvp = cosim.compile(folder, band, fine, preset_trim=trim, **config)
            logic = cosim.lines(vvp, "clkref", "bblate", [f"b{k}" for k in range(BAND_BITS)],
                                [f"f{k}" for k in range(FINE_BITS)], "injen", "vddd", "0",
                                trim_nodes=[f"t{k}" for k in range(TRIM_BITS)], relative=True)
        except cosim.CosimError as error:
            raise BenchError(f"{folder.name} run: {error}") from None
        return (self.common(f"{title}, band {band}, fine {fine}, trim {trim}") + self.reference(t0)
                + self.core(True, n_div=self.n_div) + logic + [self.initial(vddr, vddp, band, fine)])

    def check_deck(self, band, fine, trim, vddr, vddp, t0):
        # the acquisition gear throughout (1 LSB a class S decision) and no offset search, so the
        # trim starts where the model settled it
        return self.logic_deck("check", "check run", band, fine, trim, vddr, vddp, t0, acq_s=CHECK_CYCLES,
                               shift_acq=0, skip_phase=skip_phase(CHECK_SKIPS), k=CHECK_SKIPS.k, ofs_acq=0)

    def closed_deck(self, band, fine, trim, vddr, vddp, t0, cycles):
        # the settling run's schedule: the offset search, then both loops in the two gears
        return self.logic_deck("closed", f"closed loop, {cycles} cycles", band, fine, trim, vddr, vddp, t0,
                               acq_s=settle.ACQ_DECISIONS, shift_acq=settle.SHIFT_ACQ,
                               shift_trk=settle.SHIFT_TRK, dec_m=settle.DEC_TRK, skip_phase=0, k=SKIP_K,
                               ofs_acq=cosim.OFS_ACQ_MAX)

    def run_closed(self, band, fine, trim, vddr, vddp, lag, cycles):
        """Both loops on transistors for `cycles` reference cycles from the settling run's start; the
        logic's trace, one row a decision edge."""
        t0 = self.aim("aim_closed", self.closed_deck(band, fine, trim, vddr, vddp, 1.0, cycles), lag,
                      PHASE_ERROR_DEG)
        self.run("closed", self.closed_deck(band, fine, trim, vddr, vddp, t0, cycles),
                 t0 + cycles * T_REF + 0.3e-9, self.tstep, CHECK_VECTORS)
        try:
            rows = cosim.read_trace((self.c.folder / "closed" / "run.log").read_text())
        except cosim.CosimError as error:
            raise BenchError(f"closed run: {error}") from None
        if len(rows) < cycles - 1:
            raise BenchError(f"closed run: {len(rows)} decision edges in {cycles} reference cycles")
        return rows

    def run_check(self, band, fine, trim, vddr, vddp, lag, phase_deg):
        """CHECK_CYCLES reference cycles of the core with the logic, started at phase_deg."""
        t0 = self.aim("aim_check", self.check_deck(band, fine, trim, vddr, vddp, 1.0), lag, phase_deg)
        lines = self.check_deck(band, fine, trim, vddr, vddp, t0)
        w = self.run("check", lines, t0 + CHECK_CYCLES * T_REF + 0.3e-9, self.tstep, CHECK_VECTORS)
        try:
            trace = cosim.read_trace((self.c.folder / "check" / "run.log").read_text())
        except cosim.CosimError as error:
            raise BenchError(f"check run: {error}") from None
        t, half = w["time"], self.c.vdd / 2
        level = float(np.mean(w["v(xcore.vddr)"][t > t0 - 2e-9])) / 2
        ref = measure.edges(t, w["v(refsrc)"], half, rising=True)
        ref = ref[ref > t0 - REF_RISE]
        if len(ref) < CHECK_CYCLES:
            raise BenchError(f"check run: {len(ref)} reference edges, fewer than {CHECK_CYCLES}")
        skipped = skipped_windows(t, w["v(injen)"], ref[:CHECK_CYCLES - 1], self.c.vdd)
        try:
            changes = ring_code_changes(trace, band, fine)
            phis, removed, counts, d1_shift = self.window_phases(w, t0, ref, CHECK_CYCLES - 1, level, skipped,
                                                                 changes)
            rows = check_rows(trace, np.append(ref, np.inf), CHECK_CYCLES - 1)
        except ValueError as error:
            raise BenchError(f"check run: {error}") from None
        return {"phis": phis, "removed": removed, "counts": counts, "rows": rows, "t0": t0, "skipped": skipped,
                "d1_shift": d1_shift}

    def window_phases(self, w, t0, ref, windows, level, skipped, changes=()):
        """phi at each window (stage 0's fall against d1), the phase-0 count of each cycle, and the
        skipped windows' d1 against the injected ones' (s). Every window is referred to its reference
        edge plus the injected windows' median lag to d1, because d1 comes early in a skipped window
        (its stopped gate chains load the tap less) while the ring does not move with it. No window's
        fit reaches across one of `changes`, the times at which the ring's codes change."""
        t, half = w["time"], self.c.vdd / 2
        falls = measure.edges(t, w["v(xcore.rp0)"], level, rising=False)
        d1 = measure.edges(t, w[f"v({D1_NODE})"], half, rising=True)
        d1 = d1[d1 > t0]
        if len(d1) < windows + 1 or len(ref) < windows + 1:
            raise ValueError(f"{len(d1)} windows and {len(ref)} reference edges, fewer than {windows + 1}")
        marks, d1_shift = residual.window_times(ref[:windows + 1], d1[:windows + 1], skipped)
        phis, removed = [], []
        for k in range(windows):
            lo, hi = residual.window_span(marks, k, t0, self.t_out, changes, None)
            phi, gone = blocks.window_response(falls, marks[k], lo, hi, self.t_out)
            phis.append(phi)
            removed.append(gone)
        ph0 = measure.edges(t, w["v(ph0)"], half, rising=True)
        counts = np.asarray(measure.ref_cycles(ref[:windows + 1], ph0, self.n_div)["count"])
        return phis, removed, counts, d1_shift

    def frozen_deck(self, band, fine, trim, vddr, vddp, t0, t_step):
        """Tracking frozen at the settled codes: fine and trim from tie cells, INJEN low one window
        in SKIP_K, and the fine bits that differ at fine + STEP_LSB driven through kit inverters,
        which step on clk_ref's falling edge at t_step."""
        stepped = fine + STEP_LSB
        if stepped > FINE_MAX:
            raise BenchError(f"the stepped fine code {stepped} is off the bank")
        core = self.core(False, band, fine, 1, self.n_div, trim=trim)
        ports = core[0].split()
        ports[4] = "injen"  # xcore's ports: supplies, REF, INJEN, ARM, OE, DIVRSTB, B0..B4, F0..
        before, after = bits(fine, FINE_BITS), bits(stepped, FINE_BITS)
        drivers, starts = [], []
        for k in range(FINE_BITS):
            if before[k] == after[k]:
                continue
            low, high = ("{vdd}", 0) if after[k] else (0, "{vdd}")  # the kit inverter turns it over
            drivers += [f"Vstep{k} stepgen{k} 0 pwl(0 {low} {t_step:.6e} {low} {t_step + 20e-12:.6e} {high})",
                        f"xstep{k} 0 vddd stepgen{k} fstep{k} INVx2_ASAP7_75t_SL"]
            ports[13 + k] = f"fstep{k}"
            starts.append(f"v(fstep{k})={self.c.vdd * before[k]:.4f}")
        core[0] = " ".join(ports)
        windows = STEP_PHASE_CYCLES + STEP_FREQ_CYCLES
        skips = injen_lines(t0, Skips(SKIP_K, FROZEN_FIRST_SKIP), windows, self.c.vdd)
        starts.append(f"v(injen)={self.c.vdd:.4f}")
        return (self.common(f"tracking frozen, band {band}, fine {fine} then {stepped}, trim {trim}")
                + self.reference(t0) + core + drivers + skips
                + [self.initial(vddr, vddp, band, fine) + " " + " ".join(starts)])

    def run_frozen(self, band, fine, trim, vddr, vddp, lag):
        """The frozen deck: phi at every window, STEP_PHASE_CYCLES from the 90 degree start, then
        STEP_FREQ_CYCLES from the window whose falling edge steps the code; the phase-0 count of every
        reference cycle; and the in-lock figures of the skip period before the step."""
        t0 = self.aim("aim_frozen", self.frozen_deck(band, fine, trim, vddr, vddp, 1.0, 1.0), lag, PHASE_ERROR_DEG)
        windows = STEP_PHASE_CYCLES + STEP_FREQ_CYCLES
        t_step = t0 + STEP_PHASE_CYCLES * T_REF + T_REF / 2
        w = self.run("frozen", self.frozen_deck(band, fine, trim, vddr, vddp, t0, t_step),
                     t0 + windows * T_REF + 0.3e-9, self.tstep, STEP_VECTORS)
        t, half = w["time"], self.c.vdd / 2
        level = float(np.mean(w["v(xcore.vddr)"][t > t0 - 2e-9])) / 2
        ref = measure.edges(t, w["v(refsrc)"], half, rising=True)
        ref = ref[ref > t0 - REF_RISE]
        skipped = skipped_windows(t, w["v(injen)"], ref[:windows], self.c.vdd)
        if skipped != Skips(SKIP_K, FROZEN_FIRST_SKIP).windows(windows):
            raise BenchError(f"frozen run: windows {skipped} were skipped, not "
                             f"{Skips(SKIP_K, FROZEN_FIRST_SKIP).windows(windows)}")
        try:
            phis, _, counts, d1_shift = self.window_phases(w, t0, ref, windows, level, skipped, [t_step])
        except ValueError as error:
            raise BenchError(f"frozen run: {error}") from None

        # in lock at the null, one skip period before the step
        span = ref[IN_LOCK_FROM:STEP_PHASE_CYCLES + 1]
        t0_lock, t1_lock = span[0], span[-1]
        up = measure.edges(t, w["v(xcore.up)"], half, rising=True)
        dn = measure.edges(t, w["v(xcore.dn)"], half, rising=False)
        a = float(np.median([u - ref[np.searchsorted(ref, u) - 1] for u in up if u > ref[0]]))
        b = float(np.median([d - ref[np.searchsorted(ref, d) - 1] for d in dn if d > ref[0]]))
        ph0 = measure.edges(t, w["v(ph0)"], half, rising=True)
        rises = [measure.edges(t, w[f"v({ph})"], half, rising=True) for ph in PHASE_NODES]
        falls_ph = [measure.edges(t, w[f"v({ph})"], half, rising=False) for ph in PHASE_NODES]
        rises = [r[(r >= t0_lock) & (r < t1_lock)] for r in rises]
        falls_ph = [f[(f >= t0_lock) & (f < t1_lock)] for f in falls_ph]
        waves = [w[f"v({ph})"] for ph in PHASE_NODES]
        sel = (t >= t0_lock) & (t < t1_lock)
        try:
            locked_figures = {
                "spe_ps": measure.spe_ps(span, ph0, self.n_div, a, b)[0],
                "spe_signed_ps": measure.spe_signed_ps(span, ph0, self.n_div, a, b),
                "spur_dbc": measure.spur_worst_dbc(t, waves, t0_lock, t1_lock, FREF, self.n_div)[0],
                "spur_fref_k_dbc": spur_fref_k_dbc(t, waves, t0_lock, t1_lock, FREF, self.n_div, SKIP_K)[0],
                "dj_pp_ps": measure.dj_pp_ps(rises, self.t_out)[0]}
            figures = {
                "free_period_error_ppm": measure.free_period_error_ppm(span, ph0, self.n_div, a, b),
                "power_mw": measure.power_mw(t, w["i(vdd)"], np.full_like(t, self.c.vdd), t0_lock, t1_lock),
                "spacing_err_ps_nominal": measure.spacing_static_ps(rises, self.t_out)[0],
                "duty_err_pct_nominal": measure.duty_static_pct(rises, falls_ph, self.t_out)[0],
                "vddp_drop_mv": float(np.mean(w["v(xcore.vddr)"][sel] - w["v(xcore.vddp)"][sel])) * 1e3}
        except ValueError as error:
            raise BenchError(f"frozen run: {error}") from None
        figures["frozen_skip_d1_shift_ps"] = d1_shift * 1e12
        return {"phis": phis, "counts": counts, "locked_figures": locked_figures, "figures": figures}


# ---- the settling run on the model

# the logic as the closed deck configures it: the offset search, then both loops in the two gears
SETTLING_LOGIC = {"acq_s": settle.ACQ_DECISIONS, "shift_acq": settle.SHIFT_ACQ, "shift_trk": settle.SHIFT_TRK,
                  "dec_m": settle.DEC_TRK, "skip_phase": 0, "k": SKIP_K, "ofs_acq": cosim.OFS_ACQ_MAX}


def settling_run(model):
    """The model fitted at this corner with the bench top's twin configured as SETTLING_LOGIC, from the
    null + 8 LSB, the trim at mid-code and a 90 degree error, to the lock rule over its last 16 class S
    decisions. It runs noiseless and with the sampler's noise, and both must lock; the codes are the
    noisy run's. The same gears with the offset loop held at mid-code give an SPE that is printed and
    not judged. Returns the noisy run with the verdict and reasons of both, and the figures."""
    start = {"start_trim": TRIM_MID, "preset_lsb": PRESET_OFFSET_LSB, "phase_error_deg": PHASE_ERROR_DEG}
    try:
        judged = settle.judge(model, SETTLING_LOGIC, **start)
        held = settle.held(model, SETTLING_LOGIC, **start)
    except ModelError as error:
        raise BenchError(f"settling run (model): {error}") from None
    noisy, noiseless = judged.noisy, judged.noiseless
    figures = {"model_locked": judged.locked, "model_noiseless_locked": noiseless.locked,
               "model_noise_locked": noisy.locked, "model_noise_ps": settle.NOISE_PS,
               "model_margin_lsb": judged.margin_lsb, "model_noiseless_margin_lsb": noiseless.margin_lsb,
               "model_noise_margin_lsb": noisy.margin_lsb,
               "model_noiseless_fine_offset_lsb": noiseless.fine_offset_lsb,
               "model_noise_fine_offset_lsb": noisy.fine_offset_lsb,
               "settled_fine": noisy.fine, "settled_trim": noisy.trim, "settling_cycles": noisy.cycles,
               "model_spe_ps": noisy.spe_ps, "model_spe_signed_ps": noisy.spe_signed_ps,
               "model_noiseless_spe_ps": noiseless.spe_ps, "model_spe_trim_mid_ps": held.spe_ps,
               "model_spe_trim_mid_signed_ps": held.spe_signed_ps}
    if np.isfinite(noisy.fine_settle_cycle):
        figures["model_fine_settle_cycle"] = noisy.fine_settle_cycle
    else:
        print("note: the settling run's fine code never stays within 2 LSB of the null")
    figures.update({f"model_lock_{key}": value for key, value in noisy.counts.items()})
    figures.update({f"model_noiseless_lock_{key}": value for key, value in noiseless.counts.items()})
    for name, value in SETTLING_LOGIC.items():
        print(f"note: settling run's logic {name} = {value}")
    return dataclasses.replace(noisy, locked=judged.locked, reasons=judged.reasons), figures


# ---- the bench

def core_minutes(cpu):
    """CPU minutes by group: the null's runs, the check run, the frozen run, and the block runs."""
    groups = {"null": lambda name: name.startswith("band"),
              "check": lambda name: name in ("aim_check", "check"),
              "frozen": lambda name: name in ("aim_frozen", "frozen")}
    out = {group: sum(s for name, s in cpu.items() if test(name)) / 60 for group, test in groups.items()}
    out["blocks"] = sum(s for name, s in cpu.items() if not any(test(name) for test in groups.values())) / 60
    out["total"] = sum(cpu.values()) / 60
    return out


def loop_mode():
    bench = Loop(Corner.from_env())
    n_div = bench.n_div
    null_search = find_null(bench, n_div)
    band, null = null_search["band"], null_search["null"]
    vddr, vddp, lag = null_search["vddr"], null_search["vddp"], null_search["lag"]
    print(f"note: loop form two-run, N = {n_div}")
    print(f"n_div = {n_div}")
    print(f"band = {band}")
    print(f"fine_null = {null}")
    measure.print_figure("fine_lsb_ppm", -null_search["slope_hz_per_code"] / (n_div * FREF) * 1e6)
    measure.print_figure("free_run_null_ghz", null_search["f_null_hz"] / 1e9)
    measure.print_figure("free_run_drift_ppm", null_search["drift_ppm"])
    measure.print_figure("vddr_v", vddr)

    # The frozen run needs only the null, so it runs beside the block runs, the settling run and the
    # check run: after the settling run, at the settled codes, it would add its whole length to the ff
    # corner's wall time. The trim does not reach the ring, so only the fine code differs from the
    # settled one.
    def settle_and_check():
        params, block_figures = blocks.block_runs(bench.c, WORKERS, bench, null_search)
        try:
            model = Model.fit(params)
        except (ValueError, ModelError) as error:
            raise BenchError(f"model: {error}") from None
        settled, settled_figures = settling_run(model)
        check_fine = settled.fine + CHECK_OFFSET_LSB
        if not (0 <= settled.fine and check_fine <= FINE_MAX and 0 <= settled.trim <= TRIM_MAX):
            raise BenchError(f"the settled codes (fine {settled.fine}, trim {settled.trim}) leave no room for "
                             f"the check run")
        check_start = model.prc.fixed_point(model.tuning.slip_ui(check_fine)) * 360
        check = bench.run_check(band, check_fine, settled.trim, vddr, vddp, lag, check_start)
        return params, block_figures, model, settled, settled_figures, check_fine, check_start, check

    settled_run, frozen = parallel([(settle_and_check,),
                                    (bench.run_frozen, band, null, TRIM_MID, vddr, vddp, lag)], 2)
    params, block_figures, model, settled, settled_figures, check_fine, check_start, check = settled_run
    for name in ("beta", "delta_ps", "code_offset_lsb", "residual_ps", "trim_step_ps", "trim_range_ps"):
        if name in block_figures:
            measure.print_figure(f"blocks_{name}", block_figures[name])
    measure.print_figure("model_trim_step_ps", params["trim_step_ps"])
    for name, value in settled_figures.items():
        measure.print_figure(name, value)
    model_locked, fine = settled.locked, settled.fine

    # the check run's judgement
    try:
        check_reasons, check_figures = judge_check(check["phis"], check["removed"], check["counts"], check["rows"],
                                                   check["skipped"],
                                                 CHECK_SKIPS, check_fine, fine, model, n_div)
    except ValueError as error:
        raise BenchError(f"check run: {error}") from None
    check_figures["check_start_deg"] = (check["phis"][0] - model.prc.zero) * 360
    check_figures["check_skip_d1_shift_ps"] = check["d1_shift"] * 1e12
    check_figures["check_start_model_deg"] = check_start - model.prc.zero * 360

    # the frozen run against the model with the same skips
    phis, skips = frozen["phis"], Skips(SKIP_K, FROZEN_FIRST_SKIP)
    try:
        step_figures = {
            "phase_step_start_deg": (phis[0] - model.prc.zero) * 360,
            "phase_step_err_pct": phase_step_err_pct(model, null, phis[:STEP_PHASE_CYCLES], skips),
            "freq_step_err_pct": freq_step_err_pct(model, null, phis[STEP_PHASE_CYCLES:], STEP_PHASE_CYCLES,
                                                   STEP_LSB, skips),
            "freq_step_shift_ps": (phis[-1] - phis[STEP_PHASE_CYCLES]) * bench.t_out * 1e12}
    except (ValueError, ModelError) as error:
        raise BenchError(f"step comparison: {error}") from None
    if abs(phis[0] * 360 - PHASE_ERROR_DEG) > START_TOLERANCE_DEG:
        raise BenchError(f"the frozen run's first window found stage 0 {phis[0] * 360:.1f} degrees late of d1, "
                         f"not {PHASE_ERROR_DEG:.0f} +- {START_TOLERANCE_DEG:.0f}")

    reasons = [f"settling run (model): {reason}" for reason in settled.reasons]
    reasons += [f"check run (schematic): {reason}" for reason in check_reasons]
    reasons += [f"frozen run (schematic): {reason}" for reason in in_lock_checks(frozen, model, null, n_div)]
    locked = int(model_locked and not reasons)
    for reason in reasons:
        print(f"not locked: {reason}", file=sys.stderr)

    fig = {"locked": locked, "check_locked": int(not check_reasons)}
    fig.update(check_figures)
    fig.update(step_figures)
    # an unlocked run's phase error and spur are not the loop's: they print under other names
    fig.update({name if locked else f"{name}_unlocked": value for name, value in frozen["locked_figures"].items()})
    fig.update(frozen["figures"])
    for name, value in fig.items():
        measure.print_figure(name, value)
    for group, minutes in core_minutes(bench.cpu_seconds).items():
        measure.print_figure(f"core_minutes_{group}", minutes)


def closed_mode():
    """The closed loop on transistors from the settling run's start, for JEWIL_CLOSED_CYCLES reference
    cycles (outside CI: about a CPU minute a cycle at tt)."""
    text = os.environ.get("JEWIL_CLOSED_CYCLES", "")
    if not text.isdigit() or not 16 <= int(text) <= 4096:
        raise BenchError(f"JEWIL_CLOSED_CYCLES = {text!r}: give the run's length, 16 to 4096 reference cycles")
    cycles = int(text)
    bench = Loop(Corner.from_env())
    null_search = find_null(bench, bench.n_div)
    band, null = null_search["band"], null_search["null"]
    print(f"note: loop form closed, N = {bench.n_div}, {cycles} cycles")
    print(f"band = {band}")
    print(f"fine_null = {null}")
    rows = bench.run_closed(band, null + PRESET_OFFSET_LSB, TRIM_MID, null_search["vddr"], null_search["vddp"],
                            null_search["lag"], cycles)
    for k, row in enumerate(rows):
        print(f"closed_row {k} t={row['t']:.3f} vote={row['vote']} cls={row['cls']} fine={row['fine'] - null:+d} "
              f"trim={row['trim']} inj={row['inj']} gear={row['gear']}")
    s_rows = [row for row in rows if row["cls"] == "S"]
    i_rows = [row for row in rows if row["cls"] == "I"]
    measure.print_figure("closed_decisions", len(rows))
    measure.print_figure("closed_s_decisions", len(s_rows))
    measure.print_figure("closed_s_late", sum(row["vote"] for row in s_rows))
    measure.print_figure("closed_i_decisions", len(i_rows))
    measure.print_figure("closed_i_late", sum(row["vote"] for row in i_rows))
    measure.print_figure("closed_final_fine_lsb", rows[-1]["fine"] - null)
    measure.print_figure("closed_final_trim", rows[-1]["trim"])


if __name__ == "__main__":
    sys.exit(main(closed_mode if os.environ.get("JEWIL_LOOP_FORM") == "closed" else loop_mode))
