"""The jitter estimate: the ring's phase noise from its impulse sensitivity and device noise, shaped
by the injection lock, and each source's timing noise integrated over a band."""

import dataclasses
import math

import numpy as np

from .common import ModelError, _real

BAND_HZ = (10e3, 125e6)
GRID_POINTS = 2000  # log-spaced frequencies across the band

# The stated reference for the second figure: a 250 MHz crystal oscillator's phase noise (dBc/Hz),
# log-linear between points and flat beyond both ends.
REFERENCE_PROFILE = ((1e3, -110.0), (1e4, -130.0), (1e5, -145.0), (1e6, -150.0))


def _array(name, values, size=None):
    try:
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds something that is not a number") from None
    if v.ndim != 1 or (size is not None and v.size != size) or v.size < 1:
        raise ModelError(f"{name} must be a 1-d sequence" + (f" of {size}" if size else ""))
    if not np.all(np.isfinite(v)):
        raise ModelError(f"{name} holds NaN or infinity")
    return v


def band_grid(band=BAND_HZ, points=GRID_POINTS):
    lo, hi = band
    if not 0 < lo < hi:
        raise ModelError(f"band {band} is not 0 < low < high")
    return np.geomspace(lo, hi, points)


def integrate_rms(f, psd):
    """rms of a one-sided PSD over its grid: sqrt(integral S df), trapezoid in log f."""
    f = _array("frequencies", f)
    psd = _array("PSD", psd, f.size)
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("the frequencies must be positive and strictly increasing")
    if np.any(psd < 0):
        raise ModelError("a PSD cannot be negative")
    return float(math.sqrt(np.trapezoid(psd * f, np.log(f))))


# ---- the free ring from its impulse sensitivity ----

@dataclasses.dataclass(frozen=True)
class RingNoise:
    """The free ring's timing noise, x in seconds, one-sided:

        S_x(f) = (white + flicker / f) / (2 pi f)^2

    white   = nodes sum_d mean_t(g^2 W_d)                    (s^2 Hz)
    flicker = nodes sum_d mean_t(g sqrt(F_d))^2              (s^2 Hz^2)

    g(t) is the delay a charge into one ring node adds at time t of the cycle (s/C), and device d's
    drain noise at the bias of time t is W_d(t) + F_d(t)/f (A^2/Hz). Every node is taken as alike, so
    one node's sum is multiplied by the node count. Flicker only reaches the phase through the
    cycle's mean of g sqrt(F), the slow part of the sensitivity."""
    white: float
    flicker: float

    def psd(self, f):
        f = np.asarray(f, dtype=float)
        return (self.white + self.flicker / f) / (2 * np.pi * f) ** 2

    def cycle_jitter_s(self, period):
        """rms of the white part's walk over one period (s)."""
        return math.sqrt(self.white * period / 2)


def ring_noise(isf, white, flicker, nodes=8):
    """RingNoise from the sensitivity g at M evenly spaced times of one cycle (s/C) and each device's
    white (A^2/Hz) and flicker (A^2) parts at the same times, arrays of shape (devices, M)."""
    g = _array("isf", isf)
    w = np.asarray(white, dtype=float)
    fl = np.asarray(flicker, dtype=float)
    if w.ndim != 2 or fl.shape != w.shape or w.shape[1] != g.size:
        raise ModelError(f"device noise must be (devices, {g.size}), got {w.shape} and {fl.shape}")
    if not (np.all(np.isfinite(w)) and np.all(np.isfinite(fl))) or np.any(w < 0) or np.any(fl < 0):
        raise ModelError("device noise must be finite and not negative")
    if not (isinstance(nodes, int) and nodes >= 1):
        raise ModelError(f"nodes = {nodes!r}")
    white_part = nodes * float(np.sum(np.mean(g ** 2 * w, axis=1)))
    flicker_part = nodes * float(np.sum(np.mean(g * np.sqrt(fl), axis=1) ** 2))
    return RingNoise(white_part, flicker_part)


def flicker_white_fit(f, psd):
    """(W, F) of S(f) = W + F/f through a device's noise spectrum, least squares on relative error.
    Raises when the two terms do not describe the spectrum within 20 %."""
    f = _array("frequencies", f)
    s = _array("noise spectrum", psd, f.size)
    if f.size < 3 or np.any(f <= 0) or np.any(s <= 0):
        raise ModelError("the spectrum needs three or more positive points")
    design = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (w, fl), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    w, fl = max(w, 0.0), max(fl, 0.0)
    worst = float(np.max(np.abs((w + fl / f) / s - 1)))
    if worst > 0.2:
        raise ModelError(f"W + F/f misses the spectrum by {worst * 100:.0f} %")
    return float(w), float(fl)


def cell_fit(f, devices, total, tolerance=0.2):
    """(W, F) arrays of each device's part of one sensed current, W + F/f by least squares on
    relative error each. A device's own part may be too small to fit well, so the sum of the fits is
    held to the total spectrum instead, within `tolerance`."""
    f = _array("frequencies", f)
    s = _array("noise spectrum", total, f.size)
    parts = np.asarray(devices, dtype=float)
    if parts.ndim != 2 or parts.shape[1] != f.size or parts.shape[0] < 1:
        raise ModelError(f"device spectra must be (devices, {f.size}), got {parts.shape}")
    if f.size < 3 or np.any(f <= 0) or np.any(s <= 0) or not np.all(np.isfinite(parts)) or np.any(parts < 0):
        raise ModelError("the spectra need three or more positive frequencies and no negative part")
    white, flicker = np.zeros(parts.shape[0]), np.zeros(parts.shape[0])
    for d, part in enumerate(parts):
        if not np.any(part > 0):
            continue
        weight = np.maximum(part, s * 1e-9)
        design = np.column_stack([np.ones_like(f), 1 / f]) / weight[:, None]
        (w, fl), *_ = np.linalg.lstsq(design, part / weight, rcond=None)
        white[d], flicker[d] = max(w, 0.0), max(fl, 0.0)
    worst = float(np.max(np.abs((white.sum() + flicker.sum() / f) / s - 1)))
    if worst > tolerance:
        raise ModelError(f"the devices' W + F/f miss the total spectrum by {worst * 100:.0f} %")
    return white, flicker


# ---- one edge through a chain: the pulse path ----

@dataclasses.dataclass(frozen=True)
class EdgeNoise:
    """The timing noise of an edge made once a reference cycle, x in seconds: a white part of
    variance `white_var` an edge, and a flicker part whose one-sided PSD is flicker / f (s^2).
    Sampled at fref, the white part's one-sided PSD is 2 white_var / fref up to fref / 2."""
    white_var: float
    flicker: float

    def psd(self, f, fref):
        f = np.asarray(f, dtype=float)
        return 2 * self.white_var / fref + self.flicker / f


def edge_noise(sensitivity, windows, white, flicker):
    """EdgeNoise of an edge from each node's sensitivity (s/C, the edge's delay a charge adds while
    that node switches) and its devices' noise at evenly spaced points of the node's switching window.

        white_var = sum_n g_n^2 / 2 * sum_d mean(W_nd) w_n
        flicker   = sum_n sum_d (g_n mean(sqrt(F_nd)) w_n)^2

    The charge a white current of one-sided PSD W leaves in a window w has variance W w / 2, and a
    flicker current is all but constant over one window. Sensitivity, windows (s): one a node;
    white (A^2/Hz), flicker (A^2): one (devices, points) array a node."""
    g = _array("sensitivity", sensitivity)
    w = _array("windows", windows, g.size)
    if np.any(w <= 0):
        raise ModelError("a switching window must be longer than zero")
    if not (len(white) == len(flicker) == g.size):
        raise ModelError(f"device noise must be given for each of the {g.size} nodes")
    white_var = flicker_part = 0.0
    for n in range(g.size):
        wn, fn = np.asarray(white[n], dtype=float), np.asarray(flicker[n], dtype=float)
        if wn.ndim != 2 or fn.shape != wn.shape or wn.size == 0:
            raise ModelError(f"node {n}: device noise must be (devices, points) for white and flicker alike")
        if not (np.all(np.isfinite(wn)) and np.all(np.isfinite(fn))) or np.any(wn < 0) or np.any(fn < 0):
            raise ModelError(f"node {n}: device noise must be finite and not negative")
        white_var += g[n] ** 2 / 2 * float(np.sum(np.mean(wn, axis=1))) * w[n]
        flicker_part += float(np.sum((g[n] * np.mean(np.sqrt(fn), axis=1) * w[n]) ** 2))
    return EdgeNoise(white_var, flicker_part)


# ---- the sampler's timing noise ----

def sampler_timing_s(f, densities, slopes, integration_s, low=BAND_HZ[0]):
    """rms timing noise of one decision (s): each device's gate-referred noise (V^2/Hz on the grid f)
    integrated from `low` to 1 / (2 integration_s), the bandwidth of a window that integrates over
    integration_s, over the slope of the signal on its gate (V/s) at the decision."""
    f = _array("frequencies", f)
    t_int = _real("integration time", integration_s, 1e-15, 1e-9)
    k = _array("slopes", slopes)
    if np.any(np.abs(k) <= 0):
        raise ModelError("a slope of zero gives no timing")
    s = np.asarray(densities, dtype=float)
    if s.shape != (k.size, f.size) or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ModelError(f"densities must be ({k.size}, {f.size}), finite and not negative")
    high = 1 / (2 * t_int)
    if not f[0] <= low < high <= f[-1]:
        raise ModelError(f"the spectra ({f[0]:.3g}-{f[-1]:.3g} Hz) must span {low:.3g}-{high:.3g} Hz")
    grid = np.geomspace(low, high, GRID_POINTS)
    total = 0.0
    for density, slope in zip(s, k):
        level = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(density, 1e-60))))
        total += integrate_rms(grid, level) ** 2 / slope ** 2
    return math.sqrt(total)


# ---- the injection lock, one window a reference cycle ----

def _pole(f, beta, fref):
    beta = _real("beta", beta, 0.0, 2.0)
    if not 0 < beta < 2:
        raise ModelError(f"beta = {beta}: the lock is not stable")
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fref)
    return z, np.abs(z - (1 - beta)) ** 2


def lock_highpass(f, beta, fref):
    """|phi / theta_free|^2 for phi[k+1] = (1 - beta) phi[k] + (theta[k+1] - theta[k])."""
    z, den = _pole(f, beta, fref)
    return np.abs(z - 1) ** 2 / den


def lock_lowpass(f, beta, fref):
    """|phi / u|^2 for phi[k+1] = (1 - beta) phi[k] + beta u[k]: the reference's timing passes."""
    _, den = _pole(f, beta, fref)
    return beta ** 2 / den


def ring_locked_psd(ring, f, beta, fref):
    """The locked ring's own timing noise. The white walk is taken sampled exactly, one step of
    variance white T / 2 a reference cycle, which the lock turns into white T^2 / |z - (1 - beta)|^2;
    the flicker part goes through the high pass."""
    _, den = _pole(f, beta, fref)
    t_ref = 1 / fref
    return ring.white * t_ref ** 2 / den + ring.flicker / f / (2 * np.pi * f) ** 2 * lock_highpass(f, beta, fref)


def reference_psd(f, fref, profile=REFERENCE_PROFILE):
    """The reference's timing noise (s^2/Hz, one-sided) from its phase noise L(f) in dBc/Hz at fref:
    S_x = 2 L / (2 pi fref)^2."""
    points = np.asarray(profile, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise ModelError("the reference profile must be (Hz, dBc/Hz) rows at rising frequencies")
    level = np.interp(np.log10(f), np.log10(points[:, 0]), points[:, 1])
    return 2 * 10 ** (level / 10) / (2 * np.pi * fref) ** 2


def series_rms(trace, fref, band=BAND_HZ):
    """rms of a per-reference-cycle timing series (s) in the band, from its periodogram. The series
    must be long enough that its first bin lies in the band."""
    x = _array("timing series", trace)
    if x.size < 16:
        raise ModelError(f"{x.size} cycles: too short for a spectrum")
    spectrum = np.abs(np.fft.rfft(x - x.mean())) ** 2
    f = np.fft.rfftfreq(x.size, 1 / fref)
    if f[1] > band[0] * 10:
        raise ModelError(f"the series' first bin, {f[1]:.3g} Hz, is far above the band's {band[0]:.3g} Hz")
    scale = np.full(f.size, 2.0)
    scale[0] = 0.0
    if x.size % 2 == 0:
        scale[-1] = 1.0
    inside = (f >= band[0]) & (f <= band[1])
    return float(math.sqrt(np.sum(scale[inside] * spectrum[inside]) / x.size ** 2))


# ---- the tracking loop's dither ----

def dither_series(model, shift_trk, dec_m, noise_ps=0.0, seed=1):
    """The output's timing (s) a reference cycle in the model's own tracking run, from the null and
    the trim that balances class I there, second half only; noise_ps is the sampler's timing noise
    (rms, seeded), 0 for the noiseless run."""
    from .bandwidth import SKIP_DITHER_PERIODS
    from .window import Stage, skip_run

    trim = min(max(int(round(model.detector.trim_for(model.prc.zero))), 0), 255)
    stage = Stage("tracking", True, True, gear=1, shift_trk=shift_trk, dec_m=dec_m, skips=SKIP_DITHER_PERIODS)
    r = skip_run(model, model.prc.zero, model.null, trim, [stage], noise_ps=noise_ps, seed=seed)
    phi = np.asarray(r.phi, dtype=float)
    return phi[phi.size // 2:] * model.ui_s


# ---- the estimate ----

def estimate(ring, beta, fref, pulse=None, dither=None, dither_noisy=None, band=BAND_HZ):
    """Each source's rms timing noise in the band (s), with a noiseless reference, and the stated
    reference's beside them: {source: seconds}. The pulse path's edge is passed as the reference's
    is. The sampler reaches the output only through the tracking loop's votes, so its share is what
    the dither with the sampler's noise (dither_noisy) holds beyond the noiseless dither."""
    f = band_grid(band)
    out = {"ring": integrate_rms(f, ring_locked_psd(ring, f, beta, fref))}
    if pulse is not None:
        out["pulse_path"] = integrate_rms(f, pulse.psd(f, fref) * lock_lowpass(f, beta, fref))
    if dither is not None:
        out["dither"] = series_rms(dither, fref, band)
    if dither_noisy is not None:
        if dither is None:
            raise ModelError("the sampler's share needs the noiseless dither beside the noisy one")
        out["sampler"] = math.sqrt(max(series_rms(dither_noisy, fref, band) ** 2 - out["dither"] ** 2, 0.0))
    out["reference_profile"] = integrate_rms(f, reference_psd(f, fref) * lock_lowpass(f, beta, fref))
    return out
