"""Tests of the eight-phase spacing and duty measurements in benches/measure.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

from benches import measure

T = 250e-12


def eight(shift_ps=None, cycles=6):
    """Rising edges of eight phases T/8 apart; shift_ps = {phase: ps} moves one phase late."""
    shift_ps = shift_ps or {}
    base = 1e-9 + np.arange(cycles) * T
    return [base + k * T / 8 + shift_ps.get(k, 0.0) * 1e-12 for k in range(8)]


def test_even_phases_have_no_spacing_error():
    assert measure.spacing_err_ps(eight(), T) == pytest.approx(0.0, abs=1e-9)


def test_one_late_phase_gives_its_shift():
    # phase 3 late by 2 ps: the step 2 -> 3 is 2 ps long and 3 -> 4 2 ps short; the worst is 2 ps
    assert measure.spacing_err_ps(eight({3: 2.0}), T) == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_of_two_in_both_orders(first, second):
    got = measure.spacing_err_ps(eight({2: first, 5: second}), T)
    assert got == pytest.approx(max(first, second), abs=1e-6)


def test_spacing_against_the_wrong_period_is_seen():
    # a factor of 2 in T makes every step off by T/8
    assert measure.spacing_err_ps(eight(), 2 * T) == pytest.approx(T / 8 / 1e-12, rel=1e-6)


def test_spacing_fails_on_missing_or_garbled_input():
    with pytest.raises(ValueError):
        measure.spacing_err_ps(eight()[:7], T)
    with pytest.raises(ValueError):
        measure.spacing_err_ps([np.array([])] * 8, T)
    bad = eight()
    bad[4] = bad[4][::-1]
    with pytest.raises(ValueError):
        measure.spacing_err_ps(bad, T)
    with pytest.raises(ValueError):
        measure.spacing_err_ps(eight(), 0.0)


def square(high_frac, cycles=6):
    rise = 1e-9 + np.arange(cycles) * T
    return rise, rise + high_frac * T


def test_duty_of_a_known_wave():
    rise, fall = square(0.53)
    assert measure.duty_err_pct(rise, fall, T) == pytest.approx(3.0, abs=1e-6)


def test_duty_uses_the_fall_not_the_rise():
    # a 60 % wave reads 10 %: the high time runs from a rise to the fall inside it, not to the next rise
    rise, fall = square(0.60)
    assert measure.duty_err_pct(rise, fall, T) == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("a,b", [(0.52, 0.55), (0.55, 0.52)])
def test_duty_worst_in_both_orders(a, b):
    rise = 1e-9 + np.arange(3) * T
    fall = np.array([rise[0] + a * T, rise[1] + b * T])
    assert measure.duty_err_pct(rise, fall, T) == pytest.approx(5.0, abs=1e-6)


def test_duty_fails_on_missing_input():
    rise, fall = square(0.5)
    with pytest.raises(ValueError):
        measure.duty_err_pct(rise[:1], fall, T)
    with pytest.raises(ValueError):
        measure.duty_err_pct(rise, np.array([]), T)
    with pytest.raises(ValueError):
        measure.duty_err_pct(rise, fall + 10 * T, T)  # no fall inside any high phase
