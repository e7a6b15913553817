"""The tracking gear's bandwidth with the skip-referenced filter, linearised."""

import math

import numpy as np

from .common import ModelError, _int, _real
from .track import Track
from .window import CLASS_S, SKIP_PERIOD, Stage, skip_run

FRAC_BITS = Track().frac_w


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


SKIP_DITHER_PERIODS = 1024


def skip_loop_gain(model, gain, shift_trk, dec_m, w, k=SKIP_PERIOD):
    """The skip-referenced tracking gear's open-loop gain at w radians a reference cycle.

    Fine moves once a group of dec_m class S decisions, one a skip period of k windows. Lifted to
    the group rate, z = exp(j w L) with L = dec_m k windows, and indexed from the window whose decision moves the
    code: that window's interval runs half on the old code, and a skipped window (the one before
    each class S decision) lets its slip through in full,
        phi[i+1] = a[i] phi[i] + N lsb c,    a = 1 - beta, or 1 where window i is skipped.
    The next group's decisions see phi at i = k, 2k, .. L, and
        L(z) = step gain mean(P) / (z - 1).
    """
    period = _int("k", k, 3, 64)
    step = 2.0 ** -min(shift_trk, FRAC_BITS)
    a_inj = 1.0 - model.beta
    b = model.n * model.lsb
    length = dec_m * period
    z = complex(math.cos(w * length), math.sin(w * length))

    # phi[i] = coef[i] phi[0] + rest[i] for a code c[j] = 1
    coef, rest = [1.0 + 0j], [0j]
    for i in range(length):
        skipped = i % period == period - 1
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
    """blocks.track_bw_mhz: where |skip_loop_gain| falls through 1, with the sampler linearised
    by group_gain. The offset loop moves SCLK's trim one step a skip period on class I decisions
    and is left out.

    We take the least timing noise the sampler can see at this corner, because less noise means
    more gain and a wider loop. noise_ps is the rms phase error of the ring against a noiseless
    reference (the jitter estimate's figure, dither included). It is never below the wander of the
    class S decisions' phase in the loop's own code dither (skip_dither_ui), which every chip has,
    and without noise_ps it is that alone. What noise_ps holds beyond the dither is taken as white
    from vote to vote.
    """
    shift_trk = _int("shift_trk", shift_trk, 0, 7)
    dec_m = _int("dec_m", dec_m, 1, 16)
    k = _int("k", k, 3, 64)
    noise_ps = 0.0 if noise_ps is None else _real("noise_ps", noise_ps, 0.0, 100.0)
    if not 0.0 < model.beta < 2.0:
        raise ModelError(f"beta = {model.beta:.3g}: the injection does not hold a phase to track")
    gain = _sampler_gain(model, noise_ps, skip_dither_ui(model, shift_trk, dec_m, k), dec_m)
    return _unity_mhz(model, lambda w: abs(skip_loop_gain(model, gain, shift_trk, dec_m, w, k)),
                      math.pi / (dec_m * k))
