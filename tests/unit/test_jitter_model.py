"""The jitter estimate's integration and shaping: known answers, a factor of 2, garbled input."""

import math

import numpy as np
import pytest

from model.common import ModelError
from model.jitter import (RingNoise, band_grid, flicker_white_fit, integrate_rms, lock_highpass, lock_lowpass,
                          reference_psd, ring_locked_psd, ring_noise, series_rms)

FREF = 250e6


def test_white_phase_noise_integrates_to_its_closed_form():
    f = band_grid((10e3, 125e6))
    level = 1e-36  # s^2/Hz
    assert integrate_rms(f, np.full(f.size, level)) == pytest.approx(math.sqrt(level * (125e6 - 10e3)), rel=1e-4)


def test_one_over_f_squared_integrates_to_its_closed_form():
    f = band_grid((10e3, 125e6))
    a = 1e-24
    exact = math.sqrt(a * (1 / 10e3 - 1 / 125e6))
    assert integrate_rms(f, a / f ** 2) == pytest.approx(exact, rel=1e-4)


def test_a_factor_of_two_in_the_psd_is_caught():
    f = band_grid()
    one = integrate_rms(f, np.full(f.size, 1e-36))
    two = integrate_rms(f, np.full(f.size, 2e-36))
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("f, psd", [([1e4, 1e5, 1e6], [1e-36, math.nan, 1e-36]),
                                    ([1e5, 1e4, 1e6], [1e-36] * 3),
                                    ([1e4, 1e5, 1e6], [1e-36, -1e-36, 1e-36]),
                                    ([1e4, 1e5, 1e6], [1e-36, 1e-36]),
                                    ([1e4, 1e5, 1e6], ["x", 1e-36, 1e-36])])
def test_garbled_spectrum_fails(f, psd):
    with pytest.raises(ModelError):
        integrate_rms(f, psd)


def test_ring_noise_known_answer():
    """g = g0 sin(2 pi t / T), white W and flicker F flat over the cycle: the white part is
    nodes W g0^2 / 2, and the flicker part is zero, because g has no mean; a flicker of
    F (1 + cos) keeps nodes F g0^2 / 16 of it through the mean of g sqrt(F)."""
    m = 48
    t = np.arange(m) / m
    g0, w, fl = 2e-3 / 1e-15, 1e-24, 1e-18  # 2 ps a fC
    isf = g0 * np.sin(2 * np.pi * t)
    flat = ring_noise(isf, [np.full(m, w)], [np.full(m, fl)], nodes=8)
    assert flat.white == pytest.approx(8 * w * g0 ** 2 / 2, rel=1e-9)
    assert flat.flicker == pytest.approx(0.0, abs=1e-12 * flat.white)
    shaped = ring_noise(isf, [np.zeros(m)], [fl * (1 + np.sin(2 * np.pi * t)) ** 2], nodes=8)
    assert shaped.flicker == pytest.approx(8 * (g0 * math.sqrt(fl) / 2) ** 2, rel=1e-9)
    # two devices add, and the node count scales
    double = ring_noise(isf, [np.full(m, w)] * 2, [np.full(m, fl)] * 2, nodes=4)
    assert double.white == pytest.approx(flat.white, rel=1e-9)


def test_ring_noise_psd_and_cycle_jitter():
    ring = RingNoise(white=1e-26, flicker=0.0)
    assert ring.psd(1e6) == pytest.approx(1e-26 / (2 * math.pi * 1e6) ** 2)
    assert ring.cycle_jitter_s(250e-12) == pytest.approx(math.sqrt(1e-26 * 250e-12 / 2))


@pytest.mark.parametrize("isf, white, flicker", [(np.ones(8), np.ones((1, 7)), np.ones((1, 7))),
                                                 (np.ones(8), np.ones((1, 8)), -np.ones((1, 8))),
                                                 ([1.0] * 7 + [math.nan], np.ones((1, 8)), np.ones((1, 8)))])
def test_ring_noise_garbled_fails(isf, white, flicker):
    with pytest.raises(ModelError):
        ring_noise(isf, white, flicker)


def test_flicker_white_fit_known_answer():
    f = np.geomspace(1e3, 1e10, 8)
    w, fl = flicker_white_fit(f, 3e-24 + 6e-18 / f)
    assert w == pytest.approx(3e-24, rel=1e-6) and fl == pytest.approx(6e-18, rel=1e-6)
    with pytest.raises(ModelError):
        flicker_white_fit(f, 3e-24 + 6e-18 / f + 1e-30 * f)  # rising with f: not W + F/f
    with pytest.raises(ModelError):
        flicker_white_fit(f[:2], [1e-24, 1e-24])


def test_lock_shapes():
    """The ring's noise is high-passed, the reference's low-passed, both by the pole at 1 - beta;
    at low frequency the reference passes whole and the ring's walk is cut by (2 pi f T / beta)^2."""
    beta, f = 0.9, np.array([10e3, 125e6])
    low = lock_lowpass(f, beta, FREF)
    assert low[0] == pytest.approx(1.0, rel=1e-6)
    assert low[1] == pytest.approx(beta ** 2 / (2 - beta) ** 2, rel=1e-9)  # z = -1
    high = lock_highpass(f, beta, FREF)
    assert high[0] == pytest.approx((2 * math.pi * 10e3 / FREF / beta) ** 2, rel=1e-3)
    assert high[1] == pytest.approx(4 / (2 - beta) ** 2, rel=1e-9)
    with pytest.raises(ModelError):
        lock_lowpass(f, 2.5, FREF)


def test_locked_white_walk_known_answer():
    """A white walk of variance white T / 2 a cycle, held by the lock: over the whole Nyquist band
    its variance is that step's over 1 - (1 - beta)^2."""
    ring, beta = RingNoise(white=1e-26, flicker=0.0), 0.5
    f = np.linspace(1.0, FREF / 2, 200001)
    total = np.trapezoid(ring_locked_psd(ring, f, beta, FREF), f)
    step = ring.white / FREF / 2
    assert total == pytest.approx(step / (1 - (1 - beta) ** 2), rel=1e-3)


def test_reference_floor_known_answer():
    """A flat -150 dBc/Hz at 250 MHz over 125 MHz: sqrt(2 * 1e-15 * 125e6) / (2 pi 250e6) = 0.32 ps."""
    f = band_grid((1e6, 125e6))
    rms = integrate_rms(f, reference_psd(f, FREF))
    assert rms == pytest.approx(math.sqrt(2e-15 * (125e6 - 1e6)) / (2 * math.pi * FREF), rel=1e-3)


def test_series_rms_known_answer():
    """A sine of amplitude a at 1 MHz has rms a / sqrt(2) in the band and none outside it."""
    n = 4096
    t = np.arange(n) / FREF
    f0 = FREF * 16 / n  # on a bin
    x = 1e-12 * np.sin(2 * np.pi * f0 * t) + 3e-12
    assert series_rms(x, FREF) == pytest.approx(1e-12 / math.sqrt(2), rel=1e-9)
    assert series_rms(2 * x, FREF) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-9)
    assert series_rms(x, FREF, band=(2 * f0, FREF / 2)) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ModelError):
        series_rms(x[:10], FREF)
    with pytest.raises(ModelError):
        series_rms(np.concatenate([x, [math.inf]]), FREF)


# ---- the pulse path's edge and the sampler

def test_cell_fit_known_answer_and_a_sum_that_misses_fails():
    from model.jitter import cell_fit
    f = np.geomspace(1e3, 1e10, 15)
    parts = np.array([2e-23 + 4e-16 / f, 1e-23 + 0 * f, 0 * f])
    white, flicker = cell_fit(f, parts, parts.sum(axis=0))
    assert white == pytest.approx([2e-23, 1e-23, 0.0], rel=1e-6, abs=1e-30)
    assert flicker == pytest.approx([4e-16, 0.0, 0.0], rel=1e-6, abs=1e-24)
    with pytest.raises(ModelError):
        cell_fit(f, parts, 2 * parts.sum(axis=0))  # a device's part left out
    with pytest.raises(ModelError):
        cell_fit(f, parts[:, :-1], parts.sum(axis=0))


def test_edge_noise_known_answer():
    """One node, g = 1 ps/fC over a 10 ps window, W = 2e-23 A^2/Hz: variance g^2 W w / 2."""
    from model.jitter import edge_noise
    g, w, white, flicker = 1e3, 10e-12, 2e-23, 1e-16
    edge = edge_noise([g], [w], [np.full((1, 4), white)], [np.full((1, 4), flicker)])
    assert edge.white_var == pytest.approx(g ** 2 * white * w / 2, rel=1e-12)
    assert edge.flicker == pytest.approx((g * math.sqrt(flicker) * w) ** 2, rel=1e-12)
    # twice the sensitivity, of either sign, is four times the variance; two alike nodes twice it
    twice = edge_noise([-2 * g], [w], [np.full((1, 4), white)], [np.full((1, 4), flicker)])
    assert twice.white_var == pytest.approx(4 * edge.white_var, rel=1e-12)
    both = edge_noise([g, g], [w, w], [np.full((1, 4), white)] * 2, [np.full((1, 4), flicker)] * 2)
    assert both.white_var == pytest.approx(2 * edge.white_var, rel=1e-12)
    assert edge.psd(np.array([1e12]), FREF)[0] == pytest.approx(2 * edge.white_var / FREF, rel=1e-6)
    with pytest.raises(ModelError):
        edge_noise([g], [0.0], [np.full((1, 4), white)], [np.full((1, 4), flicker)])
    with pytest.raises(ModelError):
        edge_noise([g, g], [w, w], [np.full((1, 4), white)], [np.full((1, 4), flicker)])
    with pytest.raises(ModelError):
        edge_noise([g], [w], [np.full((1, 4), -white)], [np.full((1, 4), flicker)])


def test_sampler_timing_known_answer():
    """A flat 1e-16 V^2/Hz over 10 kHz to 1/(2 * 5 ps) = 100 GHz, at 0.02 V/ps: sqrt(S B) / slope."""
    from model.jitter import sampler_timing_s
    f = np.geomspace(1e3, 1e12, 19)
    sigma = sampler_timing_s(f, [np.full(f.size, 1e-16)], [0.02e12], 5e-12)
    assert sigma == pytest.approx(math.sqrt(1e-16 * (100e9 - 10e3)) / 0.02e12, rel=1e-3)
    assert sampler_timing_s(f, [np.full(f.size, 1e-16)], [0.04e12], 5e-12) == pytest.approx(sigma / 2, rel=1e-9)
    two = sampler_timing_s(f, [np.full(f.size, 1e-16)] * 2, [0.02e12, -0.02e12], 5e-12)
    assert two == pytest.approx(sigma * math.sqrt(2), rel=1e-9)
    with pytest.raises(ModelError):
        sampler_timing_s(f[:5], [np.full(5, 1e-16)], [0.02e12], 5e-12)  # spectra end below 100 GHz
    with pytest.raises(ModelError):
        sampler_timing_s(f, [np.full(f.size, 1e-16)], [0.0], 5e-12)


def test_estimate_passes_the_pulse_path_and_takes_the_sampler_from_the_dither():
    from model.jitter import EdgeNoise, estimate
    ring = RingNoise(white=1e-16, flicker=0.0)
    pulse = EdgeNoise(white_var=(100e-15) ** 2, flicker=0.0)
    n = 8192
    rng = np.random.default_rng(1)
    clean = 0.3e-12 * np.sin(2 * np.pi * 64 * np.arange(n) / n)
    noisy = clean + 0.2e-12 * rng.standard_normal(n)
    out = estimate(ring, 0.9, FREF, pulse, clean, noisy)
    # beta = 0.9 passes the white edge noise over the band about whole (its Nyquist share is beta / (2 - beta))
    assert out["pulse_path"] == pytest.approx(100e-15 * math.sqrt(0.9 / 1.1), rel=0.05)
    assert out["dither"] == pytest.approx(0.3e-12 / math.sqrt(2), rel=0.01)
    assert out["sampler"] == pytest.approx(0.2e-12, rel=0.05)
    # the noisy dither below the clean one leaves no sampler share, whichever is passed first
    assert estimate(ring, 0.9, FREF, pulse, noisy, clean)["sampler"] == 0.0
    with pytest.raises(ModelError):
        estimate(ring, 0.9, FREF, pulse, None, noisy)
