"""Bench loop: the two-run form, the model's settling run and one transistor run at its codes."""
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
                   T_REF, TRIM_BITS, TRIM_MID, BenchError, Corner, Deck, find_null, main, parallel)

TRIM_MAX = 2**TRIM_BITS - 1
SKIP_K = 8  # one window in K skipped
PRESET_OFFSET_LSB = 8  # the settling run starts this far above the null
PHASE_ERROR_DEG = 90.0  # stage 0's fall this late of d1 at the first window
START_TOLERANCE_DEG = 10.0
WORKERS = blocks.WORKERS  # block runs side by side

# Tracking runs: the logic at the settled codes in its tracking gear, two runs side by side. The
# lock run starts 90 degrees late of the model's locked phase (the phase step) and holds 16 injected
# windows in lock. The step run starts at the locked phase, and after STEP_LEAD windows the logic
# writes fine STEP_LSB off on a falling edge (the frequency step). The write goes below the settled
# code so that its decisions come out early, against the late ones of the lock run's start.
STEP_LSB = -4
STEP_PHASE_CYCLES = PHASE_STEP_CYCLES
LOCK_FROM, LOCK_WINDOWS = 8, 18  # 16 injected windows
SPUR_K_WINDOWS = 16  # two whole skip periods from LOCK_FROM, for the spur at fref/K
RUN_WINDOWS = LOCK_FROM + LOCK_WINDOWS
STEP_LEAD = 4  # the falling edge of this window's cycle writes fine
STEP_FREQ_CYCLES = FREQ_STEP_CYCLES
STEP_WINDOWS = STEP_LEAD + STEP_FREQ_CYCLES
LEAD_PERIODS = 16  # skip periods the model runs at the code before its frequency step
DECISION_MARGIN_PS = 2.0  # a decision is judged where the phase lies this far from its threshold
SKIP_JUDGED_PS = 1.0  # a skip's jump and correction are judged where the model's exceed this

PRESET_STOP = FREE_SETTLE + 3.0e-9
RUN_VECTORS = (["v(refsrc)", "v(clkref)", "v(injen)", "v(xcore.rp0)", f"v({D1_NODE})", "v(xcore.vddr)",
                "v(xcore.vddp)", "v(xcore.up)", "v(xcore.dn)", "i(vdd)"] + [f"v({ph})" for ph in PHASE_NODES])
CLOSED_VECTORS = ["v(refsrc)", "v(clkref)", "v(injen)", "v(xcore.rp0)", f"v({D1_NODE})", "v(xcore.vddr)", "v(ph0)"]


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


# Skips at windows 5, 13 and 21 of the lock run (one in the phase step, two inside the lock span),
# and at window 7 of the step run, three after the write with two windows after it.
RUN_SKIPS = Skips(SKIP_K, 5)
STEP_SKIPS = Skips(SKIP_K, STEP_LEAD + 3)
# The bench top holds the logic in reset until clk_ref's second rising edge, and in the deck the
# bridge's start gives clk_ref one rising edge at time zero, so the first decision edge falls in
# window 0 (sign-off sim of the loop bench at tt, the check run's trace).
RESET_CYCLES = 1


def skip_phase(skips):
    """The logic's skip phase preset that skips skips' windows: its first decision edge falls in
    window RESET_CYCLES - 1, and the window after decision edge e is skipped when preset + e is
    k - 1 (mod k)."""
    return (skips.k - 1 - (skips.first - RESET_CYCLES)) % skips.k


def load_skip(skips, edge):
    """The skip count that a write at decision edge `edge` loads so that the pattern runs on: the
    count the edge after it would have held."""
    return (skip_phase(skips) + edge + 1 - (RESET_CYCLES - 1)) % skips.k


def skipped_windows(t, injen, ref, vdd):
    """The windows whose reference edge meets INJEN low: indices into ref."""
    return [k for k, r in enumerate(ref) if np.interp(r + REF_RISE, t, injen) < vdd / 2]


# ---- the model's windows at the logic's codes

def window_slip(model, code_in, code_out, code_share=0.5):
    """The free slip of a window that runs on code_in until its falling edge and on code_out for
    code_share of its interval after it."""
    return ((1 - code_share) * model.tuning.slip_ui(int(code_in))
            + code_share * model.tuning.slip_ui(int(code_out)))


def code_trace(model, phi0, codes_in, codes_out, injected, code_share=0.5):
    """phi at each window from phi0 at the first. Window k's interval runs on codes_in[k] until its
    falling edge and on codes_out[k] after it (code_share of the interval); a skipped window removes
    nothing. Returns len(codes_in) + 1 phases."""
    codes_in, codes_out = np.asarray(codes_in), np.asarray(codes_out)
    injected = np.asarray(injected, bool)
    if not codes_in.shape == codes_out.shape == injected.shape or codes_in.ndim != 1:
        raise ValueError("one code in, one code out and one injection flag a window")
    phi = np.empty(codes_in.size + 1)
    phi[0] = phi0
    for k in range(codes_in.size):
        slip = window_slip(model, codes_in[k], codes_out[k], code_share)
        removed = model.prc(phi[k]) if injected[k] else 0.0
        phi[k + 1] = phi[k] + slip - removed
    return phi


def _wrap(phi):
    return (np.asarray(phi, float) + 0.5) % 1.0 - 0.5


def _trace(name, values, least):
    v = np.asarray(values, float)
    if v.ndim != 1 or v.size < least or not np.all(np.isfinite(v)):
        raise ValueError(f"{name}: {least} or more finite phases needed")
    return v


def phase_step_err_pct(model, phis, codes_in, codes_out, injected):
    """100 max|phi_tr - phi_model| / |phi_0| over the windows from a phase step, the model started at
    the transistors' first phase and run on the logic's codes and skips. phi_0 is that start's
    distance from the model's settled phase at the first code."""
    measured = _trace("phase step", phis, PHASE_STEP_CYCLES)
    settled = model.prc.fixed_point(model.tuning.slip_ui(int(codes_in[0])))
    size = abs(float(_wrap(measured[0] - settled)))
    if size < 1.0 / PRC_POINTS:
        raise ValueError(f"a phase step of {size:.4f} UI is too small to judge the response by")
    n = measured.size
    modelled = code_trace(model, measured[0], codes_in[:n - 1], codes_out[:n - 1], injected[:n - 1])
    return 100.0 * float(np.max(np.abs(_wrap(measured - modelled)))) / size


def freq_step_model(model, codes_in, codes_out, injected, skips, step_at):
    """The model's phase at each window from step_at on, against its phase there: it first runs
    LEAD_PERIODS skip periods from its settled phase on the code that holds at step_at, then the
    logic's codes and skips from step_at. codes_* and injected are per window from step_at."""
    lead = LEAD_PERIODS * skips.k
    code = int(codes_in[0])
    lead_inj = [w not in skips for w in range(step_at - lead, step_at)]
    settled = model.prc.fixed_point(model.tuning.slip_ui(code))
    phi = code_trace(model, settled, [code] * lead + list(codes_in[:-1]), [code] * lead + list(codes_out[:-1]),
                     lead_inj + list(injected[:-1]))
    return phi[lead:] - phi[lead]


def freq_step_err_pct(model, phis, codes_in, codes_out, injected, skips, step_at, step_lsb):
    """100 max|dphi_tr - dphi_model| / |step N lsb / beta| over the windows from the fine write on,
    each side's phase against its own at the write."""
    measured = _trace("frequency step", phis, FREQ_STEP_CYCLES)
    if step_lsb == 0:
        raise ValueError("no frequency step")
    n = measured.size
    modelled = freq_step_model(model, codes_in[:n], codes_out[:n], injected[:n], skips, step_at)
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


# ---- the tracking run's judgement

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


def window_codes(rows, fine, trim):
    """Per window from the trace lines (one a cycle, every one present): the fine code holding during
    the window, the one leaving the logic at its falling edge, and the trim that set its sampler."""
    fines_in, fines_out, trims = [], [], []
    for k, row in enumerate(rows):
        if row is None:
            raise ValueError(f"cycle {k} has no trace line")
        fines_in.append(fine)
        trims.append(trim)
        fine, trim = int(row["fine"]), int(row["trim"])
        fines_out.append(fine)
    return np.array(fines_in), np.array(fines_out), np.array(trims)


def judge_votes(phis, thresholds, rows, margin, names=None):
    """Each decision's vote against the sign the measured phase gives against the sampler's measured
    threshold, where the two lie more than margin apart (UI). The runs must hold such decisions on
    both sides, so a sampler stuck at either level or inverted fails. names: each window's name in
    the reasons. Returns (reasons, figures)."""
    phis = _trace("decision phases", phis, 1)
    names = names or [f"window {k}" for k in range(phis.size)]
    thresholds = _trace("thresholds", thresholds, phis.size)
    if len(rows) < phis.size:
        raise ValueError(f"{len(rows)} trace lines for {phis.size} windows")
    reasons, late, early, wrong = [], 0, 0, 0
    for k, (phi, threshold) in enumerate(zip(phis, thresholds)):
        row = rows[k]
        if row is None:
            raise ValueError(f"{names[k]} has no trace line")
        if row["cls"] not in ("S", "I") or abs(phi - threshold) <= margin:
            continue
        want = int(phi > threshold)
        late += want
        early += 1 - want
        if row["vote"] != want:
            wrong += 1
            reasons.append(f"{names[k]}'s class {row['cls']} decision voted {'late' if row['vote'] else 'early'} "
                           f"with the phase {phi - threshold:+.5f} UI from its threshold")
    if not late:
        reasons.append("no decision clearly late: a sampler stuck at late would pass")
    if not early:
        reasons.append("no decision clearly early: a sampler stuck at early would pass")
    return reasons, {"votes_late_clear": late, "votes_early_clear": early, "votes_wrong": wrong}


def judge_run(phis, removed, counts, rows, skipped, skips, model, n, start_fine, start_trim, start_deg,
              step_at=None, step_lsb=0, code_share=0.5):
    """One tracking run: every cycle holds n phase-0 periods, the planned windows were skipped, the
    class S decisions follow the skips, the first window lies within START_TOLERANCE_DEG of
    start_deg, the phase jumped over each skip and the window after it corrected the phase as the
    model says (the same sign, at least half as far), and a fine write at step_at, where there is
    one, took and moved the phase the model's way, towards a settled shift.
    phis and removed: each window's phase and pull (UI); rows: the logic's trace line of each cycle.
    Returns (reasons, figures, decisions, judged): decisions hold each window's phase, the sampler's
    threshold and trace line for judge_votes, and judged counts the skip checks made."""
    phis = _trace("run phases", phis, 3)
    removed = _trace("run corrections", removed, len(phis))
    counts = np.asarray(counts)
    windows = len(phis)
    if len(rows) < windows or len(counts) < windows:
        raise ValueError(f"{len(rows)} trace lines and {len(counts)} counts for {windows} windows")
    if step_at is not None and not 0 < step_at < windows - 2:
        raise ValueError(f"a fine write at window {step_at} of {windows}")
    rows = list(rows[:windows])
    fines_in, fines_out, trims = window_codes(rows, start_fine, start_trim)
    reasons = []
    if np.any(counts[:windows] != n):
        reasons.append(f"the cycles hold {[int(c) for c in counts[:windows]]} phase-0 periods, not {n} each")
    planned = skips.windows(windows)
    if list(skipped) != planned:
        reasons.append(f"windows {list(skipped)} were skipped, not {planned}")
    class_s = [k for k, row in enumerate(rows) if row["cls"] == "S"]
    if class_s != [w + 1 for w in planned if w + 1 < windows]:
        reasons.append(f"class S decisions at windows {class_s}, not after the skips {planned}")
    start_error = float(_wrap(phis[0] - start_deg / 360)) * 360
    if abs(start_error) > START_TOLERANCE_DEG:
        reasons.append(f"the first window found stage 0 {start_error:+.1f} degrees from the aim, "
                       f"not within +-{START_TOLERANCE_DEG:.0f}")
    thresholds = [model.detector.threshold(int(trims[k]), rows[k]["cls"] == "S") for k in range(windows)]
    decisions = list(zip(phis, thresholds, rows))

    # the phase over each skip and the window after it, against the model from the same phase
    # (in lock the model's jump and correction are a fraction of a ps, too small to judge)
    ui_ps = model.ui_s * 1e12
    jumps, pulls, judged = [], [], 0
    for w in planned:
        if w + 2 >= windows:
            continue
        want_jump = window_slip(model, fines_in[w], fines_out[w], code_share)
        jump = phis[w + 1] - phis[w]
        pull, want_pull = removed[w + 1], model.prc(phis[w + 1])
        jumps.append((jump, want_jump))
        pulls.append((pull, want_pull))
        for name, got, want in (("skip moved the phase", jump, want_jump),
                                ("next window removed", pull, want_pull)):
            if abs(want) * ui_ps < SKIP_JUDGED_PS:
                continue
            judged += 1
            if np.sign(got) != np.sign(want) or abs(got) < abs(want) / 2:
                reasons.append(f"window {w}'s {name} {got:+.5f} UI, the model {want:+.5f} UI")

    figures = {"run_class_s_decisions": len(class_s), "run_skip_checks_judged": judged,
               "run_start_error_deg": start_error,
               "run_fine_start": start_fine, "run_fine_end": int(fines_out[-1]),
               "run_fine_min": int(np.min(fines_out)), "run_fine_max": int(np.max(fines_out)),
               "run_trim_min": int(np.min(trims)), "run_trim_max": int(np.max(trims)),
               "run_counts_min": int(np.min(counts[:windows])), "run_counts_max": int(np.max(counts[:windows]))}
    for j, ((jump, want_jump), (pull, want_pull)) in enumerate(zip(jumps, pulls)):
        figures.update({f"run_skip{j}_jump_ps": jump * ui_ps, f"run_skip{j}_jump_model_ps": want_jump * ui_ps,
                        f"run_skip{j}_removed_ps": pull * ui_ps,
                        f"run_skip{j}_removed_model_ps": want_pull * ui_ps})
    if step_at is None:
        return reasons, figures, decisions, judged

    # the fine write
    if fines_out[step_at] != start_fine + step_lsb:
        reasons.append(f"the write at window {step_at} left fine at {fines_out[step_at]}, not "
                       f"{start_fine + step_lsb}")
    shift = phis[step_at:] - phis[step_at]
    injected = [w not in skips for w in range(windows)]
    want = freq_step_model(model, fines_in[step_at:], fines_out[step_at:], injected[step_at:], skips,
                           step_at)[-1]
    if np.sign(shift[-1]) != np.sign(want) or abs(shift[-1]) < abs(want) / 2:
        reasons.append(f"the fine write moved the phase {shift[-1]:+.4f} UI, the model {want:+.4f} UI")
    if abs(shift[-1] - shift[-2]) > abs(shift[1] - shift[0]):
        reasons.append("after the fine write the phase still moves as fast as at first: no correction")
    figures.update({"freq_step_shift_ps": shift[-1] * ui_ps, "freq_step_shift_model_ps": want * ui_ps})
    return reasons, figures, decisions, judged


def judge_runs(lock, step, model, n, start_fine, start_trim, lock_deg, step_deg, code_share=0.5):
    """The lock run (RUN_SKIPS, from lock_deg, no write) and the step run (STEP_SKIPS, from step_deg,
    fine written at STEP_LEAD), each as (phis, removed, counts, rows, skipped) and judged by
    judge_run; every clear decision of the two has the sign of its measured phase against its
    threshold, the two together hold clear decisions on both sides, and at least one skip is
    judged against the model. The step run's own figures take the prefix step_. Returns (reasons,
    figures)."""
    lock_reasons, figures, lock_decisions, lock_judged = judge_run(
        *lock, RUN_SKIPS, model, n, start_fine, start_trim, lock_deg, code_share=code_share)
    step_reasons, step_figures, step_decisions, step_judged = judge_run(
        *step, STEP_SKIPS, model, n, start_fine, start_trim, step_deg, STEP_LEAD, STEP_LSB, code_share)
    reasons = [f"lock run: {reason}" for reason in lock_reasons] + [f"step run: {reason}" for reason in step_reasons]
    names = ([f"lock run window {k}" for k in range(len(lock_decisions))]
             + [f"step run window {k}" for k in range(len(step_decisions))])
    phis, thresholds, rows = zip(*(lock_decisions + step_decisions))
    vote_reasons, vote_figures = judge_votes(phis, thresholds, rows, DECISION_MARGIN_PS / (model.ui_s * 1e12), names)
    reasons += vote_reasons
    if not lock_judged + step_judged:
        reasons.append(f"no skip whose jump or correction exceeds {SKIP_JUDGED_PS} ps in the model: none judged")
    figures.update(vote_figures)
    figures.update({f"step_{name}" if name.startswith("run_") else name: value
                    for name, value in step_figures.items()})
    return reasons, figures


# ---- the deck

class Loop(Deck):
    """The loop deck's transistor run at the model's settled codes."""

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

    def track_deck(self, band, fine, trim, vddr, vddp, t0):
        # the tracking gear throughout and no offset search: the loop as it runs in lock, from the
        # model's settled codes
        return self.logic_deck("track", "lock run", band, fine, trim, vddr, vddp, t0, acq_s=0,
                               shift_trk=settle.SHIFT_TRK, dec_m=settle.DEC_TRK, skip_phase=skip_phase(RUN_SKIPS),
                               k=RUN_SKIPS.k, ofs_acq=0)

    def step_deck(self, band, fine, trim, vddr, vddp, t0):
        # the lock run's logic, with the fine write at STEP_LEAD
        edge = STEP_LEAD - (RESET_CYCLES - 1)
        return self.logic_deck("step", "step run", band, fine, trim, vddr, vddp, t0, acq_s=0,
                               shift_trk=settle.SHIFT_TRK, dec_m=settle.DEC_TRK, skip_phase=skip_phase(STEP_SKIPS),
                               k=STEP_SKIPS.k, ofs_acq=0, load_edge=edge, load_fine=fine + STEP_LSB,
                               load_skip=load_skip(STEP_SKIPS, edge))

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
                 t0 + cycles * T_REF + 0.3e-9, self.tstep, CLOSED_VECTORS)
        try:
            rows = cosim.read_trace((self.c.folder / "closed" / "run.log").read_text())
        except cosim.CosimError as error:
            raise BenchError(f"closed run: {error}") from None
        if len(rows) < cycles - 1:
            raise BenchError(f"closed run: {len(rows)} decision edges in {cycles} reference cycles")
        return rows

    def run_track(self, band, fine, trim, vddr, vddp, lag, lock_deg, step_deg):
        """The lock run (RUN_WINDOWS reference cycles from lock_deg) and the step run (STEP_WINDOWS
        from step_deg) side by side: each one's window phases and pulls, the cycles' phase-0 counts,
        the logic's trace line of each cycle and the skipped windows; the lock run's in-lock figures
        over LOCK_WINDOWS from LOCK_FROM."""
        if not (0 <= fine + STEP_LSB <= FINE_MAX and 0 <= fine <= FINE_MAX and 0 <= trim <= TRIM_MAX):
            raise BenchError(f"the settled codes (fine {fine}, trim {trim}) leave no room for the tracking runs")
        codes = (band, fine, trim, vddr, vddp, lag)
        lock, step = parallel([(self.logic_run, "track", "lock run", self.track_deck, RUN_WINDOWS, *codes, lock_deg),
                               (self.logic_run, "step", "step run", self.step_deck, STEP_WINDOWS, *codes, step_deg)],
                              2)
        w, ref = lock.pop("wave"), lock.pop("ref")
        step.pop("wave"), step.pop("ref")
        try:
            lock["locked_figures"], lock["figures"] = self.lock_figures(w, ref)
        except ValueError as error:
            raise BenchError(f"lock run: {error}") from None
        lock["figures"]["run_skip_d1_shift_ps"] = lock.pop("d1_shift") * 1e12
        step["figures"] = {"step_run_skip_d1_shift_ps": step.pop("d1_shift") * 1e12}
        return {"lock": lock, "step": step}

    def logic_run(self, name, title, deck, windows, band, fine, trim, vddr, vddp, lag, phase_deg):
        """windows reference cycles of the core with the logic (deck: track_deck or step_deck),
        started at phase_deg after its aiming run."""
        t0 = self.aim(f"aim_{name}", deck(band, fine, trim, vddr, vddp, 1.0), lag, phase_deg)
        w = self.run(name, deck(band, fine, trim, vddr, vddp, t0), t0 + windows * T_REF + 0.3e-9, self.tstep,
                     RUN_VECTORS)
        try:
            trace = cosim.read_trace((self.c.folder / name / "run.log").read_text())
        except cosim.CosimError as error:
            raise BenchError(f"{title}: {error}") from None
        t, half = w["time"], self.c.vdd / 2
        level = float(np.mean(w["v(xcore.vddr)"][t > t0 - 2e-9])) / 2
        ref = measure.edges(t, w["v(refsrc)"], half, rising=True)
        ref = ref[ref > t0 - REF_RISE]
        if len(ref) < windows + 1:
            raise BenchError(f"{title}: {len(ref)} reference edges, fewer than {windows + 1}")
        skipped = skipped_windows(t, w["v(injen)"], ref[:windows], self.c.vdd)
        try:
            changes = ring_code_changes(trace, band, fine)
            phis, removed, counts, d1_shift = self.window_phases(w, t0, ref, windows, level, skipped, changes)
            rows = check_rows(trace, np.append(ref, np.inf), windows)
        except ValueError as error:
            raise BenchError(f"{title}: {error}") from None
        return {"phis": phis, "removed": removed, "counts": counts, "rows": rows, "skipped": skipped,
                "d1_shift": d1_shift, "wave": w, "ref": ref}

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


    def lock_figures(self, w, ref):
        """The figures in lock over LOCK_WINDOWS from LOCK_FROM, the spur at fref/K over the first
        SPUR_K_WINDOWS of them (whole skip periods)."""
        t, half = w["time"], self.c.vdd / 2
        span = ref[LOCK_FROM:LOCK_FROM + LOCK_WINDOWS + 1]
        t0_lock, t1_lock = span[0], span[-1]
        t1_k = ref[LOCK_FROM + SPUR_K_WINDOWS]
        up = measure.edges(t, w["v(xcore.up)"], half, rising=True)
        dn = measure.edges(t, w["v(xcore.dn)"], half, rising=False)
        a = float(np.median([u - ref[np.searchsorted(ref, u) - 1] for u in up if u > ref[0]]))
        b = float(np.median([d - ref[np.searchsorted(ref, d) - 1] for d in dn if d > ref[0]]))
        ph0 = measure.edges(t, w["v(ph0)"], half, rising=True)
        rises = [measure.edges(t, w[f"v({ph})"], half, rising=True) for ph in PHASE_NODES]
        falls = [measure.edges(t, w[f"v({ph})"], half, rising=False) for ph in PHASE_NODES]
        rises = [r[(r >= t0_lock) & (r < t1_lock)] for r in rises]
        falls = [f[(f >= t0_lock) & (f < t1_lock)] for f in falls]
        waves = [w[f"v({ph})"] for ph in PHASE_NODES]
        sel = (t >= t0_lock) & (t < t1_lock)
        locked_figures = {
            "spe_ps": measure.spe_ps(span, ph0, self.n_div, a, b)[0],
            "spe_signed_ps": measure.spe_signed_ps(span, ph0, self.n_div, a, b),
            "spur_dbc": measure.spur_worst_dbc(t, waves, t0_lock, t1_lock, FREF, self.n_div)[0],
            "spur_fref_k_dbc": spur_fref_k_dbc(t, waves, t0_lock, t1_k, FREF, self.n_div, SKIP_K)[0],
            "dj_pp_ps": measure.dj_pp_ps(rises, self.t_out)[0]}
        figures = {
            "free_period_error_ppm": measure.free_period_error_ppm(span, ph0, self.n_div, a, b),
            "power_mw": measure.power_mw(t, w["i(vdd)"], np.full_like(t, self.c.vdd), t0_lock, t1_lock),
            "spacing_err_ps_nominal": measure.spacing_static_ps(rises, self.t_out)[0],
            "duty_err_pct_nominal": measure.duty_static_pct(rises, falls, self.t_out)[0],
            "vddp_drop_mv": float(np.mean(w["v(xcore.vddr)"][sel] - w["v(xcore.vddp)"][sel])) * 1e3}
        return locked_figures, figures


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
    """CPU minutes by group: the block runs' as the blocks bench groups them, then the tracking run."""
    track = {name: seconds for name, seconds in cpu.items() if name in ("aim_track", "track", "aim_step", "step")}
    out = blocks.cost_groups({name: seconds for name, seconds in cpu.items() if name not in track})
    del out["jitter"]  # the blocks bench's own runs
    out["track"] = sum(track.values()) / 60
    out["total"] = sum(cpu.values()) / 60
    return out


def loop_mode():
    bench = Loop(Corner.from_env())
    n_div = bench.n_div
    null_search, params, block_figures, made_here = blocks.null_and_block_runs(bench, n_div, WORKERS)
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

    try:
        model = Model.fit(params)
    except (ValueError, ModelError) as error:
        raise BenchError(f"model: {error}") from None
    for name in ("beta", "delta_ps", "code_offset_lsb", "residual_ps", "trim_step_ps", "trim_range_ps"):
        if name in block_figures:
            measure.print_figure(f"blocks_{name}", block_figures[name])
    measure.print_figure("model_trim_step_ps", params["trim_step_ps"])
    settled, settled_figures = settling_run(model)
    for name, value in settled_figures.items():
        measure.print_figure(name, value)

    # the tracking runs at the settled codes: the lock run 90 degrees late of the model's locked
    # phase, the step run at it
    try:
        step_deg = model.prc.fixed_point(model.tuning.slip_ui(settled.fine)) * 360
    except ModelError as error:
        raise BenchError(f"model: {error}") from None
    lock_deg = step_deg + PHASE_ERROR_DEG
    runs = bench.run_track(band, settled.fine, settled.trim, vddr, vddp, lag, lock_deg, step_deg)
    lock, step = runs["lock"], runs["step"]
    cases = [(run["phis"], run["removed"], run["counts"], run["rows"], run["skipped"]) for run in (lock, step)]
    try:
        reasons, run_figures = judge_runs(*cases, model, n_div, settled.fine, settled.trim, lock_deg, step_deg)
        fines_in, fines_out, _ = window_codes(lock["rows"], settled.fine, settled.trim)
        injected = [w not in RUN_SKIPS for w in range(RUN_WINDOWS)]
        step_in, step_out, _ = window_codes(step["rows"], settled.fine, settled.trim)
        step_injected = [w not in STEP_SKIPS for w in range(STEP_WINDOWS)]
        step_figures = {
            "phase_step_start_deg": (lock["phis"][0] - model.prc.zero) * 360,
            "phase_step_err_pct": phase_step_err_pct(model, lock["phis"][:STEP_PHASE_CYCLES], fines_in, fines_out,
                                                     injected),
            "freq_step_err_pct": freq_step_err_pct(model, step["phis"][STEP_LEAD:], step_in[STEP_LEAD:],
                                                   step_out[STEP_LEAD:], step_injected[STEP_LEAD:], STEP_SKIPS,
                                                   STEP_LEAD, STEP_LSB)}
    except (ValueError, ModelError) as error:
        raise BenchError(f"tracking runs: {error}") from None

    reasons = ([f"settling run (model): {reason}" for reason in settled.reasons]
               + [f"tracking runs (schematic): {reason}" for reason in reasons])
    locked = int(settled.locked and not reasons)
    for reason in reasons:
        print(f"not locked: {reason}", file=sys.stderr)

    fig = {"locked": locked, "run_locked": int(not any(r.startswith("tracking") for r in reasons))}
    fig.update(run_figures)
    fig.update(step_figures)
    # an unlocked run's phase error and spur are not the loop's: they print under other names
    fig.update({name if locked else f"{name}_unlocked": value for name, value in lock["locked_figures"].items()})
    fig.update(lock["figures"])
    fig.update(step["figures"])
    for name, value in fig.items():
        measure.print_figure(name, value)
    for group, minutes in core_minutes(bench.cpu_seconds).items():
        if made_here or group in ("track", "total"):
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
