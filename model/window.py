"""The loop one reference cycle at a time."""

import dataclasses

import numpy as np

from benches import measure

from .common import FREF, LOCK_CYCLES, N_DIV, ModelError, _int, _real
from .jw_track import JwLoopTop
from .prc import SinePrc
from .tuning import Tuning, sampler


@dataclasses.dataclass
class Run:
    """Per reference cycle k (cycle 0 is the reset cycle). Arrays of equal length."""
    phi: np.ndarray          # phase at window k, before it acts (UI)
    bb: np.ndarray           # sampler output at d0 of cycle k
    voted: np.ndarray        # a vote was taken at cycle k's falling edge
    fine: np.ndarray         # code leaving the logic at cycle k's falling edge (JWTRACE's fine)
    fine_win: np.ndarray     # code holding during window k
    gear: np.ndarray         # gear of the vote (-1 where none)
    delay_ps: np.ndarray     # reference edge to phase 0's rising edge ((1/2 + phi) mod 1 UI)
    count: np.ndarray        # phase-0 rising edges in cycle k
    null: int
    n: int
    ui_ps: float
    reset_cycles: int = 1

    def votes(self, start, length):
        """Reference cycles of votes start .. start+length-1."""
        k0 = self.reset_cycles + start
        if start < 0 or length < 1 or k0 + length > self.phi.size:
            raise ModelError(f"votes {start}..{start + length - 1} are not in this run "
                             f"({self.phi.size - self.reset_cycles} votes)")
        return slice(k0, k0 + length)


def run(start_fine, null, phi0, acq_cycles, track_cycles, shift_acq=0, shift_trk=4, dec_m=1,
        beta=0.7, prc=None, lsb=0.0003, offset=0.0, n=N_DIV, fref=FREF, band=16,
        extra_cycles=LOCK_CYCLES, sampler_sign=1, noise_ui=0.0, seed=1, code_share=0.5, f0=None):
    """The closed loop from reset: 1 reset cycle, acq_cycles + track_cycles + extra_cycles votes.

    phi[k] is stage 0's fall against d1, the middle of window k, in output UI (> 0: late), taken
    before window k acts:
        phi[k+1] = phi[k] + sum_i s_i slip(f_i) - PRC(phi[k]) (+ noise)
    with s_i the share of the interval on each code. The sampler sees phi[k] at d0 of cycle k and
    the filter votes on the falling edge of the same cycle, T/2 later. Reset holds until the second
    rising edge, so cycle 0 takes no vote; vote n falls in cycle n + 1. The code a vote makes runs
    the second half of its own interval (code_share) and all of the next, so vote n first moves
    phi[n + 2] in full. The phase-0 delay is ((1/2 + phi) mod 1) UI: at lock the edge sits half a
    UI from where the measured delay wraps.

    prc: a SinePrc, TablePrc or FittedPrc (default SinePrc(beta)). sampler_sign = -1 inverts
    bb_late (a fault). noise_ui: rms white phase noise added a cycle (seeded).
    """
    tuning = Tuning(null=null, lsb=lsb, n=n, fref=fref, f0=f0)
    prc = SinePrc(beta) if prc is None else prc
    phi0 = _real("phi0", phi0, -10.0, 10.0)
    offset = _real("offset", offset, -0.5, 0.5)
    noise_ui = _real("noise_ui", noise_ui, 0.0, 0.5)
    code_share = _real("code_share", code_share, 0.0, 1.0)
    if sampler_sign not in (1, -1):
        raise ModelError(f"sampler_sign must be +1 or -1, got {sampler_sign!r}")
    _int("track_cycles", track_cycles, 0, 2**16)
    _int("extra_cycles", extra_cycles, 0, 2**16)
    top = JwLoopTop(band, start_fine, acq_cycles, shift_acq, shift_trk, dec_m)
    rng = np.random.default_rng(seed)

    cycles = 1 + acq_cycles + track_cycles + extra_cycles
    phi = np.empty(cycles + 1)
    bb = np.zeros(cycles, int)
    voted = np.zeros(cycles, bool)
    fine = np.zeros(cycles, int)
    fine_win = np.zeros(cycles, int)
    gear = np.full(cycles, -1)
    phi[0] = phi0
    code = top.fine
    for k in range(cycles):
        fine_win[k] = code
        late = sampler(phi[k], offset)
        bb[k] = late if sampler_sign > 0 else 1 - late
        row = top.cycle(int(bb[k]))
        if row is not None:
            voted[k] = True
            gear[k] = row["gear"]
        new = top.fine
        fine[k] = new
        slip = ((1 - code_share) * tuning.slip_ui(code) + code_share * tuning.slip_ui(new))
        kick = rng.normal(0.0, noise_ui) if noise_ui > 0 else 0.0
        phi[k + 1] = phi[k] + slip - prc(phi[k]) + kick
        code = new
    ui_ps = 1e12 / (n * fref)
    pos = 0.5 + phi
    delay_ps = (pos[:-1] % 1.0) * ui_ps
    count = n - (np.floor(pos[1:]) - np.floor(pos[:-1])).astype(int)
    return Run(phi=phi[:-1].copy(), bb=bb, voted=voted, fine=fine, fine_win=fine_win, gear=gear,
               delay_ps=delay_ps, count=count, null=null, n=n, ui_ps=ui_ps)


def lock(r, start, length=LOCK_CYCLES):
    """benches/measure.py's lock() over votes [start, start + length): (locked 0/1, reasons)."""
    s = r.votes(start, length)
    return measure.lock(r.count[s], r.delay_ps[s], r.fine[s], r.bb[s], r.null, r.n)


def settle_vote(values, center, tol, reset_cycles=1):
    """First vote index n from which |values[k] - center| <= tol for every later cycle k.

    values are per reference cycle (reset cycle included); a run already inside from cycle 0 gives
    -reset_cycles. Raises measure.NotSettled when the last value is outside, ModelError on input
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
        raise measure.NotSettled(f"last value {v[-1]:.4g} is outside {center:.4g} +- {tol:.4g}")
    return int(out[-1]) + 1 - reset_cycles


# ----------------------------------------------------------------------------- with skips

SKIP_PERIOD = 8
LOCK_DECISIONS = 16                      # class S decisions the lock rule judges
SKIPPED, CLASS_I, CLASS_S = -1, 0, 1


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
    kind: np.ndarray         # the decision's class: CLASS_S, CLASS_I, or SKIPPED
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
    from .track import Track

    detector = model.detector
    tuning = model.tuning
    phi0 = _real("phi0", phi0, -10.0, 10.0)
    noise = _real("noise_ps", noise_ps, 0.0, 100.0) * 1e-12 / model.ui_s
    code_share = _real("code_share", code_share, 0.0, 1.0)
    if not schedule:
        raise ModelError("the schedule has no stage")
    if track is None:
        track = Track(k=k, reset_band=model.band, reset_fine=start_fine, reset_trim=start_trim,
                      reset_inj=1)
    rng = np.random.default_rng(seed)

    rows = []
    phi, code, trim, inj, last_inj = phi0, track.fine, track.trim, track.inj_en, 1
    for index, stage in enumerate(schedule):
        skips = decisions = 0
        while (skips < stage.skips) if stage.skips else (decisions < stage.decisions):
            class_s = bool(inj and not last_inj)
            kick = rng.normal(0.0, noise) if noise > 0 else 0.0
            threshold = detector.threshold(trim, class_s)
            late = int(phi + kick > threshold)
            track.negedge(late, inj_on=1, trk_en=int(stage.tracking), ofs_en=int(stage.offset),
                          gear=stage.gear, cfg_shift_acq=stage.shift_acq,
                          cfg_shift_trk=stage.shift_trk, cfg_dec=stage.dec_m - 1)
            kind = CLASS_S if class_s else CLASS_I if inj else SKIPPED
            expected = {CLASS_S: "S", CLASS_I: "I", SKIPPED: None}[kind]
            if track.cls != expected:
                raise ModelError(f"window {len(rows)}: the logic took a class {track.cls} decision "
                                 f"where the ring saw class {expected}")
            new = track.fine
            slip = (1 - code_share) * tuning.slip_ui(code) + code_share * tuning.slip_ui(new)
            pull = model.prc(phi) if inj else 0.0
            rows.append((phi, inj, kind, late, threshold, trim, new, code, index, pull))
            skips += not inj
            decisions += class_s
            phi = phi + slip - pull
            code, trim, last_inj, inj = new, track.trim, inj, track.inj_en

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
    if np.ptp(delays) >= measure.LOCK_DELAY_SPAN_PS:
        reasons.append(f"delay moves {np.ptp(delays):.3f} ps >= {measure.LOCK_DELAY_SPAN_PS} ps")
    off = np.abs(r.fine[tail] - r.null)
    if off.max() > measure.LOCK_FINE_LSB:
        reasons.append(f"fine code {int(r.fine[tail][np.argmax(off)])} is {int(off.max())} LSB "
                       f"from null {r.null} (> {measure.LOCK_FINE_LSB})")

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
