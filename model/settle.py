"""The two-run form's settling run: the loop at one corner with the logic's codes, from the lock
run's start, to the lock rule, noiseless and with the sampler's noise."""

import dataclasses

import numpy as np

from .common import LOCK_CYCLES, LOCK_FINE_LSB, ModelError, NotSettled, _int, _real
from .detector import TRIM_MID
from .track import LoopTop
from .window import LOCK_DECISIONS, SKIP_PERIOD, Stage, class_lock, logic_run, settle_vote, skip_run

PRESET_OFFSET_LSB = 8
PHASE_ERROR_DEG = 90.0

# Gears the loop bench writes into the logic, counted in class S decisions. The trim walks back one
# step a skip period from where the search left it at the preset's drift, 60 codes and more at tt
# and ss, so the tracking gear must still follow it: 1/8 LSB a decision.
ACQ_DECISIONS = 48
SHIFT_ACQ, SHIFT_TRK, DEC_TRK = 0, 3, 1
GEARS = {"acq_s": ACQ_DECISIONS, "shift_acq": SHIFT_ACQ, "shift_trk": SHIFT_TRK, "dec_m": DEC_TRK}
LOGIC_KEYS = ("acq_s", "shift_acq", "shift_trk", "dec_m", "k", "ofs_acq", "skip_phase")

# the run ends this many class S decisions into the tracking gear
TRACK_DECISIONS = 128

# the sampler's timing noise, rms: assumed until the jitter estimate measures it
NOISE_PS = 0.3


@dataclasses.dataclass(frozen=True)
class Settled:
    locked: int
    reasons: list
    counts: dict
    fine: int                # codes leaving the logic at the run's end
    trim: int
    cycles: int              # reference cycles run
    fine_settle_cycle: float  # first cycle from which fine stays within 2 LSB of the null
    spe_ps: float            # mean |correction| of the last 16 injected windows
    spe_signed_ps: float
    margin_lsb: int          # LOCK_FINE_LSB - max |fine - null| over the judged cycles
    fine_offset_lsb: float   # mean fine - null over the judged cycles
    run: object


@dataclasses.dataclass(frozen=True)
class Judged:
    """The settling run without and with the sampler's noise. Both must lock."""
    noiseless: Settled
    noisy: Settled

    @property
    def locked(self):
        return int(self.noiseless.locked and self.noisy.locked)

    @property
    def margin_lsb(self):
        return min(self.noiseless.margin_lsb, self.noisy.margin_lsb)

    @property
    def reasons(self):
        return ([f"noiseless: {reason}" for reason in self.noiseless.reasons]
                + [f"{NOISE_PS} ps sampler noise: {reason}" for reason in self.noisy.reasons])


def spe(r, windows=LOCK_CYCLES):
    """The correction each injected window makes, over the last `windows` injected windows: the
    mean magnitude and the signed mean, in ps."""
    pulls = r.pull[r.injected][-windows:] * r.ui_ps
    return float(np.mean(np.abs(pulls))), float(np.mean(pulls))


def logic_top(model, preset, start_trim, logic=None):
    """The bench top's twin with the logic's configuration (cosim.compile's keywords; GEARS when
    None, and the top's own skip period, search length and skip phase where not given)."""
    logic = dict(GEARS if logic is None else logic)
    unknown = sorted(set(logic) - set(LOGIC_KEYS))
    if unknown:
        raise ModelError(f"the logic has no setting {', '.join(unknown)}")
    return LoopTop(model.band, preset, preset_trim=start_trim, **logic)


def settle(model, logic=None, start_trim=TRIM_MID, preset_lsb=PRESET_OFFSET_LSB,
           phase_error_deg=PHASE_ERROR_DEG, noise_ps=NOISE_PS, seed=1,
           track_decisions=TRACK_DECISIONS, track_class=None):
    """The settling run: from the null + preset_lsb, trim at start_trim and the phase
    phase_error_deg late of the zero-work point, the bench top's twin configured with `logic`
    runs the offset search and both gears; judged by class_lock. track_class replaces the top's
    filter with a class built alike (a planted fault)."""
    preset = model.null + _int("preset_lsb", preset_lsb, -64, 64)
    phi0 = model.prc.zero + _real("phase_error_deg", phase_error_deg, -180.0, 180.0) / 360.0
    top = logic_top(model, preset, start_trim, logic)
    if track_class is not None:
        top.track = track_class(k=top.k, reset_band=top.preset_band, reset_fine=top.preset_fine,
                                reset_trim=top.preset_trim, reset_skip=top.skip_phase,
                                reset_ofs_acq=top.ofs_acq, reset_inj=1)
    _int("track_decisions", track_decisions, LOCK_DECISIONS, 2**16)
    r = logic_run(model, phi0, top, track_decisions, noise_ps=noise_ps, seed=seed)
    return _judge(model, r)


def judge(model, logic=None, seed=1, **start):
    """settle() noiseless and with NOISE_PS of sampler noise (seeded)."""
    return Judged(noiseless=settle(model, logic, noise_ps=0.0, seed=seed, **start),
                  noisy=settle(model, logic, noise_ps=NOISE_PS, seed=seed, **start))


def held(model, logic=None, start_trim=TRIM_MID, preset_lsb=PRESET_OFFSET_LSB,
         phase_error_deg=PHASE_ERROR_DEG, noise_ps=NOISE_PS, seed=1,
         track_decisions=TRACK_DECISIONS):
    """The settling run's gears with the offset loop held throughout (trim stays at start_trim),
    which the logic has no setting for: the filter's twin driven stage by stage."""
    gears = dict(GEARS if logic is None else logic)
    preset = model.null + _int("preset_lsb", preset_lsb, -64, 64)
    phi0 = model.prc.zero + _real("phase_error_deg", phase_error_deg, -180.0, 180.0) / 360.0
    stages = [Stage("acquisition gear", False, True, gear=0, shift_acq=gears["shift_acq"],
                    decisions=_int("acq_s", gears["acq_s"], 1, 2**16)),
              Stage("tracking gear", False, True, gear=1, shift_trk=gears["shift_trk"],
                    dec_m=gears["dec_m"],
                    decisions=_int("track_decisions", track_decisions, LOCK_DECISIONS, 2**16))]
    r = skip_run(model, phi0, preset, start_trim, stages, noise_ps=noise_ps, seed=seed,
                 k=gears.get("k", SKIP_PERIOD))
    return _judge(model, r)


def _judge(model, r):
    locked, reasons, counts = class_lock(r)
    try:
        fine_settle = float(settle_vote(r.fine, model.null, LOCK_FINE_LSB + 0.5, reset_cycles=0))
    except NotSettled:
        fine_settle = float("inf")
    magnitude, signed = spe(r)
    tail = r.fine[-LOCK_CYCLES:] - model.null
    return Settled(locked=locked, reasons=reasons, counts=counts, fine=int(r.fine[-1]),
                   trim=int(r.trim_win[-1]), cycles=int(r.phi.size), fine_settle_cycle=fine_settle,
                   spe_ps=magnitude, spe_signed_ps=signed,
                   margin_lsb=int(LOCK_FINE_LSB - np.max(np.abs(tail))),
                   fine_offset_lsb=float(np.mean(tail)), run=r)
