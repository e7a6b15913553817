"""JEWIL's loop, one step a reference cycle: the injection-locked ring and its tracking filter."""

from __future__ import annotations

import dataclasses
import math
import sys
from collections.abc import Mapping

import numpy as np

from benches import measure  # the lock rule lives in one place

N_DIV = 16
FREF = 250e6
PRC_POINTS = 24
FRAC_BITS = 6                            # jw_track's FRAC_W
LOCK_CYCLES = measure.LOCK_CYCLES        # 16
PHASE_TOL_UI = 0.02                      # 5 ps at 4 GHz
SETTLE_TOL_S = 5e-12
RELOCK_SPAN_DEG = 170.0
RELOCK_STEP_DEG = 0.05  # 0.035 ps at 4 GHz
RELOCK_TAIL_CYCLES = 2000
PHASE_STEP_CYCLES = 12
FREQ_STEP_CYCLES = 8
DITHER_CYCLES = 4096
TRACK_SHIFT, TRACK_DEC = 6, 4          # tracking gear: 1/64 LSB a group of 4 votes
TRACK_SETTLE_CYCLES = 4096


class ModelError(ValueError):
    """A parameter or input the model cannot use."""


def _int(name, value, lo, hi):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be an integer, got {value!r}")
    if not lo <= value <= hi:
        raise ModelError(f"{name} = {value} is outside {lo}..{hi}")
    return int(value)


def _real(name, value, lo=-math.inf, hi=math.inf):
    if isinstance(value, (bool, np.bool_, str, bytes)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(x) or not lo <= x <= hi:
        raise ModelError(f"{name} = {value!r} is not finite or outside [{lo}, {hi}]")
    return x


def _wrap(phi):
    """Phase folded onto [-1/2, 1/2) UI."""
    return (phi + 0.5) % 1.0 - 0.5


def _keys(name, given, required, extra=False):
    if not isinstance(given, Mapping):
        raise ModelError(f"{name} must be a dict, got {type(given).__name__}")
    missing = [k for k in required if k not in given]
    unknown = sorted(str(k) for k in given if k not in required)
    if missing:
        raise ModelError(f"{name}: missing {', '.join(missing)}")
    if unknown and not extra:
        raise ModelError(f"{name}: unknown {', '.join(unknown)}")


def _phase_trace(name, values, min_cycles):
    if isinstance(values, (str, bytes)):
        raise ModelError(f"{name} must be a list of phases, got a string")
    try:
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds something that is not a number") from None
    if v.ndim != 1 or not np.all(np.isfinite(v)):
        raise ModelError(f"{name} must be a finite 1-d sequence")
    if v.size < min_cycles:
        raise ModelError(f"{name} has {v.size} cycles, the comparison needs {min_cycles}")
    return v


# ----------------------------------------------------------------------------- phase response

class SinePrc:
    """Adler's weak-injection limit: PRC(phi) = beta/(2 pi) sin(2 pi phi)."""

    def __init__(self, beta):
        self.beta = _real("beta", beta)
        if not 0.0 < self.beta < 2.0:
            raise ModelError(f"beta = {beta} outside (0, 2): lock at phi = 0 would not be stable")

    def __call__(self, phi):
        return self.beta / (2 * math.pi) * math.sin(2 * math.pi * phi)


class TablePrc:
    """A measured PRC: 24 values at phi = j/24 UI, j = 0..23, linear between, period 1 UI."""

    def __init__(self, values):
        try:
            v = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("PRC table holds a value that is not a number") from None
        if v.shape != (PRC_POINTS,):
            raise ModelError(f"PRC table needs {PRC_POINTS} values, got shape {v.shape}")
        if not np.all(np.isfinite(v)):
            raise ModelError("PRC table holds NaN or infinity")
        self.values = v
        self.beta = float((v[1] - v[-1]) * PRC_POINTS / 2)     # slope at 0, central difference

    def __call__(self, phi):
        x = (phi % 1.0) * PRC_POINTS
        j = int(x) % PRC_POINTS
        a = x - int(x)
        return float((1 - a) * self.values[j] + a * self.values[(j + 1) % PRC_POINTS])


class FittedPrc:
    """The blocks bench's table with its fitted slope at lock, period 1 UI.

    Within half a table step of the zero-work point the response is the line of slope beta through
    that point. The bench fits beta from both signs of error, and the table's chords there straddle
    lock, so they give neither side's slope. Elsewhere it is the table, linear between points.
    """

    def __init__(self, values, beta):
        table = TablePrc(values)
        if np.max(np.abs(table.values)) > 0.5:
            raise ModelError("PRC table removes more than half a UI in one window")
        self.beta = _real("beta", beta)
        if not 1e-3 <= abs(self.beta) < 4.0:
            raise ModelError(f"beta = {beta} is not the slope of a phase response")
        self.zero = _zero_near_lock(table.values, math.copysign(1.0, self.beta))
        step = 1.0 / PRC_POINTS
        chord = (table(self.zero + step) - table(self.zero - step)) / (2 * step)
        # a sharp response can be steeper at lock than its chords over a table step, so only a
        # factor of 4 (beta in other units, or from another table) is refused
        if chord * self.beta <= 0 or not 0.25 <= self.beta / chord <= 4.0:
            raise ModelError(f"beta = {self.beta:.4g} against the table's slope {chord:.4g} "
                             f"at its zero")

        # knots on the axis centred on the zero
        half = step / 2
        u = _wrap(np.arange(PRC_POINTS) * step - self.zero)
        keep = np.abs(u) >= half
        u = np.concatenate([u[keep], [-half, half]])
        y = np.concatenate([table.values[keep], [-self.beta * half, self.beta * half]])
        order = np.argsort(u)
        self.u, self.y = u[order], y[order]

    def __call__(self, phi):
        out = np.interp(_wrap(np.asarray(phi, dtype=float) - self.zero), self.u, self.y, period=1.0)
        return float(out) if out.ndim == 0 else out

    def fixed_point(self, slip):
        """The phase within a quarter UI of lock where one window removes exactly `slip` UI, on a
        segment of the lock's slope sign; the one nearest the zero-work point."""
        slip = _real("slip", slip)
        best = None
        for i in range(self.u.size - 1):
            u0, u1 = self.u[i], self.u[i + 1]
            y0, y1 = self.y[i] - slip, self.y[i + 1] - slip
            if u1 < -0.25 or u0 > 0.25 or (y1 - y0) * self.beta <= 0 or y0 * y1 > 0:
                continue
            x = u0 - y0 * (u1 - u0) / (y1 - y0)
            if abs(x) <= 0.25 and (best is None or abs(x) < abs(best)):
                best = x
        if best is None:
            raise ModelError(f"no phase near lock holds a slip of {slip:.4g} UI a cycle: "
                             f"beyond the hold range")
        return self.zero + float(best)


def _zero_near_lock(values, sign):
    """The table's zero within a quarter UI of phi = 0 with a slope of this sign, nearest 0."""
    x = _wrap(np.arange(PRC_POINTS) / PRC_POINTS)
    order = np.argsort(x)
    x, v = x[order], values[order] * sign
    best = None
    for i in range(PRC_POINTS - 1):
        a, b = v[i], v[i + 1]
        if a <= 0 <= b and a < b:
            z = x[i] - a * (x[i + 1] - x[i]) / (b - a)
            if abs(z) <= 0.25 and (best is None or abs(z) < abs(best)):
                best = z
    if best is None:
        side = "rising" if sign > 0 else "falling"
        raise ModelError(f"the phase response has no {side} zero within 0.25 UI of lock")
    return float(best)


# ----------------------------------------------------------------------------- tuning line

@dataclasses.dataclass(frozen=True)
class Tuning:
    """f_free(fine) = f0 (1 - lsb (fine - null)), f0 = N fref unless given (more C, slower)."""
    null: int
    lsb: float = 0.0003
    n: int = N_DIV
    fref: float = FREF
    f0: float | None = None

    def __post_init__(self):
        _int("null", self.null, 0, 2**11 - 1)
        _real("lsb", self.lsb, 1e-7, 0.01)
        _int("n", self.n, 1, 64)
        _real("fref", self.fref, 1e6, 1e10)
        if self.f0 is not None:
            _real("f0", self.f0, 1e6, 1e12)

    def f_free(self, fine, error=0.0):
        """`error` is a fractional frequency error on top of the code's (the supply after wake)."""
        f0 = self.n * self.fref if self.f0 is None else self.f0
        return f0 * (1 - self.lsb * (fine - self.null)) * (1 + error)

    def slip_ui(self, fine, error=0.0):
        """Lateness one reference interval adds: N (N fref - f) / f UI.

        Between two windows the ring runs N of its own cycles, which take N/f seconds against
        1/fref, so a slow ring (f < N fref) grows late.
        """
        f = self.f_free(fine, error)
        return self.n * (self.n * self.fref - f) / f


def sampler(phi, offset=0.0):
    """bb_late: 1 when the ring is late at d0 (phi + offset > 0)."""
    return 1 if phi + offset > 0 else 0


# ----------------------------------------------------------------------------- jw_track twin

class JwTrack:
    """Bit-exact twin of rtl/jw_track.sv. negedge() is one falling edge of clk with rst_n high."""

    def __init__(self, reset_band=0, reset_fine=0, band_w=5, fine_w=11, frac_w=6, sh_w=3,
                 dec_w=4, bal_w=8):
        self.band_w, self.fine_w, self.frac_w = band_w, fine_w, frac_w
        self.sh_w, self.dec_w, self.bal_w = sh_w, dec_w, bal_w
        self.acc_max = 2 ** (fine_w + frac_w) - 1
        self.half = 1 << (frac_w - 1)
        self.bal_max, self.bal_min = 2 ** (bal_w - 1) - 1, -2 ** (bal_w - 1)
        self.reset_band = _int("reset_band", reset_band, 0, 2**band_w - 1)
        self.reset_fine = _int("reset_fine", reset_fine, 0, 2**fine_w - 1)
        self.reset()

    def reset(self):
        """rst_n low: the flops take their reset values."""
        self.acc = (self.reset_fine << self.frac_w) | self.half
        self.band_q = self.reset_band
        self.dec_cnt = 0
        self.dec_sum = 0
        self.last_vote = 0
        self.upd = 0
        self.vote_bal = 0

    @property
    def fine(self):
        return self.acc >> self.frac_w

    @property
    def band(self):
        return self.band_q

    @property
    def fine_rail(self):
        return int(self.fine in (0, 2**self.fine_w - 1))

    def negedge(self, bb_late, gear=0, en=1, load=0, preset_band=0, preset_fine=0,
                shift_acq=0, shift_trk=4, dec=0):
        bb_late = _int("bb_late", bb_late, 0, 1)
        gear = _int("gear", gear, 0, 1)
        en = _int("en", en, 0, 1)
        load = _int("load", load, 0, 1)
        preset_band = _int("preset_band", preset_band, 0, 2**self.band_w - 1)
        preset_fine = _int("preset_fine", preset_fine, 0, 2**self.fine_w - 1)
        shift_acq = _int("shift_acq", shift_acq, 0, 2**self.sh_w - 1)
        shift_trk = _int("shift_trk", shift_trk, 0, 2**self.sh_w - 1)
        dec = _int("dec", dec, 0, 2**self.dec_w - 1)

        # one vote and the decimated decision (v = -1 when late); the acquisition gear takes every vote
        vote = -1 if bb_late else 1
        sum_now = self.dec_sum + vote
        dec_done = not gear or self.dec_cnt >= dec
        # step of the active gear, 2^(FRAC_W - k), k clamped to FRAC_W
        k = min(shift_trk if gear else shift_acq, self.frac_w)
        step = 1 << (self.frac_w - k)
        # saturating accumulator
        if not dec_done or sum_now == 0:
            acc_next = self.acc
        elif sum_now > 0:
            acc_next = min(self.acc + step, self.acc_max)
        else:
            acc_next = 0 if self.acc < step else self.acc - step
        # vote balance, late = +1, saturating
        if bb_late:
            bal_next = min(self.vote_bal + 1, self.bal_max)
        else:
            bal_next = max(self.vote_bal - 1, self.bal_min)

        if load:
            self.acc = (preset_fine << self.frac_w) | self.half
            self.band_q = preset_band
            self.dec_cnt, self.dec_sum, self.upd, self.vote_bal = 0, 0, 0, 0
        elif en:
            self.acc = acc_next
            self.dec_cnt = 0 if dec_done else self.dec_cnt + 1
            self.dec_sum = 0 if dec_done else sum_now
            self.last_vote = bb_late
            self.upd = int(dec_done)
            self.vote_bal = bal_next
        else:
            self.upd = 0
        return self.outputs()

    def outputs(self):
        return dict(band=self.band, fine=self.fine, fine_rail=self.fine_rail,
                    last_vote=self.last_vote, upd=self.upd, vote_bal=self.vote_bal)


class JwLoopTop:
    """Twin of benches/tb/jw_loop_top.sv: reset until the second rising edge, then one vote a
    falling edge, acquisition gear for votes n < acq_cycles. cycle() is one reference cycle."""

    def __init__(self, preset_band, preset_fine, acq_cycles, shift_acq=0, shift_trk=4, dec_m=1):
        self.preset_band = _int("preset_band", preset_band, 0, 31)
        self.preset_fine = _int("preset_fine", preset_fine, 0, 2047)
        self.acq_cycles = _int("acq_cycles", acq_cycles, 0, 2**16 - 1)
        self.shift_acq = _int("shift_acq", shift_acq, 0, 7)
        self.shift_trk = _int("shift_trk", shift_trk, 0, 7)
        self.dec = _int("dec_m", dec_m, 1, 16) - 1
        self.track = JwTrack(reset_band=preset_band, reset_fine=preset_fine)
        self.n_rise = 0
        self.rst_n = 0
        self.n_vote = 0

    def cycle(self, bb_late):
        """Rising edge, then the falling edge with the sampler's bb_late. Returns the JWTRACE row
        of the edge (vote, band, fine, gear) or None while reset holds (codes at the presets)."""
        # rising edge: both assignments are non-blocking, so each reads the old n_rise
        release = self.n_rise == 1
        if self.n_rise != 2:
            self.n_rise += 1
        if release:
            self.rst_n = 1
        if not self.rst_n:
            return None
        # falling edge: the gear is read from the old n_vote
        gear = int(self.n_vote >= self.acq_cycles)
        self.track.negedge(bb_late, gear=gear, shift_acq=self.shift_acq,
                           shift_trk=self.shift_trk, dec=self.dec)
        if self.n_vote != 2**16 - 1:
            self.n_vote += 1
        return dict(vote=self.track.last_vote, band=self.track.band, fine=self.track.fine,
                    gear=gear)

    @property
    def fine(self):
        return self.track.fine if self.rst_n else self.preset_fine


# ----------------------------------------------------------------------------- closed loop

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


# ----------------------------------------------------------------------------- Adler

def adler_cycles(beta, phi0, tol):
    """Adler's locking time in cycles, the continuous limit of the sine map with no frequency error:

        dphi/dk = -(beta / 2 pi) sin(2 pi phi)  =>  tan(pi phi[k]) = tan(pi phi0) exp(-beta k)
        k_lock = ln(tan(pi |phi0|) / tan(pi tol)) / beta

    as solved in the time-domain analysis of Adler's equation for injection-locked LC and ring
    oscillators (AUT Journal of Electrical Engineering), section 3.
    """
    beta = _real("beta", beta)
    phi0 = abs(_real("phi0", phi0, -0.5, 0.5))
    tol = _real("tol", tol, 0.0, 0.5)
    if beta <= 0 or tol <= 0 or phi0 in (0.0, 0.5) or phi0 <= tol:
        raise ModelError("need beta > 0 and 0 < tol < |phi0| < 0.5")
    return math.log(math.tan(math.pi * phi0) / math.tan(math.pi * tol)) / beta


def phase_map_cycles(prc, phi0, tol, drift_ui=0.0, max_cycles=100000):
    """The discrete map phi <- phi + drift - PRC(phi) from phi0: first k with |phi[k]| <= tol."""
    phi = _real("phi0", phi0)
    tol = _real("tol", tol, 0.0)
    for k in range(max_cycles + 1):
        if abs(phi) <= tol:
            return k
        phi = phi + drift_ui - prc(phi)
    raise ModelError(f"phase not within {tol} UI after {max_cycles} cycles")


# ----------------------------------------------------------------------------- fitted model

PARAM_KEYS = ("n_div", "fref_hz", "band", "null_fine", "f_null_hz", "prc_ui", "beta", "lsb_ppm",
              "band_step_lsb", "sampler_offset_ui", "divider", "edges", "wake")
WAKE_KEYS = ("first_edge_error_ui", "freq_error_ppm", "vddr_after_release_v", "standby_power_mw")


@dataclasses.dataclass(frozen=True)
class WakeCourse:
    """The free-running frequency error after release, from the standby-and-wake run.

    ppm against the ring's settled free-running frequency at the held codes (> 0: fast), time from
    release, linear between points and held beyond both ends.
    """
    time_ns: np.ndarray
    ppm: np.ndarray
    first_edge_error_ui: float
    vddr_after_release_v: float
    standby_power_mw: float

    @classmethod
    def fit(cls, wake):
        # the wake run reports more figures than the model reads
        _keys("wake", wake, WAKE_KEYS, extra=True)
        course = wake["freq_error_ppm"]
        if isinstance(course, (str, bytes)):
            raise ModelError("wake.freq_error_ppm must be a list of (t_ns, ppm)")
        try:
            points = np.asarray(course, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("wake.freq_error_ppm must be a list of (t_ns, ppm) numbers") from None
        if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 1:
            raise ModelError(f"wake.freq_error_ppm must be a list of (t_ns, ppm), "
                             f"got shape {points.shape}")
        if not np.all(np.isfinite(points)):
            raise ModelError("wake.freq_error_ppm holds NaN or infinity")
        time_ns, ppm = points[:, 0], points[:, 1]
        if time_ns[0] < 0 or np.any(np.diff(time_ns) <= 0):
            raise ModelError("wake.freq_error_ppm: times must start at or after release and rise")
        if np.max(np.abs(ppm)) > 1e5:
            raise ModelError("wake.freq_error_ppm: beyond 10 % is not a ring near its target")
        bounds = {"first_edge_error_ui": (-0.5, 0.5), "vddr_after_release_v": (0.0, 1.5),
                  "standby_power_mw": (0.0, 100.0)}
        scalars = {key: _real(f"wake.{key}", wake[key], *span) for key, span in bounds.items()}
        return cls(time_ns=time_ns, ppm=ppm, **scalars)

    def mean_error(self, t0_ns, t1_ns):
        """Mean fractional error over [t0, t1], exact for the piecewise-linear course."""
        inside = self.time_ns[(self.time_ns > t0_ns) & (self.time_ns < t1_ns)]
        t = np.concatenate([[t0_ns], inside, [t1_ns]])
        error = np.interp(t, self.time_ns, self.ppm) * 1e-6
        return float(np.trapezoid(error, t) / (t1_ns - t0_ns))

    def cycle_errors(self, cycles, t_ref_ns):
        """Mean error of each reference interval k, [k T, (k + 1) T], window 0 at release."""
        return np.array([self.mean_error(k * t_ref_ns, (k + 1) * t_ref_ns) for k in range(cycles)])


@dataclasses.dataclass(frozen=True)
class Model:
    """The loop at one corner, with what the blocks bench measured there."""
    n: int
    fref: float
    band: int
    null: int
    f_null: float
    prc: FittedPrc
    lsb: float
    band_step_lsb: float
    sampler_offset_ui: float
    wake: WakeCourse
    divider: Mapping
    edges: Mapping

    @classmethod
    def fit(cls, params):
        """The model from the blocks bench's parameters (keys PARAM_KEYS, wake's WAKE_KEYS)."""
        _keys("params", params, PARAM_KEYS)
        n = _int("n_div", params["n_div"], 12, 16)
        fref = _real("fref_hz", params["fref_hz"], 1e6, 1e10)
        # a null more than 1 % off N fref is beyond any hold range: not a null
        f_null = _real("f_null_hz", params["f_null_hz"], 0.99 * n * fref, 1.01 * n * fref)
        band_step = _real("band_step_lsb", params["band_step_lsb"])
        if band_step == 0:
            raise ModelError("band_step_lsb is zero")
        for key in ("divider", "edges"):
            if not isinstance(params[key], Mapping):
                raise ModelError(f"{key} must be a dict, got {type(params[key]).__name__}")
        return cls(n=n, fref=fref,
                   band=_int("band", params["band"], 0, 31),
                   null=_int("null_fine", params["null_fine"], 0, 2047),
                   f_null=f_null,
                   prc=FittedPrc(params["prc_ui"], params["beta"]),
                   lsb=_real("lsb_ppm", params["lsb_ppm"], 0.1, 1e4) * 1e-6,
                   band_step_lsb=band_step,
                   sampler_offset_ui=_real("sampler_offset_ui", params["sampler_offset_ui"],
                                           -0.25, 0.25),
                   wake=WakeCourse.fit(params["wake"]),
                   divider=params["divider"], edges=params["edges"])

    @property
    def beta(self):
        return self.prc.beta

    @property
    def ui_s(self):
        return 1.0 / (self.n * self.fref)

    @property
    def t_ref_s(self):
        return 1.0 / self.fref

    @property
    def t_ref_ns(self):
        return 1e9 / self.fref

    @property
    def tuning(self):
        return Tuning(null=self.null, lsb=self.lsb, n=self.n, fref=self.fref, f0=self.f_null)

    @property
    def balance_ui(self):
        """The sampler's balance on the phase axis: bb_late = 1 above it."""
        return self.prc.zero + self.sampler_offset_ui

    def step(self, phi, slip):
        """phi[k+1] = phi[k] + slip - PRC(phi[k])"""
        return phi + slip - self.prc(phi)


# ----------------------------------------------------------------------------- figures

def relock_cycles(model, errors_ui, tail_cycles=RELOCK_TAIL_CYCLES):
    """Reference cycles from release until phase 0 stays within 5 ps of its settled phase, for each
    wake error (UI against the settled phase); inf where it is still outside near the run's end.

    Tracking is blanked after wake, so the codes hold at the null and the ring runs at the held
    code's frequency times (1 + e(t)), e the supply's recovery. Window 0 is the first after release.
    Phase 0 is checked before each window (phi[k]) and after it (phi[k] - PRC(phi[k])); in between,
    the ring drifts from one to the other.
    """
    return _relock(model, errors_ui, tail_cycles)[0]


def _relock(model, errors_ui, tail_cycles=RELOCK_TAIL_CYCLES):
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

    phi = before + errors
    last_out = np.full(errors.shape, -1)
    for k in range(cycles):
        corrected = model.step(phi, 0.0)
        last_out = np.where(np.abs(_wrap(phi - before)) > tol, 2 * k, last_out)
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


def dither_ui(model, shift_trk, dec_m=1):
    """rms phase about the sampler's balance in the model's own noiseless tracking loop, in lock."""
    r = run(model.null, model.null, model.balance_ui, 0, DITHER_CYCLES, shift_trk=shift_trk,
            dec_m=dec_m, prc=model.prc, lsb=model.lsb, offset=-model.balance_ui, n=model.n,
            fref=model.fref, band=model.band, extra_cycles=0, f0=model.f_null)
    tail = r.phi[DITHER_CYCLES // 2:]
    return float(np.sqrt(np.mean((tail - model.balance_ui) ** 2)))


def group_gain(dec_m, dither_ui, white_ui):
    """Linearised gain of the sign of a sum of dec_m votes, in decisions a UI of the group's mean
    phase.

    The phase is the sampler's balance plus a part y that holds over a group (the dither, rms
    dither_ui, because the code moves only at group ends) plus white noise of rms white_ui,
    independent from vote to vote. Both are taken as Gaussian. Given y, a vote is early with
    q = Phi(-(x + y) / white), and E, the mean of the group's sign, has
        dE/dq = 2 M b(M - 1, (M - 1) / 2)                      M odd
        dE/dq = M (b(M - 1, M/2 - 1) + b(M - 1, M/2))          M even (a tie moves nothing)
    with b the binomial probabilities at q. The gain is the mean over y of dE/dq |dq/dx|.
    White noise alone gives g(M) sqrt(2/pi) / white, g = 1, 1, 1.5, 1.5, 1.875 ... ~ sqrt(2 M / pi),
    because the sum averages its votes. The dither alone gives sqrt(2/pi) / dither at any M, because
    the votes of a group agree.
    """
    dec_m = _int("dec_m", dec_m, 1, 16)
    dither = _real("dither_ui", dither_ui, 0.0, 0.5)
    white = _real("white_ui", white_ui, 0.0, 0.5)
    if dither == 0.0 and white == 0.0:
        raise ModelError("no timing noise at all: the bang-bang gain is not finite")
    if white <= 1e-6 * dither:
        return math.sqrt(2 / math.pi) / dither

    # dE/dq as a polynomial in q
    if dec_m % 2:
        middle = [((dec_m - 1) // 2, 2.0)]
    else:
        middle = [(dec_m // 2 - 1, 1.0), (dec_m // 2, 1.0)]

    def slope(q):
        total = np.zeros_like(q)
        for j, weight in middle:
            total += weight * math.comb(dec_m - 1, j) * q ** j * (1 - q) ** (dec_m - 1 - j)
        return dec_m * total

    if dither <= 1e-6 * white:
        return float(slope(np.array(0.5))) * _normal_pdf(0.0) / white
    width = min(dither, white / math.sqrt(dec_m))
    y = np.linspace(-10 * width, 10 * width, 4001)
    q = 0.5 * _erfc(y / (white * math.sqrt(2)))
    density = _normal_pdf(y / dither) / dither
    integrand = density * slope(q) * _normal_pdf(y / white) / white
    return float(np.trapezoid(integrand, y))


def _normal_pdf(t):
    return np.exp(-0.5 * np.square(t)) / math.sqrt(2 * math.pi)


def _erfc(t):
    return np.vectorize(math.erfc, otypes=[float])(t)


def loop_gain(model, gain, shift_trk, dec_m, w):
    """The linearised tracking gear's open-loop gain at w radians a reference cycle.

    The loop is linear and time-invariant only from group to group, so it is lifted to the group
    rate, z = exp(j w M). Over group j the votes see phi[jM + i], i = 0..M-1, and its sign moves the
    code once, on the last falling edge: c[j] = c[j-1] - step gain mean(phi). That code runs half
    of the group's last interval and then the whole next group, and the injection filters the slip,
    phi[k+1] = (1 - beta) phi[k] + N lsb c. With the group's phases P_i for a code C z^j,
        L(z) = step gain mean(P_i / C) / (1 - z^-1)
    For M = 1 this is step gain N lsb (1/2 + z^-1 / 2) / ((1 - z^-1) (z - 1 + beta)).
    """
    step = 2.0 ** -min(shift_trk, FRAC_BITS)
    a = 1.0 - model.beta
    b = model.n * model.lsb
    z = complex(math.cos(w * dec_m), math.sin(w * dec_m))
    drive = [b / z] * (dec_m - 1) + [b * (0.5 / z + 0.5)]

    # phases of the group from P_0, then P_0 from the wrap into the next group
    rest = [0j]
    for i in range(dec_m - 1):
        rest.append(a * rest[-1] + drive[i])
    p0 = (a * rest[-1] + drive[-1]) / (z - a ** dec_m)
    phases = [a ** i * p0 + rest[i] for i in range(dec_m)]
    return step * gain * (sum(phases) / dec_m) / (1 - 1 / z)


def track_bw_mhz(model, noise_ps=None, shift_trk=TRACK_SHIFT, dec_m=TRACK_DEC):
    """blocks.track_bw_mhz: the tracking gear's unity-gain frequency, where |loop_gain| falls
    through 1, with the sampler linearised by group_gain.

    We take the least timing noise the sampler can see at this corner, because less noise means
    more gain and a wider loop. noise_ps is the rms phase error of the ring against a noiseless
    reference (the jitter estimate's figure, dither included). It is never below the phase wander
    of the loop's own code dither (dither_ui), which every chip has, and without noise_ps it is
    that alone. What noise_ps holds beyond the dither is taken as white from vote to vote.
    """
    shift_trk = _int("shift_trk", shift_trk, 0, 7)
    dec_m = _int("dec_m", dec_m, 1, 16)
    noise_ps = 0.0 if noise_ps is None else _real("noise_ps", noise_ps, 0.0, 100.0)
    if not 0.0 < model.beta < 2.0:
        raise ModelError(f"beta = {model.beta:.3g}: the injection does not hold a phase to track")
    dither = dither_ui(model, shift_trk, dec_m)
    noise = noise_ps * 1e-12 / model.ui_s
    white = math.sqrt(noise ** 2 - dither ** 2) if noise > dither else 0.0
    gain = group_gain(dec_m, dither, white)

    def magnitude(w):
        return abs(loop_gain(model, gain, shift_trk, dec_m, w))

    lo, hi = 1e-9, math.pi / dec_m
    if magnitude(hi) >= 1.0:
        raise ModelError("the tracking gear's gain is above 1 up to half the group rate")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if magnitude(mid) > 1.0:
            lo = mid
        else:
            hi = mid
    return hi / (2 * math.pi) * model.fref / 1e6


def _tracking_loop(model, shift_trk, dec_m, error, noise):
    """jw_track's twin in its tracking gear from the null code, on the fitted phase response and
    tuning. error[k] is the ring's fractional frequency error over interval k, noise[k] the
    sampler's timing noise at window k (UI). Returns the code's slip, the whole slip (both against
    the null's), the phase at each window and the code leaving each falling edge."""
    tuning = model.tuning
    track = JwTrack(reset_band=model.band, reset_fine=model.null)
    base = tuning.slip_ui(model.null)
    total = error.size
    code_part, slip_part = np.empty(total), np.empty(total)
    phases, codes = np.empty(total), np.empty(total, int)
    phi, code = model.balance_ui, model.null
    # the fitted response is the line of slope beta within half a table step of its zero
    zero, half = model.prc.zero, 0.5 / PRC_POINTS
    for k in range(total):
        phases[k] = phi
        late = sampler(phi + noise[k], -model.balance_ui)
        track.negedge(late, gear=1, shift_trk=shift_trk, dec=dec_m - 1)
        new = codes[k] = track.fine
        code_part[k] = 0.5 * (tuning.slip_ui(code) + tuning.slip_ui(new)) - base
        slip = 0.5 * (tuning.slip_ui(code, error[k]) + tuning.slip_ui(new, error[k]))
        slip_part[k] = slip - base
        pull = model.beta * (phi - zero) if abs(phi - zero) < half else model.prc(phi)
        phi = phi + slip - pull
        code = new
    return code_part, slip_part, phases, codes


def track_response(model, freq_mhz, shift_trk, dec_m, amplitude_lsb, cycles, white_ps=0.0,
                   seed=1, settle_cycles=TRACK_SETTLE_CYCLES):
    """The tracking gear's open-loop gain at freq_mhz, measured on the bang-bang loop itself.

    The ring's frequency is moved by amplitude_lsb LSB at freq_mhz, and the sampler sees white
    timing noise of rms white_ps (seeded). With u the slip the injection sees and c the part the
    code makes, the loop gain is -C/U at the disturbance's frequency, C and U their Fourier terms
    over `cycles` reference cycles after settle_cycles.
    """
    shift_trk = _int("shift_trk", shift_trk, 0, 7)
    dec_m = _int("dec_m", dec_m, 1, 16)
    freq = _real("freq_mhz", freq_mhz, 1e-3, model.fref / 2e6) * 1e6
    amplitude = _real("amplitude_lsb", amplitude_lsb, 0.0, 64.0)
    if amplitude == 0.0:
        raise ModelError("amplitude_lsb is zero: nothing to respond to")
    cycles = _int("cycles", cycles, 16, 2**24)
    settle_cycles = _int("settle_cycles", settle_cycles, 0, 2**24)
    white = _real("white_ps", white_ps, 0.0, 100.0) * 1e-12 / model.ui_s
    rng = np.random.default_rng(seed)
    w = 2 * math.pi * freq / model.fref
    total = settle_cycles + cycles
    error = amplitude * model.lsb * np.sin(w * (np.arange(total) + 0.5))
    noise = rng.normal(0.0, white, total) if white > 0 else np.zeros(total)
    code_part, slip_part, _, _ = _tracking_loop(model, shift_trk, dec_m, error, noise)

    # the dither's mean is taken out, so a part period does not leak it into the terms
    turn = np.exp(-1j * w * np.arange(settle_cycles, total))
    c = code_part[settle_cycles:]
    u = slip_part[settle_cycles:]
    return complex(-np.sum((c - c.mean()) * turn) / np.sum((u - u.mean()) * turn))


@dataclasses.dataclass(frozen=True)
class Drift:
    worst_phase_ps: float    # phase about the sampler's balance
    worst_lag_lsb: float     # code against the one that cancels the drift
    slips: int               # whole UI gained or lost


def track_drift(model, drift_ppm=1000.0, time_ms=1.0, shift_trk=TRACK_SHIFT, dec_m=TRACK_DEC,
                white_ps=0.0, seed=1):
    """The tracking gear against a ring that drifts linearly by drift_ppm (> 0: faster) over
    time_ms, from lock at the null code."""
    shift_trk = _int("shift_trk", shift_trk, 0, 7)
    dec_m = _int("dec_m", dec_m, 1, 16)
    drift = _real("drift_ppm", drift_ppm, -1e4, 1e4) * 1e-6
    cycles = int(round(_real("time_ms", time_ms, 1e-3, 10.0) * 1e-3 * model.fref))
    white = _real("white_ps", white_ps, 0.0, 100.0) * 1e-12 / model.ui_s
    rng = np.random.default_rng(seed)
    error = drift * (np.arange(cycles) + 0.5) / cycles
    noise = rng.normal(0.0, white, cycles) if white > 0 else np.zeros(cycles)
    _, _, phases, codes = _tracking_loop(model, shift_trk, dec_m, error, noise)
    # f_free(code) (1 + e) = N fref
    wanted = model.null + (1 - model.n * model.fref / (model.f_null * (1 + error))) / model.lsb
    offset = phases - model.balance_ui
    wraps = np.floor(offset + 0.5)
    return Drift(worst_phase_ps=float(np.max(np.abs(offset))) * model.ui_s * 1e12,
                 worst_lag_lsb=float(np.max(np.abs(codes - wanted))),
                 slips=int(np.count_nonzero(np.diff(wraps))))


def track_bw_direct_mhz(model, shift_trk, dec_m, amplitude_lsb, cycles, white_ps=0.0, seed=1,
                        lo_mhz=0.05, hi_mhz=50.0, halvings=8):
    """Where the measured |track_response| falls through 1: bisection on a log scale between
    lo_mhz and hi_mhz, then log-linear between the last two points."""
    lo, hi = _real("lo_mhz", lo_mhz, 1e-3), _real("hi_mhz", hi_mhz, 1e-3, model.fref / 2e6)
    halvings = _int("halvings", halvings, 1, 20)

    def magnitude(f):
        return abs(track_response(model, f, shift_trk, dec_m, amplitude_lsb, cycles, white_ps,
                                  seed))

    g_lo, g_hi = magnitude(lo), magnitude(hi)
    if not g_lo > 1.0 > g_hi:
        raise ModelError(f"the measured gain ({g_lo:.3g} at {lo:g} MHz, {g_hi:.3g} at {hi:g} MHz) "
                         f"does not cross 1 between the two")
    for _ in range(halvings):
        mid = math.sqrt(lo * hi)
        g = magnitude(mid)
        if g > 1.0:
            lo, g_lo = mid, g
        else:
            hi, g_hi = mid, g
    share = math.log(g_lo) / math.log(g_lo / g_hi)
    return math.exp(math.log(lo) + share * math.log(hi / lo))


def step_trace(model, phi0_ui, cycles, code_step_lsb=0, code_share=0.5):
    """phi at each window with tracking frozen: the null code, stepped by code_step_lsb on the
    falling edge of cycle 0 (code_share of interval 0 runs on the new code)."""
    before = model.tuning.slip_ui(model.null)
    after = model.tuning.slip_ui(model.null + code_step_lsb)
    phi = np.empty(cycles)
    phi[0] = phi0_ui
    for k in range(cycles - 1):
        slip = (1 - code_share) * before + code_share * after if k == 0 else after
        phi[k + 1] = model.step(phi[k], slip)
    return phi


def phase_step_err_pct(model, phi0_ui, phi_transistor):
    """loop.phase_step_err_pct: 100 max|phi_tr - phi_model| / |phi_0|, from the same start.

    phi_transistor holds phi at each window from the first (the one at phi0_ui), tracking frozen
    at the null code. phi_0 is the start's distance from the model's settled phase. Phases are
    compared modulo 1 UI.
    """
    phi0 = _real("phi0_ui", phi0_ui, -0.5, 0.5)
    measured = _phase_trace("phi_transistor", phi_transistor, PHASE_STEP_CYCLES)
    size = abs(_wrap(phi0 - model.prc.fixed_point(model.tuning.slip_ui(model.null))))
    if size < 1.0 / PRC_POINTS:
        raise ModelError(f"a phase step of {size:.4f} UI is too small to judge the response by")
    modelled = step_trace(model, phi0, measured.size)
    return 100.0 * float(np.max(np.abs(_wrap(measured - modelled)))) / size


def freq_step_shift_ui(model, code_step_lsb):
    """The settled phase shift of a code step: step N lsb / beta UI."""
    return code_step_lsb * model.n * model.lsb / model.beta


def freq_step_err_pct(model, phi_start_ui, code_step_lsb, phi_transistor, code_share=0.5):
    """loop.freq_step_err_pct: 100 max|dphi_tr - dphi_model| / |step N lsb / beta|.

    phi_transistor holds phi at each window from the cycle whose falling edge steps the code
    (phi_start_ui's) on, tracking frozen. Each side's response is its phase against its own phase
    at the step, the model's from its settled phase at the null. Started from the transistors'
    phase instead, the model would also relax onto its own settled phase, which is the phase
    step's error and is no response to the code step.
    """
    phi_start = _real("phi_start_ui", phi_start_ui, -0.5, 0.5)
    step = _int("code_step_lsb", code_step_lsb, -64, 64)
    if step == 0:
        raise ModelError("code_step_lsb is zero: no frequency step")
    code_share = _real("code_share", code_share, 0.0, 1.0)
    measured = _phase_trace("phi_transistor", phi_transistor, FREQ_STEP_CYCLES)
    settled = model.prc.fixed_point(model.tuning.slip_ui(model.null))
    modelled = step_trace(model, settled, measured.size, step, code_share)
    shift = abs(freq_step_shift_ui(model, step))
    error = _wrap((measured - phi_start) - (modelled - settled))
    return 100.0 * float(np.max(np.abs(error))) / shift


# ----------------------------------------------------------------------------- sweep

def sweep(out=sys.stdout):
    """The figures for choosing A, T and shift_trk; printed as plain text."""
    betas, lsbs = (0.3, 0.5, 0.7, 1.0), (0.0003, 0.0006)
    accs, trks, shifts, offs, phis = (8, 12, 16), (4, 8, 16), (2, 3, 4), (-0.01, 0.0, 0.01), \
        (0.25, -0.25)
    null = 1024
    p = lambda *a: print(*a, file=out)  # noqa: E731
    p("# settling, shift_acq 0, tracking tail 400 votes, offset 0; votes from the first vote")
    p("# beta  lsb     phi0   A  shift_trk  phi_settle(5ps)  fine_settle(+-2)  phi_final_ui")
    for beta in betas:
        for lsb in lsbs:
            for phi0 in phis:
                for a in accs:
                    for sh in shifts:
                        r = run(null + 8, null, phi0, a, 400, shift_trk=sh, beta=beta, lsb=lsb)
                        fin = float(np.mean(r.phi[-LOCK_CYCLES:]))
                        try:
                            ps = settle_vote(r.phi, fin, PHASE_TOL_UI)
                        except measure.NotSettled:
                            ps = "never"
                        try:
                            fs = settle_vote(r.fine, null, 2.5)
                        except measure.NotSettled:
                            fs = "never"
                        p(f"{beta:4.1f} {lsb:.4f} {phi0:+.2f} {a:3d} {sh:4d} {ps!s:>12} "
                          f"{fs!s:>12} {fin:+.4f}")
    p("")
    p("# lock rule over votes [A+T, A+T+16): cases locked of 6 (phi0 +-0.25 x offset -0.01,0,+0.01)")
    p("# beta  lsb     A  T  shift_trk  locked/6  first reason")
    for beta in betas:
        for lsb in lsbs:
            for a in accs:
                for t in trks:
                    for sh in shifts:
                        ok, why = 0, ""
                        for phi0 in phis:
                            for off in offs:
                                r = run(null + 8, null, phi0, a, t, shift_trk=sh, beta=beta,
                                        lsb=lsb, offset=off)
                                good, reasons = lock(r, a + t)
                                ok += good
                                if reasons and not why:
                                    why = f"phi0 {phi0:+.2f} off {off:+.2f}: {reasons[0]}"
                        p(f"{beta:4.1f} {lsb:.4f} {a:3d} {t:3d} {sh:3d}   {ok}/6  {why}")


if __name__ == "__main__":
    if sys.argv[1:] == ["sweep"]:
        sweep()
    else:
        sys.exit("usage: python3 -m model.jw_loop sweep   (the lock grid and settling table)")
