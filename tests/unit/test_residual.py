"""Tests of the residual's measurement: the crossing, the drift it stands for, and the skip's charge."""

import numpy as np
import pytest

from benches import residual

N, FREF = 16, 250e6
T_OUT = 1 / (N * FREF)
LSB = 120e-6  # a fine code's share of the frequency
SLOPE_HZ = -LSB * N * FREF
BUDGET_PS = N * LSB * T_OUT * 1e12  # 0.48 ps


def table(codes, offset_lsb):
    """phi_S - phi_I at each code: the drift a code, zero at null + offset_lsb."""
    return [(code - 1000 - offset_lsb) * BUDGET_PS for code in codes]


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_known_code_and_slope(order):
    codes = list(range(997, 1004))[::order]
    code, slope = residual.crossing(codes, table(codes, 1.4))
    assert code == pytest.approx(1001.4, abs=1e-9)
    assert slope == pytest.approx(BUDGET_PS, rel=1e-9)


def test_crossing_catches_a_factor_of_two():
    codes = list(range(997, 1004))
    _, slope = residual.crossing(codes, [2 * v for v in table(codes, -0.7)])
    assert slope == pytest.approx(2 * BUDGET_PS, rel=1e-9)
    code, _ = residual.crossing(codes, table(codes, -0.7))
    assert code == pytest.approx(999.3, abs=1e-9)


def test_swapped_sign_fails():
    codes = list(range(997, 1004))
    with pytest.raises(ValueError, match="sign"):
        residual.crossing(codes, [-v for v in table(codes, 0.5)])


@pytest.mark.parametrize("offset", [3.6, -4.0])
def test_no_crossing_inside_the_codes_fails(offset):
    codes = list(range(997, 1004))
    with pytest.raises(ValueError, match="outside"):
        residual.crossing(codes, table(codes, offset))


@pytest.mark.parametrize("codes, diffs", [
    ([997, 998], [0.1, 0.2]),
    ([997, 998, 999], [0.1, 0.2]),
    ([997, 998, 999], [0.1, float("nan"), 0.3]),
    ([997, 997, 999], [0.1, 0.2, 0.3]),
    ([[997, 998, 999]], [[0.1, 0.2, 0.3]]),
    ([997, 998, 999], ["a", 0.2, 0.3]),
])
def test_garbled_tables_fail(codes, diffs):
    with pytest.raises(ValueError):
        residual.crossing(codes, diffs)


def test_drift_sign_and_size():
    # one LSB above the null the ring is slow and drifts late by N LSB T each reference cycle
    late = residual.drift_ps(1001, 1000, N * FREF, SLOPE_HZ, N, FREF)
    early = residual.drift_ps(999, 1000, N * FREF, SLOPE_HZ, N, FREF)
    assert late == pytest.approx(BUDGET_PS, rel=2e-4)
    assert early == pytest.approx(-BUDGET_PS, rel=2e-4)
    assert residual.drift_ps(1000, 1000, N * FREF, SLOPE_HZ, N, FREF) == 0
    with pytest.raises(ValueError):
        residual.drift_ps(1001, 1000, N * FREF, -SLOPE_HZ, N, FREF)


def test_charge_of_a_known_pulse():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where((t >= 1e-9) & (t < 1.1e-9), 2e-3, 0.0)  # 200 fC
    assert residual.charge(t, i, 0.5e-9, 2e-9) == pytest.approx(200e-15, rel=0.02)
    assert residual.charge(t, i, 1.05e-9, 2e-9) == pytest.approx(100e-15, rel=0.03)
    with pytest.raises(ValueError):
        residual.charge(t, i, 3e-9, 5e-9)
    with pytest.raises(ValueError):
        residual.charge(t[::-1], i, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        residual.charge(t, i[:-1], 0.5e-9, 2e-9)


def test_skip_charge_is_skipped_less_injected():
    # 300 fC a window at each reference edge, 120 fC less in windows 2 and 4
    refs = np.arange(6) * 4e-9 + 1e-9
    t = np.linspace(0, 25e-9, 25001)
    i = np.zeros_like(t)
    for k, ref in enumerate(refs):
        pulse = (t >= ref + 0.1e-9) & (t < ref + 0.2e-9)
        i[pulse] = (180e-15 if k in (2, 4) else 300e-15) / 0.1e-9
    assert residual.skip_charge(t, i, refs, [2, 4]) == pytest.approx(-120e-15, rel=0.02)
    with pytest.raises(ValueError):
        residual.skip_charge(t, i, refs, [5])
    with pytest.raises(ValueError):
        residual.skip_charge(t, i, refs, [])


def test_schedule_runs_each_code_over_its_skip():
    codes, skips = residual.schedule(1000)
    assert codes == [997, 999, 1001, 1003]
    assert skips == [2, 4, 6, 8]
    changes = residual.code_changes(10e-9, skips)
    for skip, change in zip(skips[1:], changes):
        # the code moves between the window before the skip and the skip itself
        assert 10e-9 + (skip - 1) * residual.T_REF < change < 10e-9 + skip * residual.T_REF
    with pytest.raises(residual.BenchError):
        residual.schedule(2)


@pytest.mark.parametrize("skips", [[2, 4], [4, 2]])
def test_window_times_refer_skips_to_the_injected_lag(skips):
    ref = np.arange(6) * 4e-9 + 1e-9
    lag = np.array([124, 124, 122, 124, 122, 124]) * 1e-12
    marks, shift = residual.window_times(ref, ref + lag, skips)
    assert np.allclose(marks, ref + 124e-12)
    assert shift == pytest.approx(-2e-12)


def test_window_times_refuse_garbled_edges():
    ref = np.arange(6) * 4e-9 + 1e-9
    with pytest.raises(ValueError):
        residual.window_times(ref, ref[:-1] + 1e-10, [2])
    with pytest.raises(ValueError):
        residual.window_times(ref, ref - 1e-10, [2])
    with pytest.raises(ValueError):
        residual.window_times(ref, ref + 1e-10, [1, 2, 3, 4, 5])


def test_window_span_stops_at_a_code_change_either_side():
    marks = np.array([0.0, 4.0, 8.0, 12.0]) * 1e-9
    t_out = 250e-12
    changes = [6e-9]
    assert residual.window_span(marks, 0, 0.0, t_out, changes, None) == pytest.approx((-2e-9, 3.85e-9))
    assert residual.window_span(marks, 1, 0.0, t_out, changes, None) == pytest.approx((1.125e-9, 6e-9))
    assert residual.window_span(marks, 2, 0.0, t_out, changes, None) == pytest.approx((6.5e-9, 11.85e-9))
    assert residual.window_span(marks, 3, 0.0, t_out, changes, 20e-9) == pytest.approx((9.125e-9, 20e-9))
    # the nearest change either side bounds the span, in whichever order the changes come
    for order in ([5e-9, 6e-9, 10e-9], [10e-9, 6e-9, 5e-9]):
        assert residual.window_span(marks, 2, 0.0, t_out, order, None) == pytest.approx((6.5e-9, 10e-9))


def test_window_span_keeps_a_kick_at_a_code_change_out_of_the_period():
    """A free ring 80 fs a period slow with a -3 ps kick at a code change 2 ns after the window:
    the span that stops at the change gives the ring's true phase at the window; a fit across it
    takes the kick into the period and misses by more than a picosecond."""
    from benches import blocks
    t_out, period, kick, change = 250e-12, 250.08e-12, -3e-12, 10e-9
    falls = np.arange(0, 64) * period + 20e-12
    falls[falls > change] += kick
    mark = 8e-9
    true_phi = (falls[np.argmin(np.abs(falls - mark))] - mark) / period
    lo, hi = residual.window_span(np.array([4e-9, mark, 12e-9]), 1, 0.0, t_out, [change], None)
    phi, _ = blocks.window_response(falls, mark, lo, hi, t_out)
    assert phi == pytest.approx(true_phi, abs=0.02e-12 / period)
    across, _ = blocks.window_response(falls, mark, 4e-9 + 4.5 * t_out, 12e-9 - 0.6 * t_out, t_out)
    assert abs(across - true_phi) * period > 1e-12


class FakeDeck:
    """A deck whose runs only record the step each would take (and the retries asked for)."""
    retry = set()

    def __init__(self, corner, tstep=3e-12):
        self.c, self.tstep, self.steps, self.cpu_seconds = corner, tstep, {}, {}

    def record(self, name):
        self.steps[name] = self.tstep * (2 / 3 if (name, self.tstep) in FakeDeck.retry else 1)


@pytest.fixture
def fake(monkeypatch, tmp_path):
    import dataclasses as dc

    @dc.dataclass
    class Corner:
        folder: object
        vdd: float = 0.7

    def measure(deck, null, n_div):
        deck.record("residual")
        return None, 10e-9

    def figures(w, t0, null, vdd, n_div):
        FakeDeck.measured.append(null["null"])
        return {"residual_ps": 0.1}, 1e-4

    def find_null(deck, n_div):
        deck.record("band6_fine1000")
        return {"band": 6, "null": 1001, "freqs": {(6, 1000): 4e9}}

    FakeDeck.retry, FakeDeck.measured = set(), []
    monkeypatch.setattr(residual, "_measure", measure)
    monkeypatch.setattr(residual, "residual_figures", figures)
    monkeypatch.setattr(residual, "find_null", find_null)
    monkeypatch.setattr(residual, "Deck", lambda corner: FakeDeck(corner))
    deck = FakeDeck(Corner(tmp_path))
    deck.record("band6_fine1000")
    return deck


def test_same_step_needs_no_rerun(fake):
    figures, _ = residual.residual_run(fake, {"band": 6, "null": 1000, "freqs": {(6, 1000): 4e9}})
    assert figures["residual_tstep_ps"] == figures["null_tstep_ps"] == pytest.approx(3)
    assert "residual_null_fine" not in figures


def test_retried_residual_reruns_its_null_at_that_step(fake):
    FakeDeck.retry = {("residual", 3e-12)}
    figures, _ = residual.residual_run(fake, {"band": 6, "null": 1000, "freqs": {(6, 1000): 4e9}})
    assert figures["residual_tstep_ps"] == figures["null_tstep_ps"] == pytest.approx(2)
    assert figures["residual_null_fine"] == 1001
    assert FakeDeck.measured == [1001]  # nothing measured against the coarser step's null


def test_retry_at_the_finer_step_fails(fake):
    FakeDeck.retry = {("residual", 3e-12), ("residual", 2e-12)}
    with pytest.raises(residual.BenchError, match="after a rerun"):
        residual.residual_run(fake, {"band": 6, "null": 1000, "freqs": {(6, 1000): 4e9}})
