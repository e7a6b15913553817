"""The tracking gear's bandwidth: linearised, and measured on the bang-bang loop."""

import dataclasses
import math

import numpy as np

from .common import ModelError, _int, _real
from .jw_track import FRAC_BITS, JwTrack
from .prc import PRC_POINTS
from .tuning import sampler
from .window import CLASS_S, SKIP_PERIOD, Stage, run, skip_run

DITHER_CYCLES = 4096
TRACK_SHIFT, TRACK_DEC = 6, 4          # tracking gear: 1/64 LSB a group of 4 votes
TRACK_SETTLE_CYCLES = 4096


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
    gain = _sampler_gain(model, noise_ps, dither_ui(model, shift_trk, dec_m), dec_m)
    return _unity_mhz(model, lambda w: abs(loop_gain(model, gain, shift_trk, dec_m, w)),
                      math.pi / dec_m)


def _sampler_gain(model, noise_ps, dither, dec_m):
    """group_gain with the dither and what noise_ps (rms, ps) holds beyond it as white noise."""
    noise = noise_ps * 1e-12 / model.ui_s
    white = math.sqrt(noise ** 2 - dither ** 2) if noise > dither else 0.0
    if dither == 0.0 and white == 0.0:
        raise ModelError("the decisions sit on their threshold with no noise: the bang-bang gain "
                         "is not finite")
    return group_gain(dec_m, dither, white)


def _unity_mhz(model, magnitude, w_max):
    """Where magnitude(w) falls through 1 below w_max (radians a reference cycle), in MHz."""
    lo, hi = 1e-9, w_max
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


# ----------------------------------------------------------------- the skip-referenced filter

SKIP_DITHER_PERIODS = 1024


def skip_loop_gain(model, gain, shift_trk, dec_m, w, k=None):
    """The skip-referenced tracking gear's open-loop gain at w radians a reference cycle.

    Fine moves once a group of dec_m class S decisions, one a skip period of k windows (k None:
    no window is skipped and every window votes, which is loop_gain). Lifted to the group rate,
    z = exp(j w L) with L = dec_m k windows, and indexed from the window whose decision moves the
    code: that window's interval runs half on the old code, and a skipped window (the one before
    each class S decision) lets its slip through in full,
        phi[i+1] = a[i] phi[i] + N lsb c,    a = 1 - beta, or 1 where window i is skipped.
    The next group's decisions see phi at i = k, 2k, .. L, and
        L(z) = step gain mean(P) / (z - 1).
    """
    period = 1 if k is None else _int("k", k, 3, 64)
    step = 2.0 ** -min(shift_trk, FRAC_BITS)
    a_inj = 1.0 - model.beta
    b = model.n * model.lsb
    length = dec_m * period
    z = complex(math.cos(w * length), math.sin(w * length))

    # phi[i] = coef[i] phi[0] + rest[i] for a code c[j] = 1
    coef, rest = [1.0 + 0j], [0j]
    for i in range(length):
        skipped = k is not None and i % period == period - 1
        a = 1.0 if skipped else a_inj
        drive = b * (0.5 / z + 0.5) if i == 0 else b
        coef.append(a * coef[-1])
        rest.append(a * rest[-1] + drive)
    p0 = rest[length] / (z - coef[length])
    votes = [coef[m * period] * p0 + rest[m * period] for m in range(1, dec_m + 1)]
    return step * gain * (sum(votes) / dec_m) / (z - 1)


def skip_dither_ui(model, shift_trk, dec_m=1, k=SKIP_PERIOD):
    """rms of the class S decisions' phase about their threshold in the model's own noiseless loop,
    both loops running from the null and the trim code that balances class I there."""
    trim = min(max(int(round(model.detector.trim_for(model.prc.zero))), 0), 255)
    stage = Stage("tracking", True, True, gear=1, shift_trk=shift_trk, dec_m=dec_m,
                  skips=SKIP_DITHER_PERIODS)
    r = skip_run(model, model.prc.zero, model.null, trim, [stage], k=k)
    s = np.flatnonzero(r.kind == CLASS_S)
    s = s[s.size // 2:]
    return float(np.sqrt(np.mean((r.phi[s] - r.threshold[s]) ** 2)))


def skip_track_bw_mhz(model, shift_trk, dec_m, noise_ps=None, k=SKIP_PERIOD):
    """blocks.track_bw_mhz for the skip-referenced filter: where |skip_loop_gain| falls through 1,
    the sampler linearised by group_gain on the class S decisions' dither (skip_dither_ui) and
    what noise_ps holds beyond it, as in track_bw_mhz. The offset loop moves SCLK's trim one step
    a skip period on class I decisions and is left out."""
    shift_trk = _int("shift_trk", shift_trk, 0, 7)
    dec_m = _int("dec_m", dec_m, 1, 16)
    k = _int("k", k, 3, 64)
    noise_ps = 0.0 if noise_ps is None else _real("noise_ps", noise_ps, 0.0, 100.0)
    if not 0.0 < model.beta < 2.0:
        raise ModelError(f"beta = {model.beta:.3g}: the injection does not hold a phase to track")
    gain = _sampler_gain(model, noise_ps, skip_dither_ui(model, shift_trk, dec_m, k), dec_m)
    return _unity_mhz(model, lambda w: abs(skip_loop_gain(model, gain, shift_trk, dec_m, w, k)),
                      math.pi / (dec_m * k))
