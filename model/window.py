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
