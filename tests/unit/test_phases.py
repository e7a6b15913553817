"""Tests of the eight-phase measurements in benches/measure.py: static spacing and duty, the
injection's deterministic jitter and the worst spur of eight phases."""

import math

import numpy as np
import pytest

from benches import measure

PS = 1e-12
T = 250e-12
FREF = 250e6
N = 16
VDD = 0.7


def eight(shift_ps=None, cycles=6, every=None):
    """Rising edges of eight phases T/8 apart. shift_ps = {phase: ps} moves a phase late: every
    edge, or with `every` one edge in that many cycles (cycle 3, 3 + every, ...)."""
    shift_ps = shift_ps or {}
    index = np.arange(cycles)
    hit = np.ones(cycles, bool) if every is None else (index % every == 3)
    base = 1e-9 + index * T
    return [base + k * T / 8 + np.where(hit, shift_ps.get(k, 0.0), 0.0) * PS for k in range(8)]


def falls_of(rises, high=0.5):
    return [r + high * T for r in rises]


# ---- static spacing

def test_even_phases():
    worst, spacing = measure.spacing_static_ps(eight(), T)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert spacing == pytest.approx([T / 8 / PS] * 8)


def test_one_late_phase_gives_its_shift():
    # phase 3 late by 2 ps: its spacing is T/8 + 2 ps, phase 4's T/8 - 2 ps
    worst, spacing = measure.spacing_static_ps(eight({3: 2.0}), T)
    assert worst == pytest.approx(2.0, abs=1e-6)
    assert spacing[3] - T / 8 / PS == pytest.approx(2.0, abs=1e-6)
    assert spacing[4] - T / 8 / PS == pytest.approx(-2.0, abs=1e-6)


def test_periodic_displacement_is_not_static_spacing():
    # 4 ps on one edge of phase 3 in every 16 cycles: two such edges in 32 cycles move the mean
    # by 0.25 ps, not 4 ps
    worst, _ = measure.spacing_static_ps(eight({3: 4.0}, cycles=33, every=16), T)
    assert worst == pytest.approx(4.0 * 2 / 32, abs=1e-6)


@pytest.mark.parametrize("first,second", [(1.0, 3.0), (3.0, 1.0)])
def test_spacing_worst_in_both_orders(first, second):
    worst, _ = measure.spacing_static_ps(eight({2: first, 5: second}), T)
    assert worst == pytest.approx(max(first, second), abs=1e-6)


def test_spacing_against_the_wrong_period_is_seen():
    worst, _ = measure.spacing_static_ps(eight(), 2 * T)
    assert worst == pytest.approx(T / 8 / PS, rel=1e-6)


def test_spacing_fails_on_missing_or_garbled_input():
    with pytest.raises(ValueError):
        measure.spacing_static_ps(eight()[:7], T)
    with pytest.raises(ValueError):
        measure.spacing_static_ps([np.array([])] * 8, T)
    bad = eight()
    bad[4] = bad[4][::-1]
    with pytest.raises(ValueError):
        measure.spacing_static_ps(bad, T)
    with pytest.raises(ValueError):
        measure.spacing_static_ps(eight(), 0.0)


# ---- static duty

def test_duty_of_known_waves():
    rises = eight()
    falls = falls_of(rises, 0.5)
    falls[6] = rises[6] + 0.53 * T
    worst, duty = measure.duty_static_pct(rises, falls, T)
    assert worst == pytest.approx(3.0, abs=1e-6)
    assert duty[6] == pytest.approx(53.0, abs=1e-6) and duty[0] == pytest.approx(50.0, abs=1e-6)


def test_duty_is_the_mean_not_the_worst_cycle():
    rises = eight(cycles=9)
    falls = falls_of(rises, 0.5)
    falls[1] = falls[1] + np.where(np.arange(9) == 4, 8 * 4.0, 0.0) * PS  # one cycle 4*8 ps long
    worst, _ = measure.duty_static_pct(rises, falls, T)
    assert worst == pytest.approx(32.0 / 8 / 250 * 100, abs=1e-6)  # 32 ps over 8 whole high phases


def test_duty_uses_the_fall_not_the_rise():
    # a 60 % wave reads 10 %: the high time runs from a rise to the fall inside it
    rises = eight()
    worst, _ = measure.duty_static_pct(rises, falls_of(rises, 0.6), T)
    assert worst == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("a,b", [(0.52, 0.45), (0.45, 0.52)])
def test_duty_worst_in_both_orders(a, b):
    rises = eight()
    falls = falls_of(rises)
    falls[2] = rises[2] + a * T
    falls[7] = rises[7] + b * T
    worst, _ = measure.duty_static_pct(rises, falls, T)
    assert worst == pytest.approx(5.0, abs=1e-6)


def test_duty_fails_on_missing_input():
    rises = eight()
    falls = falls_of(rises)
    with pytest.raises(ValueError):
        measure.duty_static_pct(rises, falls[:7], T)
    with pytest.raises(ValueError):
        measure.duty_static_pct(rises, [np.array([])] + falls[1:], T)
    with pytest.raises(ValueError):
        measure.duty_static_pct(rises, [falls[0] + 10 * T] + falls[1:], T)
    with pytest.raises(ValueError):
        measure.duty_static_pct(rises, falls, float("nan"))


# ---- deterministic jitter

def test_periodic_displacement_of_one_edge_is_its_size():
    worst, each = measure.dj_pp_ps(eight({3: 4.0}, cycles=33, every=16), T)
    assert worst == pytest.approx(4.0, abs=1e-6)
    assert each[3] == pytest.approx(4.0, abs=1e-6)
    assert max(each[:3] + each[4:]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(4.0, 2.0), (2.0, 4.0)])
def test_dj_worst_in_both_orders(first, second):
    worst, each = measure.dj_pp_ps(eight({2: first, 6: second}, cycles=33, every=16), T)
    assert worst == pytest.approx(4.0, abs=1e-6)
    assert (each[2], each[6]) == pytest.approx((first, second), abs=1e-6)


def test_dj_of_a_ring_off_frequency_is_its_walk():
    # 0.1 % slow over 32 cycles walks 8 ps from the grid of period T
    rises = [1e-9 + np.arange(33) * T * 1.001 + k * T / 8 for k in range(8)]
    worst, _ = measure.dj_pp_ps(rises, T)
    assert worst == pytest.approx(32 * T * 0.001 / PS, rel=1e-6)


def test_dj_fails_on_missing_edge_or_garbled_input():
    rises = eight(cycles=10)
    rises[5] = np.delete(rises[5], 4)
    with pytest.raises(ValueError, match="missing or extra"):
        measure.dj_pp_ps(rises, T)
    with pytest.raises(ValueError):
        measure.dj_pp_ps(eight()[:7], T)
    with pytest.raises(ValueError):
        measure.dj_pp_ps(eight(), 0.0)
    bad = eight()
    bad[0] = np.where(np.arange(6) == 2, np.nan, bad[0])
    with pytest.raises(ValueError):
        measure.dj_pp_ps(bad, T)


# ---- the worst spur of eight phases

def waves(moved_ps, cycles=4 * N, step=0.5 * PS, rise_time=10 * PS):
    """Eight clocks on one time grid; moved_ps = {phase: ps} moves one whole high phase (rise and
    fall) of that phase late, once every N output cycles."""
    t = np.arange(0, cycles * T + 2 * T, step)
    out = []
    for k in range(8):
        start = -T + k * T / 8 + np.arange(cycles + 3) * T
        start = start + np.where(np.arange(cycles + 3) % N == 5, moved_ps.get(k, 0.0) * PS, 0.0)
        edges = np.sort(np.r_[start, start + T / 2])
        knots_t = np.ravel(np.c_[edges - rise_time / 2, edges + rise_time / 2])
        level = np.ravel(np.c_[np.zeros(len(start)), np.full(len(start), VDD),
                               np.full(len(start), VDD), np.zeros(len(start))])
        out.append(np.interp(t, knots_t, level))
    return t, out


def moved_pulse_dbc(d_ps):
    # one pulse moved by d once a reference cycle: sidebands at about pi d / (8 T) of the carrier
    return 20 * math.log10(math.pi * d_ps * PS / (8 * T))


@pytest.mark.parametrize("first,second", [(4.0, 1.0), (1.0, 4.0)])
def test_spur_is_the_worst_phase_in_both_orders(first, second):
    t, v = waves({2: first, 6: second})
    worst, phase, each = measure.spur_worst_dbc(t, v, 0.0, 4 / FREF, FREF, N)
    assert worst == pytest.approx(moved_pulse_dbc(4.0), abs=0.3)
    assert phase == (2 if first > second else 6)
    assert min(each[2], each[6]) == pytest.approx(moved_pulse_dbc(1.0), abs=0.3)
    assert max(each[k] for k in (0, 1, 3, 4, 5, 7)) < -80


def test_spur_fails_on_missing_input():
    t, v = waves({})
    with pytest.raises(ValueError):
        measure.spur_worst_dbc(t, [], 0.0, 4 / FREF, FREF, N)
    with pytest.raises(ValueError):
        measure.spur_worst_dbc(t, [v[0][:-5]] + v[1:], 0.0, 4 / FREF, FREF, N)
