"""The loop one reference cycle at a time, with the skip-referenced detector."""

import dataclasses

import numpy as np

from .common import LOCK_CYCLES, LOCK_DELAY_SPAN_PS, LOCK_FINE_LSB, ModelError, NotSettled, _int, _real
from .track import Track


def settle_vote(values, center, tol, reset_cycles=1):
    """First vote index n from which |values[k] - center| <= tol for every later cycle k.

    values are per reference cycle (reset cycle included); a run already inside from cycle 0 gives
    -reset_cycles. Raises NotSettled when the last value is outside, ModelError on input
    that is not a finite 1-d sequence or a bad tolerance.
    """
    try:
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("values hold something that is not a number") from None
    if v.ndim != 1 or v.size < 1 or not np.all(np.isfinite(v)):
        raise ModelError("values must be a non-empty finite 1-d sequence")
    center = _real("center", center)
    tol = _real("tol", tol, 0.0)
    if tol <= 0:
        raise ModelError("tol must be > 0")
    out = np.flatnonzero(np.abs(v - center) > tol)
    if out.size == 0:
        return -reset_cycles
    if out[-1] == v.size - 1:
        raise NotSettled(f"last value {v[-1]:.4g} is outside {center:.4g} +- {tol:.4g}")
    return int(out[-1]) + 1 - reset_cycles


SKIP_PERIOD = 8
LOCK_DECISIONS = 16                      # class S decisions the lock rule judges
RESET, SKIPPED, CLASS_I, CLASS_S = -2, -1, 0, 1  # RESET: the logic took no decision
CLASS_NAMES = {CLASS_S: "S", CLASS_I: "I", SKIPPED: None, RESET: "reset"}


@dataclasses.dataclass(frozen=True)
class Stage:
    """A stretch of the loop's schedule: which loops run, the gear's settings, and how long, in
    skipped windows (skips) or class S decisions (decisions), whichever is given."""
    name: str
    offset: bool
    tracking: bool
    gear: int = 0
    shift_acq: int = 0
    shift_trk: int = 4
    dec_m: int = 1
    skips: int = 0
    decisions: int = 0

    def __post_init__(self):
        if (self.skips > 0) == (self.decisions > 0):
            raise ModelError(f"stage {self.name}: give its length in skips or in decisions")
        if not (self.offset or self.tracking):
            # with both loops off the logic drops no window, so such a stage would never end
            raise ModelError(f"stage {self.name}: neither loop runs, so no window is skipped")


@dataclasses.dataclass
class SkipRun:
    """Per window k (reference cycle k). Arrays of equal length."""
    phi: np.ndarray          # phase at window k, before it acts (UI)
    injected: np.ndarray     # window k injected
    kind: np.ndarray         # the decision's class: CLASS_S, CLASS_I, SKIPPED or RESET
    bb: np.ndarray           # the sampler's decision at d0 of window k
    threshold: np.ndarray    # b(trim) + r S[k] the decision met (UI)
    trim_win: np.ndarray     # trim code during window k
    fine: np.ndarray         # fine code leaving the logic at cycle k's falling edge
    fine_win: np.ndarray     # fine code holding during window k
    stage: np.ndarray        # index of the schedule's stage
    delay_ps: np.ndarray     # reference edge to phase 0's rising edge
    count: np.ndarray        # phase-0 rising edges in cycle k
    pull: np.ndarray         # phase the window removed (UI; 0 when skipped)
    null: int
    n: int
    ui_ps: float


def skip_run(model, phi0, start_fine, start_trim, schedule, noise_ps=0.0, seed=1, code_share=0.5,
             k=SKIP_PERIOD, track=None):
    """The loop with the skip-referenced detector, one window a reference cycle:

        phi[k+1] = phi[k] + slip(fine) - inj[k] PRC(phi[k])
        bb[k]    = [phi[k] + noise[k] > b(trim[k]) + r S[k]]

    inj[k] is the injection enable the logic set on the falling edge before window k, S[k] = 1
    when window k injects and window k - 1 did not. The logic (the Track twin, or `track`, built
    alike) takes bb[k] on cycle k's falling edge; its fine code runs code_share of that interval
    and all of the next, its trim sets the next decision's SCLK. noise_ps is the sampler's white
    timing noise, rms, seeded. The schedule is a list of Stage, run in order.
    """
    if not schedule:
        raise ModelError("the schedule has no stage")
    if track is None:
        track = Track(k=k, reset_band=model.band, reset_fine=start_fine, reset_trim=start_trim,
                      reset_inj=1)
    return _ring(model, phi0, _Stages(track, schedule), noise_ps, seed, code_share)


def logic_run(model, phi0, top, track_decisions, noise_ps=0.0, seed=1, code_share=0.5):
    """skip_run with the bench top's twin (track.LoopTop) as the logic: reset for the first cycle,
    the offset search, then the tracking loop in its two gears as the top schedules them. The run
    ends with the track_decisions-th class S decision of the tracking gear. Stage -1 is reset, 0
    the offset search, 1 and 2 the acquisition and tracking gears."""
    _int("track_decisions", track_decisions, 1, 2**16)
    return _ring(model, phi0, _Top(top, track_decisions), noise_ps, seed, code_share)


class _Stages:
    """The filter's twin driven stage by stage."""

    def __init__(self, track, schedule):
        self.track, self.schedule = track, list(schedule)
        self.index = self.skips = self.decisions = 0

    def codes(self):
        return self.track.fine, self.track.trim, self.track.inj_en

    @property
    def done(self):
        return self.index >= len(self.schedule)

    def edge(self, late, injected, class_s):
        stage, index = self.schedule[self.index], self.index
        self.track.negedge(late, inj_on=1, trk_en=int(stage.tracking), ofs_en=int(stage.offset),
                           gear=stage.gear, cfg_shift_acq=stage.shift_acq,
                           cfg_shift_trk=stage.shift_trk, cfg_dec=stage.dec_m - 1)
        self.skips += not injected
        self.decisions += class_s
        if (self.skips >= stage.skips) if stage.skips else (self.decisions >= stage.decisions):
            self.index, self.skips, self.decisions = self.index + 1, 0, 0
        return self.track.cls, index


class _Top:
    """The bench top's twin, run to a count of class S decisions in the tracking gear."""

    def __init__(self, top, track_decisions):
        self.top, self.left = top, track_decisions

    def codes(self):
        return self.top.fine, self.top.trim, self.top.inj_en

    @property
    def done(self):
        return self.left == 0

    def edge(self, late, injected, class_s):
        row = self.top.cycle(late)
        if row is None:
            return RESET, -1
        stage = 1 + row["gear"] if self.top.trk_used else 0
        if stage == 2 and row["cls"] == "S":
            self.left -= 1
        return {"S": "S", "I": "I", "-": None}[row["cls"]], stage


def _ring(model, phi0, logic, noise_ps, seed, code_share):
    detector = model.detector
    tuning = model.tuning
    phi0 = _real("phi0", phi0, -10.0, 10.0)
    noise = _real("noise_ps", noise_ps, 0.0, 100.0) * 1e-12 / model.ui_s
    code_share = _real("code_share", code_share, 0.0, 1.0)
    rng = np.random.default_rng(seed)

    rows = []
    phi, last_inj = phi0, 1
    code, trim, inj = logic.codes()
    while not logic.done:
        class_s = bool(inj and not last_inj)
        kick = rng.normal(0.0, noise) if noise > 0 else 0.0
        threshold = detector.threshold(trim, class_s)
        late = int(phi + kick > threshold)
        taken, stage = logic.edge(late, inj, class_s)
        kind = CLASS_S if class_s else CLASS_I if inj else SKIPPED
        if taken == RESET:
            kind = RESET
        elif taken != {CLASS_S: "S", CLASS_I: "I", SKIPPED: None}[kind]:
            raise ModelError(f"window {len(rows)}: the logic took a class {taken} decision where "
                             f"the ring saw class {CLASS_NAMES[kind]}")
        new, new_trim, new_inj = logic.codes()
        slip = (1 - code_share) * tuning.slip_ui(code) + code_share * tuning.slip_ui(new)
        pull = model.prc(phi) if inj else 0.0
        rows.append((phi, inj, kind, late, threshold, trim, new, code, stage, pull))
        phi = phi + slip - pull
        code, trim, last_inj, inj = new, new_trim, inj, new_inj

    columns = list(zip(*rows))
    phases = np.array(columns[0] + (phi,))
    ui_ps = model.ui_s * 1e12
    pos = 0.5 + phases
    return SkipRun(phi=phases[:-1], injected=np.array(columns[1], bool), kind=np.array(columns[2]),
                   bb=np.array(columns[3]), threshold=np.array(columns[4]),
                   trim_win=np.array(columns[5]), fine=np.array(columns[6]),
                   fine_win=np.array(columns[7]), stage=np.array(columns[8]),
                   pull=np.array(columns[9]), delay_ps=(pos[:-1] % 1.0) * ui_ps,
                   count=model.n - (np.floor(pos[1:]) - np.floor(pos[:-1])).astype(int),
                   null=model.null, n=model.n, ui_ps=ui_ps)


def class_lock(r, decisions=LOCK_DECISIONS, cycles=LOCK_CYCLES):
    """The lock rule of the settling run: (locked 0/1, reasons, counts).

    Over the last `cycles` reference cycles every cycle holds N phase-0 periods, the reference to
    phase-0 delay moves less than 5 ps and fine stays within 2 LSB of the null. Over the span of
    the last `decisions` class S decisions, each class's share of late decisions (class I's over
    that span) lies within a quarter and three quarters.
    """
    decisions = _int("decisions", decisions, 1, 2**16)
    cycles = _int("cycles", cycles, 1, 2**16)
    if r.phi.size < cycles:
        raise ModelError(f"the run has {r.phi.size} cycles, the lock rule reads {cycles}")
    reasons = []
    tail = slice(r.phi.size - cycles, r.phi.size)
    bad = np.flatnonzero(r.count[tail] != r.n)
    if bad.size:
        reasons.append(f"cycle count != {r.n} in {bad.size} of {cycles} cycles")
    delays = r.delay_ps[tail]
    if np.ptp(delays) >= LOCK_DELAY_SPAN_PS:
        reasons.append(f"delay moves {np.ptp(delays):.3f} ps >= {LOCK_DELAY_SPAN_PS} ps")
    off = np.abs(r.fine[tail] - r.null)
    if off.max() > LOCK_FINE_LSB:
        reasons.append(f"fine code {int(r.fine[tail][np.argmax(off)])} is {int(off.max())} LSB "
                       f"from null {r.null} (> {LOCK_FINE_LSB})")

    class_s = np.flatnonzero(r.kind == CLASS_S)
    if class_s.size < decisions:
        raise ModelError(f"the run holds {class_s.size} class S decisions, the lock rule reads "
                         f"{decisions}")
    span = slice(int(class_s[-decisions]), r.phi.size)
    kinds, votes = r.kind[span], r.bb[span]
    counts = {"span_cycles": int(r.phi.size - class_s[-decisions]),
              "s_decisions": int(np.sum(kinds == CLASS_S)),
              "s_late": int(np.sum(votes[kinds == CLASS_S])),
              "i_decisions": int(np.sum(kinds == CLASS_I)),
              "i_late": int(np.sum(votes[kinds == CLASS_I]))}
    for name in ("s", "i"):
        total, late = counts[f"{name}_decisions"], counts[f"{name}_late"]
        if not total / 4 <= late <= 3 * total / 4:
            reasons.append(f"class {name.upper()} decisions unbalanced: {late} late of {total}")
    return (0 if reasons else 1), reasons, counts
