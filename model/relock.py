"""Relock after wake: the phase map from each start error with the codes held."""

import dataclasses
import functools
import math

import numpy as np

from benches import measure

from .common import LOCK_CYCLES, ModelError, _wrap
from .window import SKIP_PERIOD

SETTLE_TOL_S = 5e-12
RELOCK_SPAN_DEG = 170.0
RELOCK_STEP_DEG = 0.05  # 0.035 ps at 4 GHz
RELOCK_TAIL_CYCLES = 2000


@functools.lru_cache(maxsize=8)
def wake_injections(cycles, blanking_cycles=None, k=SKIP_PERIOD):
    """The injection enable of windows 0 .. cycles-1 after wake, from the logic's twin: both loops
    are off for the blanking (None: the whole run), so no window is skipped then, and the tracking
    loop runs after it."""
    from .track import Track

    blanking = cycles if blanking_cycles is None else blanking_cycles
    track = Track(k=k, reset_inj=1)
    out = np.empty(cycles, bool)
    for index in range(cycles):
        out[index] = track.inj_en
        running = int(index >= blanking)
        track.negedge(0, inj_on=1, trk_en=running, ofs_en=running)
    out.flags.writeable = False
    return out


def relock_cycles(model, errors_ui, tail_cycles=RELOCK_TAIL_CYCLES, blanking_cycles=None):
    """Reference cycles from release until phase 0 stays within 5 ps of its settled phase, for each
    wake error (UI against the settled phase); inf where it is still outside near the run's end.

    Tracking is blanked after wake, so the codes hold at the null and the ring runs at the held
    code's frequency times (1 + e(t)), e the supply's recovery. Window 0 is the first after release.
    The windows inject as the logic sets them (wake_injections): every window during the blanking,
    which covers the whole run unless blanking_cycles is given.
    Phase 0 is checked before each window (phi[k]) and after it (phi[k] - PRC(phi[k])); in between,
    the ring drifts from one to the other.
    """
    return _relock(model, errors_ui, tail_cycles, blanking_cycles)[0]


def _relock(model, errors_ui, tail_cycles=RELOCK_TAIL_CYCLES, blanking_cycles=None):
    """relock_cycles, and the whole cycles each start gains or loses on its way to the settled phase."""
    errors = np.atleast_1d(np.asarray(errors_ui, dtype=float))
    t_ref_ns = model.t_ref_ns
    cycles = int(math.ceil(model.wake.time_ns[-1] / t_ref_ns)) + 1 + tail_cycles
    slip = model.tuning.slip_ui(model.null, model.wake.cycle_errors(cycles, t_ref_ns))
    final_slip = model.tuning.slip_ui(model.null, model.wake.ppm[-1] * 1e-6)
    try:
        before = model.prc.fixed_point(final_slip)
    except ModelError as error:
        raise measure.NotSettled(f"relock: {error}") from None
    after = before - final_slip
    tol = SETTLE_TOL_S / model.ui_s

    injected = wake_injections(cycles, blanking_cycles)
    phi = before + errors
    last_out = np.full(errors.shape, -1)
    for k in range(cycles):
        corrected = model.step(phi, 0.0) if injected[k] else phi
        last_out = np.where(np.abs(_wrap(phi - before)) > tol, 2 * k, last_out)
        if injected[k]:
            last_out = np.where(np.abs(_wrap(corrected - after)) > tol, 2 * k + 1, last_out)
        phi = corrected + slip[k]
    # outside before window k: settled from just after it; outside after it: from window k + 1
    settled = -(-last_out // 2)
    settled = np.where(last_out >= 2 * (cycles - LOCK_CYCLES), math.inf, settled.astype(float))
    return settled, np.rint(phi - before).astype(int)


@dataclasses.dataclass(frozen=True)
class Relock:
    errors_deg: np.ndarray
    ns: np.ndarray
    roots_deg: np.ndarray  # unstable roots inside the span

    @property
    def worst(self):
        i = int(np.argmax(self.ns))
        return float(self.ns[i]), float(self.errors_deg[i])


def relock_sweep(model):
    """Relock over wake errors -170..+170 degrees in RELOCK_STEP_DEG steps.

    The slowest start sits at the span's end, or next to the unstable root where that lies inside
    the span. There the escape slows without bound as the start nears the root, so a grid alone
    gives whatever its nearest point happens to give. The root is found where two neighbouring
    starts settle a whole cycle apart, and the starts one step either side of it stand in for the
    grid's points within a step of it.
    """
    count = int(round(2 * RELOCK_SPAN_DEG / RELOCK_STEP_DEG)) + 1
    grid = np.linspace(-RELOCK_SPAN_DEG, RELOCK_SPAN_DEG, count)
    cycles, wraps = _relock(model, grid / 360.0)
    roots = []
    settles = np.isfinite(cycles)
    for i in np.nonzero((np.diff(wraps) != 0) & settles[:-1] & settles[1:])[0]:
        lo, hi = grid[i], grid[i + 1]
        for _ in range(30):
            mid = (lo + hi) / 2
            if _relock(model, [mid / 360.0])[1][0] == wraps[i]:
                lo = mid
            else:
                hi = mid
        roots.append((lo + hi) / 2)
    keep = np.array([all(abs(e - r) >= RELOCK_STEP_DEG for r in roots) for e in grid], dtype=bool)
    near = np.array([r + d for r in roots for d in (-RELOCK_STEP_DEG, RELOCK_STEP_DEG)
                     if abs(r + d) <= RELOCK_SPAN_DEG])
    near_cycles = _relock(model, near / 360.0)[0] if near.size else np.array([])
    return Relock(errors_deg=np.concatenate([grid[keep], near]),
                  ns=np.concatenate([cycles[keep], near_cycles]) * model.t_ref_ns,
                  roots_deg=np.array(roots))


def relock_ns(model, result=None):
    """blocks.relock_ns: the worst of relock_sweep. Raises measure.NotSettled when a start does not
    settle within the run."""
    result = result or relock_sweep(model)
    worst, _ = result.worst
    if not math.isfinite(worst):
        bad = result.errors_deg[~np.isfinite(result.ns)]
        raise measure.NotSettled(f"relock: {bad.size} wake errors (e.g. {bad[0]:+.2f} deg) are "
                                 f"not within 5 ps of the settled phase after "
                                 f"{RELOCK_TAIL_CYCLES} cycles")
    return worst


def relock_from_wake_ns(model):
    """Relock from the wake run's own first-edge error."""
    cycles = relock_cycles(model, [model.wake.first_edge_error_ui])[0]
    if not math.isfinite(cycles):
        raise measure.NotSettled("relock from the measured wake error does not settle")
    return float(cycles * model.t_ref_ns)
