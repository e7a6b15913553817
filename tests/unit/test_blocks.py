"""Tests of the blocks bench's phase-response and detector measurements."""

import numpy as np
import pytest

from benches import blocks

T = 250e-12


def ring(first, count, period=T, jump_at=None, jump=0.0):
    """Stage 0's falls; from time jump_at on they are moved by `jump` (s)."""
    falls = first + np.arange(count) * period
    if jump_at is not None:
        falls[falls > jump_at] += jump
    return falls


def sine(beta, phis, zero=0.0):
    return beta / (2 * np.pi) * np.sin(2 * np.pi * (np.asarray(phis) - zero))


# ---- one window


@pytest.mark.parametrize("late_ps,removed_ps", [(20.0, 3.0), (-20.0, -3.0), (0.0, 0.0)])
def test_window_position_and_removed_phase(late_ps, removed_ps):
    d1 = 4e-9
    falls = ring(1e-9 + late_ps * 1e-12, 32, jump_at=d1 + 0.2 * T, jump=-removed_ps * 1e-12)
    phi, removed = blocks.window_response(falls, d1, 1e-9, 9e-9, T)
    assert phi == pytest.approx(late_ps * 1e-12 / T, abs=1e-6)
    assert removed == pytest.approx(removed_ps * 1e-12 / T, abs=1e-6)


def test_window_uses_the_ring_period_not_the_guess():
    d1, period = 4e-9, 251e-12
    falls = ring(1e-9, 32, period=period, jump_at=d1, jump=-5e-12)
    _, removed = blocks.window_response(falls, d1, 1e-9, 9e-9, T)
    assert removed == pytest.approx(5e-12 / period, abs=1e-6)


def test_window_that_adds_a_fall_of_its_own():
    # an early ring pulled back up after its fall: one more fall inside the window
    d1 = 4e-9
    falls = ring(1e-9 - 30e-12, 32, jump_at=d1, jump=4e-12)
    falls = np.sort(np.append(falls, d1 + 40e-12))
    phi, removed = blocks.window_response(falls, d1, 1e-9, 9e-9, T)
    assert phi == pytest.approx(-30e-12 / T, abs=1e-6)
    assert removed == pytest.approx(-4e-12 / T, abs=1e-6)


def test_window_with_too_few_falls_fails():
    with pytest.raises(ValueError):
        blocks.window_response(ring(3.5e-9, 4), 4e-9, 1e-9, 9e-9, T)


def test_window_with_garbled_falls_fails():
    falls = ring(1e-9, 32)
    falls[10] = np.nan
    with pytest.raises(ValueError):
        blocks.window_response(falls, 4e-9, 1e-9, 9e-9, T)
    with pytest.raises(ValueError):
        blocks.window_response(falls[::-1], 4e-9, 1e-9, 9e-9, T)


# ---- the table, its zero and slope


def test_table_of_a_sine_on_the_grid():
    phis = np.array(blocks.window_targets()) + 0.003
    table = blocks.prc_table(phis, sine(0.9, phis))
    grid = np.arange(24) / 24
    assert table == pytest.approx(sine(0.9, grid), abs=2e-3)
    assert table[6] > 0 > table[18]  # late side removes phase, early side adds it


def test_table_in_either_order():
    phis = np.array(blocks.window_targets())
    values = sine(0.8, phis)
    assert blocks.prc_table(phis[::-1], values[::-1]) == pytest.approx(blocks.prc_table(phis, values))


def test_table_with_a_gap_fails():
    phis = np.array(blocks.window_targets())
    keep = np.abs(phis - 0.25) > 0.1
    with pytest.raises(ValueError):
        blocks.prc_table(phis[keep], sine(0.9, phis[keep]))


def test_table_with_nan_fails():
    phis = np.array(blocks.window_targets())
    values = sine(0.9, phis)
    values[3] = np.nan
    with pytest.raises(ValueError):
        blocks.prc_table(phis, values)


@pytest.mark.parametrize("zero", [0.02, -0.03])
def test_zero_work_point(zero):
    phis = np.array(blocks.window_targets())
    assert blocks.prc_zero(phis, sine(0.9, phis, zero)) == pytest.approx(zero, abs=2e-3)


def test_inverted_response_has_no_stable_zero_near_lock():
    phis = np.array(blocks.window_targets())
    with pytest.raises(ValueError):
        blocks.prc_zero(phis, -sine(0.9, phis))


@pytest.mark.parametrize("late,early", [(1.2, 0.6), (0.6, 1.2)])
def test_slopes_on_each_side(late, early):
    phis = np.array(blocks.window_targets())
    values = np.where(phis > 0, late * phis, early * phis)
    got_late, got_early = blocks.prc_slopes(phis, values, 0.0)
    assert got_late == pytest.approx(late, rel=1e-6)
    assert got_early == pytest.approx(early, rel=1e-6)


def test_slope_about_an_offset_zero():
    phis = np.array(blocks.window_targets()) + 0.01
    late, early = blocks.prc_slopes(phis, 0.9 * (phis - 0.01), 0.01)
    assert late == pytest.approx(0.9) and early == pytest.approx(0.9)


# ---- the sampler's balance and its budget


@pytest.mark.parametrize("offset_ps", [0.7, -0.7])
def test_balance_follows_the_sampler_offset(offset_ps):
    # lag = stage 3's crossing - SCLK = phi * T + 3 ps: the sampler flips where lag = own offset
    phis = np.array(blocks.window_targets())
    lags = phis * T + 3e-12
    balance, spread = blocks.sampler_balance(phis, lags, offset_ps * 1e-12, T, 0.0)
    assert balance * T == pytest.approx(offset_ps * 1e-12 - 3e-12, abs=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-12)


def test_balance_ignores_a_missing_lag_far_from_the_zero_only():
    phis = np.array(blocks.window_targets())
    lags = phis * T + 3e-12
    far = int(np.argmax(np.abs(phis)))
    lags[far] = np.nan
    balance, _ = blocks.sampler_balance(phis, lags, 0.7e-12, T, 0.0)
    assert balance * T == pytest.approx(0.7e-12 - 3e-12, abs=1e-15)
    lags[int(np.argmin(np.abs(phis)))] = np.nan
    with pytest.raises(ValueError, match="near the zero"):
        blocks.sampler_balance(phis, lags, 0.7e-12, T, 0.0)


def test_balance_refuses_an_infinite_lag():
    phis = np.array(blocks.window_targets())
    lags = phis * T + 3e-12
    lags[int(np.argmax(np.abs(phis)))] = np.inf
    with pytest.raises(ValueError):
        blocks.sampler_balance(phis, lags, 0.0, T, 0.0)


def test_balance_needs_windows_near_the_zero():
    phis = np.array([0.3, 0.4, -0.3, -0.4])
    with pytest.raises(ValueError):
        blocks.sampler_balance(phis, phis * T, 0.0, T, 0.0)


def test_budget_and_code_offset_at_tt():
    # 103 ppm, beta 0.95: 1.5 LSB of correction is 0.65 ps; 1 ps parks the code 2.3 LSB above the null
    assert blocks.detector_budget_ps(16, 103e-6, T, 0.95) == pytest.approx(0.6505, abs=1e-3)
    assert blocks.code_offset_lsb(1e-12, 16, 103e-6, T, 0.95) == pytest.approx(2.306, abs=1e-3)
    assert blocks.code_offset_lsb(-1e-12, 16, 103e-6, T, 0.95) < 0


def test_budget_with_bad_inputs_fails():
    with pytest.raises(ValueError):
        blocks.detector_budget_ps(16, 103e-6, T, 0.0)
    with pytest.raises(ValueError):
        blocks.code_offset_lsb(1e-12, 16, -1e-4, T, 0.9)


def test_window_targets_cover_the_grid_once():
    targets = np.array(blocks.window_targets())
    assert len(targets) == 24
    assert sorted(np.round((targets % 1.0) * 24).astype(int)) == list(range(24))


def test_cost_groups_by_run_name():
    cpu = {"band6_fine1098": 60, "band0_fine1024": 30, "neighbour_band7_fine1098": 90, "residual_aim": 12,
           "residual": 108, "residual_finer_band6_fine1098": 60, "prc_pre": 30, "prc": 270, "sampler1_03": 6,
           "trim_127": 6, "wake_b6_f1098": 120, "edges_b6_f1098": 18, "divider": 24, "odd": 6,
           "jitter_isf_pre": 12, "jitter_isf": 96, "jitter_noise": 3}
    got = blocks.cost_groups(cpu)
    assert got == pytest.approx({"null": 1.5, "band_step": 1.5, "residual": 3.0, "prc": 5.0, "sampler": 0.1,
                                 "trim": 0.1, "wake": 2.0, "edges_divider": 0.7, "jitter": 1.85, "other": 0.1})
    assert sum(got.values()) == pytest.approx(sum(cpu.values()) / 60)
