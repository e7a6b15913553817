"""Relock after wake: the phase map from each start error with the codes held."""

import dataclasses
import functools
import math

import numpy as np

from .common import LOCK_CYCLES, ModelError, NotSettled, _wrap
from .track import Track
from .window import SKIP_PERIOD

SETTLE_TOL_S = 5e-12
RELOCK_SPAN_DEG = 170.0
RELOCK_STEP_DEG = 0.05  # 0.035 ps at 4 GHz
RELOCK_TAIL_CYCLES = 2000
ROOT_SIDE_DEG = 0.5
BLANKING_PASSES = 4
ROOT_TOL_DEG = 1e-10
ROOT_TRIALS = 15


@functools.lru_cache(maxsize=8)
def wake_injections(cycles, blanking_cycles=None, k=SKIP_PERIOD):
    """The injection enable of windows 0 .. cycles-1 after wake, from the logic's twin: both loops
    are off for the blanking (None: the whole run), so no window is skipped then, and the tracking
    loop runs after it."""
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
    which covers the whole run unless blanking_cycles is given. After the blanking the codes still
    hold, and the settled phase follows the skip pattern: a skipped window lets it drift by a
    cycle's slip, and the next windows pull it back.
    Phase 0 is checked before each window (phi[k]) and after it (phi[k] - PRC(phi[k])); in between,
    the ring drifts from one to the other.
    """
    return _relock(model, errors_ui, tail_cycles, blanking_cycles)[0]


def _relock(model, errors_ui, tail_cycles=RELOCK_TAIL_CYCLES, blanking_cycles=None):
    """relock_cycles, the whole cycles each start gains or loses on its way to the settled phase, and
    that phase on the table's axis (UI)."""
    errors = np.atleast_1d(np.asarray(errors_ui, dtype=float))
    t_ref_ns = model.t_ref_ns
    cycles = int(math.ceil(model.wake.time_ns[-1] / t_ref_ns)) + 1 + tail_cycles
    slip = model.tuning.slip_ui(model.null, model.wake.cycle_errors(cycles, t_ref_ns))
    final_slip = model.tuning.slip_ui(model.null, model.wake.ppm[-1] * 1e-6)
    try:
        before = model.prc.fixed_point(final_slip)
    except ModelError as error:
        raise NotSettled(f"relock: {error}") from None
    after = before - final_slip
    tol = SETTLE_TOL_S / model.ui_s

    # the settled phase holds at the fixed point until the first skip; from there it follows the
    # map with the final slip, since a skipped window leaves the ring to drift for a cycle
    injected = wake_injections(cycles, blanking_cycles)
    settled_before, settled_after = before, after
    phi = before + errors
    last_out = np.full(errors.shape, -1)
    for k in range(cycles):
        corrected = model.step(phi, 0.0) if injected[k] else phi
        if not injected[k] or settled_before != before:
            settled_after = model.step(settled_before, 0.0) if injected[k] else settled_before
        last_out = np.where(np.abs(_wrap(phi - settled_before)) > tol, 2 * k, last_out)
        if injected[k]:
            last_out = np.where(np.abs(_wrap(corrected - settled_after)) > tol, 2 * k + 1, last_out)
        phi = corrected + slip[k]
        if not injected[k] or settled_before != before:
            settled_before = settled_after + final_slip
    # outside before window k: settled from just after it; outside after it: from window k + 1
    settled = -(-last_out // 2)
    settled = np.where(last_out >= 2 * (cycles - LOCK_CYCLES), math.inf, settled.astype(float))
    return settled, np.rint(phi - before).astype(int), before


@dataclasses.dataclass(frozen=True)
class Relock:
    errors_deg: np.ndarray
    ns: np.ndarray
    roots_deg: np.ndarray       # unstable roots inside the span
    all_roots_deg: np.ndarray   # every unstable root, inside the span or not, in (-180, 180]
    side_errors_deg: np.ndarray  # starts ROOT_SIDE_DEG either side of each root
    side_ns: np.ndarray
    blanking_cycles: int | None  # None: no start settles, so no blanking covers the relock
    settled_ui: float            # the settled phase on the table's axis

    @property
    def worst(self):
        i = int(np.argmax(self.ns))
        return float(self.ns[i]), float(self.errors_deg[i])

    @property
    def unstable_root_deg(self):
        """The unstable root on the table's axis in [0, 360) degrees: the one nearest half a UI
        from the settled phase. NaN when no root was found."""
        if not self.all_roots_deg.size:
            return math.nan
        root = self.all_roots_deg[np.argmax(np.abs(self.all_roots_deg))]
        return float((self.settled_ui * 360.0 + root) % 360.0)

    @property
    def root_side_ns(self):
        """The worse of the starts either side of the roots; NaN when no root was found."""
        return float(np.max(self.side_ns)) if self.side_ns.size else math.nan


def _roots(model, grid, cycles, wraps):
    """Unstable roots (degrees against the settled phase) where neighbouring starts settle a whole
    cycle apart, by bisection. The gap from the span's end (+170) to its start one cycle on (+190)
    is searched as well, so a root outside the span is found too."""
    ring = np.append(grid, grid[0] + 360.0)
    ring_wraps = np.append(wraps, wraps[0] + 1)
    settles = np.append(np.isfinite(cycles), np.isfinite(cycles[0]))
    roots = []
    for i in np.nonzero((np.diff(ring_wraps) != 0) & settles[:-1] & settles[1:])[0]:
        lo, hi = ring[i], ring[i + 1]
        # many starts a pass, so the search costs a few runs
        while hi - lo > ROOT_TOL_DEG:
            trial = np.linspace(lo, hi, ROOT_TRIALS + 2)[1:-1]
            same = _relock(model, trial / 360.0)[1] == ring_wraps[i]
            below = np.nonzero(same)[0]
            above = np.nonzero(~same)[0]
            lo = trial[below[-1]] if below.size else lo
            hi = trial[above[0]] if above.size else hi
            if below.size and above.size and above[0] < below[-1]:
                raise NotSettled(f"relock: starts near {lo:+.3f} deg settle a cycle apart "
                                         f"more than once")
        roots.append(float(_wrap((lo + hi) / 720.0) * 360.0))
    return np.array(roots)


def _sweep(model, grid, roots, blanking_cycles, grid_cycles=None):
    """The grid with the starts one grid step either side of each root inside the span in place of
    the grid's points within a step of it, and the starts ROOT_SIDE_DEG either side of each root."""
    inside = roots[np.abs(roots) <= RELOCK_SPAN_DEG]
    keep = np.array([np.all(np.abs(e - inside) >= RELOCK_STEP_DEG) for e in grid], dtype=bool)
    near = np.array([r + d for r in inside for d in (-RELOCK_STEP_DEG, RELOCK_STEP_DEG)
                     if abs(r + d) <= RELOCK_SPAN_DEG])
    side = np.array([r + d for r in roots for d in (-ROOT_SIDE_DEG, ROOT_SIDE_DEG)])
    starts = np.concatenate([grid[keep], near, side])
    if grid_cycles is None:
        cycles = _relock(model, starts / 360.0, blanking_cycles=blanking_cycles)[0]
    else:
        extra = np.concatenate([near, side])
        extra_cycles = _relock(model, extra / 360.0, blanking_cycles=blanking_cycles)[0]
        cycles = np.concatenate([grid_cycles[keep], extra_cycles])
    ns = cycles * model.t_ref_ns
    in_span = np.abs(side) <= RELOCK_SPAN_DEG
    count = int(np.count_nonzero(keep)) + near.size
    return (np.concatenate([starts[:count], side[in_span]]),
            np.concatenate([ns[:count], ns[count:][in_span]]),
            np.asarray(_wrap(side / 360.0) * 360.0), ns[count:])


def relock_sweep(model):
    """Relock over wake errors -170..+170 degrees in RELOCK_STEP_DEG steps, with the logic's skip
    pattern after a blanking that covers the worst relock.

    The slowest start sits at the span's end, or next to the unstable root where that lies inside
    the span. There the escape slows without bound as the start nears the root, so a grid alone
    gives whatever its nearest point happens to give. The root is found where two neighbouring
    starts settle a whole cycle apart, and the starts one step either side of it stand in for the
    grid's points within a step of it. The starts ROOT_SIDE_DEG either side of every root are run
    as well, and count in the sweep where they lie inside the span.

    A first pass with no skip gives the roots and the worst relock; the blanking is that many
    reference cycles (never fewer than K), and the sweep is run again with skips after it. A
    start that has not settled by the end of the blanking is run on with the skips, so the
    blanking is widened and the sweep repeated until it covers the worst.
    """
    count = int(round(2 * RELOCK_SPAN_DEG / RELOCK_STEP_DEG)) + 1
    grid = np.linspace(-RELOCK_SPAN_DEG, RELOCK_SPAN_DEG, count)
    cycles, wraps, settled = _relock(model, grid / 360.0)
    roots = _roots(model, grid, cycles, wraps)

    blanking = None
    errors, ns, side_errors, side_ns = _sweep(model, grid, roots, None, cycles)
    for _ in range(BLANKING_PASSES):
        worst = float(np.max(ns))
        if not math.isfinite(worst):
            break
        need = max(SKIP_PERIOD, int(math.ceil(worst / model.t_ref_ns - 1e-9)))
        if blanking is not None and need <= blanking:
            break
        blanking = need
        errors, ns, side_errors, side_ns = _sweep(model, grid, roots, blanking)
    else:
        raise NotSettled(f"relock: a blanking of {blanking} reference cycles still ends "
                                 f"before the worst relock after {BLANKING_PASSES} passes")
    return Relock(errors_deg=errors, ns=ns, roots_deg=roots[np.abs(roots) <= RELOCK_SPAN_DEG],
                  all_roots_deg=roots, side_errors_deg=side_errors, side_ns=side_ns,
                  blanking_cycles=blanking, settled_ui=float(settled))


def relock_ns(model, result=None):
    """blocks.relock_ns: the worst of relock_sweep. Raises NotSettled when a start does not
    settle within the run."""
    result = result or relock_sweep(model)
    worst, _ = result.worst
    if not math.isfinite(worst):
        bad = result.errors_deg[~np.isfinite(result.ns)]
        raise NotSettled(f"relock: {bad.size} wake errors (e.g. {bad[0]:+.2f} deg) are "
                                 f"not within 5 ps of the settled phase after "
                                 f"{RELOCK_TAIL_CYCLES} cycles")
    return worst


def relock_from_wake_ns(model):
    """Relock from the wake run's own first-edge error."""
    cycles = relock_cycles(model, [model.wake.first_edge_error_ui])[0]
    if not math.isfinite(cycles):
        raise NotSettled("relock from the measured wake error does not settle")
    return float(cycles * model.t_ref_ns)
