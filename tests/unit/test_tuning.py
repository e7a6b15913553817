"""Tests of the tuning bench's measurements."""

import math

import numpy as np
import pytest

from benches import measure
from benches import tuning as tn
from benches.deck import FINE_BITS, FINE_MAX

GHZ = 1e9


# ---- band overlap ----


def gap_table(fast_first):
    """Two bands with a 2 % gap: the slower band tops out 2 % under the faster band's bottom."""
    faster = (4.0 * GHZ, 3.6 * GHZ)
    slower = (3.6 * 0.98 * GHZ, 3.1 * GHZ)
    return {0: faster, 1: slower} if fast_first else {0: slower, 1: faster}


@pytest.mark.parametrize("fast_first", [True, False])
def test_gap_prints_minus_two(fast_first):
    found = tn.overlaps(gap_table(fast_first), last_band=1)
    pair, worst = tn.worst_overlap(found)
    assert measure.figure_line("overlap_pct", worst) == "overlap_pct = -2"
    assert pair == ((1, 0) if fast_first else (0, 1))


@pytest.mark.parametrize("fast_first", [True, False])
def test_overlap_known_value(fast_first):
    faster, slower = (4.2 * GHZ, 3.5 * GHZ), (3.7 * GHZ, 3.0 * GHZ)
    table = {0: faster, 1: slower} if fast_first else {0: slower, 1: faster}
    _, worst = tn.worst_overlap(tn.overlaps(table, last_band=1))
    assert worst == pytest.approx(100 * 0.2 / 3.5, rel=1e-12)


def three_bands(first_gap_pct, second_gap_pct):
    """Bands 0 (fastest), 1, 2 with the given overlaps for pairs 1/0 and 2/1."""
    b0 = (4.4 * GHZ, 3.8 * GHZ)
    b1 = (3.8 * GHZ * (1 + first_gap_pct / 100), 3.4 * GHZ)
    b2 = (3.4 * GHZ * (1 + second_gap_pct / 100), 2.9 * GHZ)
    return {0: b0, 1: b1, 2: b2}


@pytest.mark.parametrize("gaps, pair", [((3.0, 6.0), (1, 0)), ((6.0, 3.0), (2, 1))])
def test_worst_of_unequal_pairs(gaps, pair):
    found = tn.overlaps(three_bands(*gaps), last_band=2)
    assert found[(1, 0)] == pytest.approx(gaps[0])
    assert found[(2, 1)] == pytest.approx(gaps[1])
    assert tn.worst_overlap(found) == (pair, pytest.approx(3.0))


def test_worst_of_unequal_pairs_reversed_codes():
    table = three_bands(6.0, 3.0)
    reverse = {2 - band: value for band, value in table.items()}
    assert tn.worst_overlap(tn.overlaps(reverse, last_band=2)) == ((0, 1), pytest.approx(3.0))


def test_pairs_outside_the_span_are_left_out():
    table = three_bands(3.0, 6.0)
    table[3] = (2.5 * GHZ, 2.2 * GHZ)  # pair 3/2 lies under 3 GHz apart from band 2
    table[2] = (3.4 * GHZ * 1.06, 3.05 * GHZ)
    found = tn.overlaps(table, last_band=3)
    assert set(found) == {(1, 0), (2, 1), (3, 2)}
    assert found[(3, 2)] < 0
    table[2] = (3.4 * GHZ * 1.06, 2.9 * GHZ)
    table[3] = (2.5 * GHZ, 2.2 * GHZ)
    table[4] = (2.1 * GHZ, 1.9 * GHZ)
    assert (4, 3) not in tn.overlaps(table, last_band=4)


def test_missing_neighbour_fails():
    table = three_bands(3.0, 6.0)
    del table[2]
    with pytest.raises(ValueError, match="neighbour 2"):
        tn.overlaps(table, last_band=2)


@pytest.mark.parametrize("bad", [
    {0: (math.nan, 3.6 * GHZ), 1: (3.7 * GHZ, 3.1 * GHZ)},
    {0: (4.0 * GHZ, -3.6 * GHZ), 1: (3.7 * GHZ, 3.1 * GHZ)},
    {0: (3.6 * GHZ, 4.0 * GHZ), 1: (3.7 * GHZ, 3.1 * GHZ)},  # fine code running the wrong way
    {0: ("fast", 3.6 * GHZ), 1: (3.7 * GHZ, 3.1 * GHZ)},
    {},
    {0: (9.0 * GHZ, 8.0 * GHZ), 1: (8.5 * GHZ, 7.0 * GHZ)},  # nothing near 3-4 GHz
])
def test_garbled_table_fails(bad):
    with pytest.raises(ValueError):
        tn.overlaps(bad, last_band=1)


# ---- fine code steps ----


def fine_periods(lsb=60e-15, base=250e-12, wrong=None):
    """Periods at the carry codes of an ideal bank; wrong = (k, steps) moves code 2^k by that
    many LSB, so the carry into bit k steps 1 + steps."""
    codes = {0, FINE_MAX} | {2**k - 1 for k in range(FINE_BITS)} | {2**k for k in range(FINE_BITS)}
    periods = {c: base + lsb * c for c in codes}
    for k, steps in wrong or ():
        periods[2**k] += steps * lsb
    return periods


def test_ideal_bank_is_monotonic():
    steps = tn.carry_steps(fine_periods())
    assert steps["monotonic"]
    assert steps["worst_carry"] == pytest.approx(1.0)
    assert steps["worst_dnl"] == pytest.approx(0.0, abs=1e-9)
    assert steps["lsb_s"] == pytest.approx(60e-15)


def test_wrong_way_carry_is_caught():
    steps = tn.carry_steps(fine_periods(wrong=[(10, -3.5)]))
    assert not steps["monotonic"]
    assert steps["worst_carry"] == pytest.approx(-2.5, rel=1e-3)
    assert steps["carries"][10] == pytest.approx(-2.5, rel=1e-3)
    assert steps["carries"][9] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("wrong, worst", [([(9, -2.0), (10, -4.0)], 10), ([(9, -4.0), (10, -2.0)], 9)])
def test_worst_of_unequal_carries(wrong, worst):
    steps = tn.carry_steps(fine_periods(wrong=wrong))
    assert steps["worst_carry"] == pytest.approx(steps["carries"][worst])
    assert steps["worst_carry"] == pytest.approx(-3.0, rel=1e-2)


def test_small_carry_error_stays_monotonic():
    steps = tn.carry_steps(fine_periods(wrong=[(8, -0.6)]))
    assert steps["monotonic"]
    assert steps["worst_carry"] == pytest.approx(0.4, rel=1e-2)
    assert steps["worst_dnl"] == pytest.approx(-0.6, rel=1e-2)


def test_bit_alone_running_the_wrong_way_is_caught():
    periods = fine_periods()
    periods[3] = periods[0] - 5 * 60e-15  # bits 0 and 1 together, and bit 2 alone, run fast
    periods[4] = periods[0] - 4 * 60e-15
    steps = tn.carry_steps(periods)
    assert steps["carries"][2] == pytest.approx(1.0)
    assert min(steps["carries"].values()) > 0
    assert not steps["monotonic"]


def test_fine_steps_bad_input_fails():
    periods = fine_periods()
    del periods[1023]
    with pytest.raises(ValueError, match="1023"):
        tn.carry_steps(periods)
    periods = fine_periods()
    periods[64] = math.nan
    with pytest.raises(ValueError):
        tn.carry_steps(periods)
    periods = fine_periods(lsb=-60e-15)
    with pytest.raises(ValueError):
        tn.carry_steps(periods)


# ---- periods and model ----


def ring_traces(freq, t_stop=2e-9, step=1e-12, nodes=8, chirp=0.0):
    t = np.arange(0, t_stop, step)
    phase = 2 * np.pi * (freq * t + chirp * t**2 / 2)
    return t, [0.34 + 0.3 * np.sin(phase + k * np.pi / 4) for k in range(nodes)]


def test_mean_period_known():
    t, traces = ring_traces(4.0e9)
    period, drift = tn.mean_period(t, traces, 0.34, 0.5e-9)
    assert period == pytest.approx(250e-12, rel=1e-6)
    assert abs(drift) < 1


def test_mean_period_short_window():
    t, traces = ring_traces(4.0e9, t_stop=0.9e-9)  # 1.6 periods after the start
    period, _ = tn.mean_period(t, traces, 0.34, 0.5e-9)
    assert period == pytest.approx(250e-12, rel=1e-6)


def test_mean_period_sees_drift_sign():
    t, traces = ring_traces(4.0e9, chirp=-1e17)  # slowing down
    _, drift = tn.mean_period(t, traces, 0.34, 0.5e-9)
    assert drift > 10


def test_mean_period_too_short_fails():
    t, traces = ring_traces(4.0e9, t_stop=0.7e-9)
    with pytest.raises(ValueError, match="fewer than 6"):
        tn.mean_period(t, traces, 0.34, 0.5e-9)
    t, traces = ring_traces(4.0e9)
    traces[3][100] = np.nan
    with pytest.raises(ValueError):
        tn.mean_period(t, traces, 0.34, 0.5e-9)


def test_period_model_recovers_plane():
    truth = {(b, f): 140e-12 + 12e-12 * b + (60e-12 + 0.5e-12 * b) * f / FINE_MAX
             for b, f in [(0, 0), (31, FINE_MAX), (0, FINE_MAX), (7, 0), (7, FINE_MAX), (14, 0)]}
    model = tn.fit_periods(truth)
    assert model(20, 1024) == pytest.approx(140e-12 + 240e-12 + 70e-12 * 1024 / FINE_MAX, rel=1e-9)
    with pytest.raises(ValueError):
        tn.fit_periods({(0, 0): 1e-10, (1, 0): 2e-10})


# ---- searches on a synthetic bank ----


def synthetic_period(band, fine):
    """A bank whose period grows a little faster than linearly with its band."""
    return 136e-12 + 11.2e-12 * band + 0.06e-12 * band**2 + (42e-12 + 0.7e-12 * band) * fine / FINE_MAX


def searched(extra=()):
    periods, run = {}, []

    def measured(jobs):
        for band, fine, _ in jobs:
            periods[(band, fine)] = synthetic_period(band, fine)
            run.append((band, fine))

    measured([(0, 0, None), (0, FINE_MAX, None), (tn.BAND_MAX, FINE_MAX, None), *extra])
    chosen = tn.search_bands(measured, periods)
    runs, rest, error = tn.search_overlap(measured, periods)
    return chosen, runs, rest, error, run


@pytest.mark.parametrize("extra", [(), [(b, f, None) for b in (9, 10, 11) for f in (0, FINE_MAX)]])
def test_searches_find_the_worst_pair(extra):
    chosen, runs, rest, error, run = searched(extra)
    truth = tn.overlaps({b: (1 / synthetic_period(b, 0), 1 / synthetic_period(b, FINE_MAX))
                         for b in range(tn.BAND_MAX + 1)})
    for target, band in chosen.items():
        fast, slow = synthetic_period(band, 0), synthetic_period(band, FINE_MAX)
        assert abs(1 / target - (fast + slow) / 2) <= (slow - fast) / 4
    assert tn.worst_overlap(runs) == tn.worst_overlap(truth)
    assert len(set(truth) ^ (set(runs) | set(rest))) <= 1  # the model may move the span's fast end
    assert error < 0.5
    assert len(run) <= 20
