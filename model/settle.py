"""The two-run form's settling run: the loop at one corner with the logic's codes, from the lock
run's start, to the lock rule."""

import dataclasses

import numpy as np

from benches import measure

from .common import LOCK_CYCLES, _int, _real
from .detector import TRIM_MID
from .window import LOCK_DECISIONS, Stage, class_lock, settle_vote, skip_run

PRESET_OFFSET_LSB = 8
PHASE_ERROR_DEG = 90.0
# the offset loop's binary search takes one skip period a step, 7 steps for 8 bits
OFFSET_SEARCH_SKIPS = 8
# The trim walks back one step a skip period from where the search left it at the preset's drift,
# 60 codes and more at tt and ss, so the tracking gear must still follow it: 1/8 LSB a decision.
ACQ_DECISIONS, TRACK_DECISIONS = 48, 128
SHIFT_ACQ, SHIFT_TRK, DEC_TRK = 0, 3, 1
NOISE_PS = 0.3


def schedule(offset=True, acq_decisions=ACQ_DECISIONS, track_decisions=TRACK_DECISIONS,
             shift_acq=SHIFT_ACQ, shift_trk=SHIFT_TRK, dec_m=DEC_TRK):
    """Offset search, then the acquisition and tracking gears, counted in class S decisions. With
    offset False the offset loop is held throughout (trim stays at its preset)."""
    stages = [Stage("offset search", True, False, skips=OFFSET_SEARCH_SKIPS)] if offset else []
    return stages + [
        Stage("acquisition gear", offset, True, gear=0, shift_acq=shift_acq,
              decisions=_int("acq_decisions", acq_decisions, 1, 2**16)),
        Stage("tracking gear", offset, True, gear=1, shift_trk=shift_trk, dec_m=dec_m,
              decisions=_int("track_decisions", track_decisions, LOCK_DECISIONS, 2**16))]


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
    run: object


def spe(r, windows=LOCK_CYCLES):
    """The correction each injected window makes, over the last `windows` injected windows: the
    mean magnitude and the signed mean, in ps."""
    pulls = r.pull[r.injected][-windows:] * r.ui_ps
    return float(np.mean(np.abs(pulls))), float(np.mean(pulls))


def settle(model, offset=True, start_trim=TRIM_MID, preset_lsb=PRESET_OFFSET_LSB,
           phase_error_deg=PHASE_ERROR_DEG, noise_ps=NOISE_PS, seed=1, **gears):
    """The settling run: from the null + preset_lsb, trim at start_trim and the phase
    phase_error_deg late of the zero-work point, through the schedule; judged by class_lock."""
    preset = model.null + _int("preset_lsb", preset_lsb, -64, 64)
    phi0 = model.prc.zero + _real("phase_error_deg", phase_error_deg, -180.0, 180.0) / 360.0
    r = skip_run(model, phi0, preset, start_trim, schedule(offset, **gears), noise_ps=noise_ps,
                 seed=seed)
    locked, reasons, counts = class_lock(r)
    try:
        fine_settle = float(settle_vote(r.fine, model.null, 2.5, reset_cycles=0))
    except measure.NotSettled:
        fine_settle = float("inf")
    magnitude, signed = spe(r)
    return Settled(locked=locked, reasons=reasons, counts=counts, fine=int(r.fine[-1]),
                   trim=int(r.trim_win[-1]), cycles=int(r.phi.size), fine_settle_cycle=fine_settle,
                   spe_ps=magnitude, spe_signed_ps=signed, run=r)


def loop_figures(model, seed=1):
    """The settling run's figures for the loop bench, and the SPE with the offset loop held at
    mid-code (unjudged)."""
    judged = settle(model, seed=seed)
    held = settle(model, offset=False, seed=seed)
    figures = {"model_locked": judged.locked, "model_fine": judged.fine, "model_trim": judged.trim,
               "model_cycles": judged.cycles, "model_fine_settle_cycle": judged.fine_settle_cycle,
               "model_spe_ps": judged.spe_ps, "model_spe_signed_ps": judged.spe_signed_ps,
               "model_spe_trim_held_ps": held.spe_ps,
               "model_spe_trim_held_signed_ps": held.spe_signed_ps}
    figures.update({f"model_{key}": value for key, value in judged.counts.items()})
    return judged, figures

