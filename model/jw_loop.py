"""JEWIL closed loop, one step per reference cycle: injection-locked ring plus tracking filter.

Phase. phi[k] is the phase of stage 0's fall against d1 (the middle of injection window k), in
output cycles (UI = 1/(N fref), 250 ps at 4 GHz); phi > 0 is a late ring. Between window k and
window k+1 the ring runs N of its own cycles, which take N/f seconds against 1/fref:

    phi[k+1] = phi[k] + N * sum_i s_i * (N fref - f_i) / f_i  -  PRC(phi[k])  (+ noise)

with f_i the free-running frequency of each code that holds during the interval and s_i its share
of the interval (below). A slow ring (f < N fref) grows late. PRC(phi) is the phase that one window
removes: odd, zero at phi = 0, slope beta at lock (stable for 0 < beta < 2), unstable root at
+-0.5 UI. Adler's weak-injection limit is PRC = beta/(2 pi) sin(2 pi phi); a measured PRC is a
24-point table, interpolated periodically.

Tuning. f_free(fine) = f0 (1 - lsb (fine - null)), f0 = N fref: more fine code, more C, slower.
The band is fixed here.

Sampler. bb_late[k] = 1 when phi[k] + offset > 0 (stage 3 not yet crossed at d0: ring late). It
sees the phase before window k acts.

Filter and its timing, as rtl/jw_track.sv inside benches/tb/jw_loop_top.sv do it. Reference cycle
k starts at the k-th rising edge of clk_ref after time 0 (k = 0, 1, ...); window k follows that edge
and the filter acts on the falling edge of cycle k, T/2 later:
  - reset is held until the second rising edge (cycle 1): cycle 0 takes no vote, and the codes sit
    at the presets (the filter's reset values) through cycle 0;
  - vote n (n = 0, 1, ...) is taken at the falling edge of cycle k = n + 1 from bb_late[k], in the
    acquisition gear for n < acq_cycles and in the tracking gear after;
  - the code that vote n makes leaves the logic at that same falling edge: it holds for the second
    half of cycle k (share s = 1/2 of the interval from window k to window k+1; the first half runs
    on the code of vote n-1) and through window k+1, so vote n first moves phi[k+2].
Lock windows and settling times below count votes: vote n is reference cycle n + 1.

Lock rule: benches/measure.py's lock() over 16 cycles: every cycle N phase-0 periods, the
reference-to-phase-0 delay span < 5 ps, fine within +-2 LSB of the null code, |#late - #early| <= 4.
The model's phase-0 delay is ((1/2 + phi) mod 1) UI: at lock the edge sits half a UI from the
point where the measured delay wraps.

Adler's locking time (continuous limit of the sine map, no frequency error):
    dphi/dk = -(beta/(2 pi)) sin(2 pi phi)  =>  tan(pi phi[k]) = tan(pi phi0) exp(-beta k)
    k_lock = ln(tan(pi |phi0|) / tan(pi tol)) / beta   cycles,   t_lock = k_lock / fref.

    python3 -m model.jw_loop sweep      prints the lock grid and settling table (reported figures)
"""

from __future__ import annotations

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from benches import measure  # the lock rule lives in one place

N_DIV = 16
FREF = 250e6
PRC_POINTS = 24
LOCK_CYCLES = measure.LOCK_CYCLES        # 16
PHASE_TOL_UI = 0.02                      # 5 ps at 4 GHz


class ModelError(ValueError):
    """A parameter or input the model cannot use."""


def _int(name, value, lo, hi):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be an integer, got {value!r}")
    if not lo <= value <= hi:
        raise ModelError(f"{name} = {value} is outside {lo}..{hi}")
    return int(value)


def _real(name, value, lo=-math.inf, hi=math.inf):
    if isinstance(value, (bool, np.bool_)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(x) or not lo <= x <= hi:
        raise ModelError(f"{name} = {value!r} is not finite or outside [{lo}, {hi}]")
    return x


# ------------------------------------------------------------------------------- phase response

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


# ------------------------------------------------------------------------------- tuning line

@dataclasses.dataclass(frozen=True)
class Tuning:
    """f_free(fine) = f0 (1 - lsb (fine - null)), f0 = N fref unless given."""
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

    def f_free(self, fine):
        f0 = self.n * self.fref if self.f0 is None else self.f0
        return f0 * (1 - self.lsb * (fine - self.null))

    def slip_ui(self, fine):
        """Lateness one reference interval adds on this code: N (N fref - f) / f, in UI."""
        f = self.f_free(fine)
        return self.n * (self.n * self.fref - f) / f


def sampler(phi, offset=0.0):
    """bb_late: 1 when the ring is late at d0 (phi + offset > 0)."""
    return 1 if phi + offset > 0 else 0


# ------------------------------------------------------------------------------- jw_track twin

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

        # one vote and the decimated decision (v = -1 when late)
        vote = -1 if bb_late else 1
        sum_now = self.dec_sum + vote
        dec_done = self.dec_cnt >= dec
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


# ------------------------------------------------------------------------------- closed loop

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
        extra_cycles=LOCK_CYCLES, sampler_sign=1, noise_ui=0.0, seed=1, code_share=0.5):
    """The closed loop from reset: 1 reset cycle, acq_cycles + track_cycles + extra_cycles votes.

    prc: a SinePrc/TablePrc (default SinePrc(beta)). sampler_sign = -1 inverts bb_late (a fault).
    noise_ui: rms white phase noise added per cycle (seeded). code_share: the share of each
    interval that runs on the newer code (1/2: codes change on the falling edge).
    """
    tuning = Tuning(null=null, lsb=lsb, n=n, fref=fref)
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


# ------------------------------------------------------------------------------- Adler

def adler_cycles(beta, phi0, tol):
    """Adler's closed form: cycles for the sine map's phase to fall from |phi0| to tol."""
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


# ------------------------------------------------------------------------------- sweep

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
        sys.exit("usage: python3 -m model.jw_loop sweep")
