import numpy as np
import pytest

from benches import blocks

PS = 1e-12
T = 250 * PS
VDDR, VDD = 0.68, 0.7


def stage(stop=10 * T, dt=0.1 * PS):
    t = np.arange(0.0, stop, dt)
    s = np.sin(2 * np.pi * t / T)
    return t, VDDR / 2 * (1 + s), VDDR / 2 * (1 - s)


def square(t, rises, falls, ramp=2 * PS):
    """A clock at VDD with linear edges centred on the given times."""
    marks = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    level = 1 - marks[0][1]
    x, y = [t[0]], [level * VDD]
    for at, new in marks:
        x += [at - ramp / 2, at + ramp / 2]
        y += [level * VDD, new * VDD]
        level = new
    x.append(t[-1])
    y.append(level * VDD)
    return np.interp(t, x, y)


def test_edge_delays_non_inverting_known_answer():
    t, p, n = stage()
    up = np.arange(0, 10) * T
    out = square(t, up + 12 * PS, up + T / 2 + 15 * PS)
    rise, fall = blocks.edge_delays(t, p, n, out, VDD / 2, False, start=T / 4)
    assert rise == pytest.approx(12 * PS, abs=0.05 * PS)
    assert fall == pytest.approx(15 * PS, abs=0.05 * PS)


def test_edge_delays_inverting_known_answer():
    t, p, n = stage()
    up = np.arange(0, 10) * T
    out = square(t, up + T / 2 + 5 * PS, up + 2 * PS)  # falls after P rises, rises after P falls
    rise, fall = blocks.edge_delays(t, p, n, out, VDD / 2, True, start=T / 4)
    assert rise == pytest.approx(5 * PS, abs=0.05 * PS)
    assert fall == pytest.approx(2 * PS, abs=0.05 * PS)
    assert rise - fall == pytest.approx(3 * PS, abs=0.1 * PS)


def test_edge_delays_wrong_polarity_or_swapped_nodes_fail():
    t, p, n = stage()
    up = np.arange(0, 10) * T
    out = square(t, up + 12 * PS, up + T / 2 + 15 * PS)
    with pytest.raises(ValueError):
        blocks.edge_delays(t, p, n, out, VDD / 2, True, start=T / 4)
    with pytest.raises(ValueError):
        blocks.edge_delays(t, n, p, out, VDD / 2, False, start=T / 4)


def test_edge_delays_garbled_or_missing_fail():
    t, p, n = stage()
    with pytest.raises(ValueError):
        blocks.edge_delays(t, p, n, np.zeros_like(t), VDD / 2, False, start=T / 4)
    up = np.arange(0, 10) * T
    out = square(t, up + 12 * PS, up + T / 2 + 15 * PS)
    out[500] = np.nan
    with pytest.raises(ValueError):
        blocks.edge_delays(t, p, n, out, VDD / 2, False)
    with pytest.raises(ValueError):
        blocks.edge_delays(t[:100], p[:100], n[:100], out[:100], VDD / 2, False)


def test_worst_signed_both_orders():
    assert blocks.worst_signed([-0.5, 0.3]) == -0.5
    assert blocks.worst_signed([0.3, -0.5]) == -0.5
    assert blocks.worst_signed([0.7, -0.5]) == 0.7
    with pytest.raises(ValueError):
        blocks.worst_signed([])
    with pytest.raises(ValueError):
        blocks.worst_signed([0.1, float("nan")])


def test_divider_periods_counts_and_delay():
    clock = np.arange(1, 60) * 100 * PS
    out = clock[[1, 17, 33]] + 25 * PS
    counts, delays = blocks.divider_periods(clock, out, 0.0, 1.0)
    assert counts == [16, 16]
    assert delays == pytest.approx([25 * PS] * 3)
    counts, _ = blocks.divider_periods(clock, clock[[1, 16, 31]] + 25 * PS, 0.0, 1.0)
    assert counts == [15, 15]
    counts, _ = blocks.divider_periods(clock, out, 0.0, out[1] + 1 * PS)
    assert counts == [16]


def test_divider_periods_output_before_any_input_fails():
    clock = np.arange(1, 20) * 100 * PS
    with pytest.raises(ValueError):
        blocks.divider_periods(clock, [50 * PS, 1650 * PS], 0.0, 1.0)
    with pytest.raises(ValueError):
        blocks.divider_periods(clock, [250 * PS, float("nan")], 0.0, 1.0)


def test_wake_phase_sign_and_window():
    d1 = np.array([1.0e-9, 5.0e-9])
    assert blocks.wake_phase(5.001e-9, d1, [0.9e-9, 5.06e-9, 5.31e-9], T) == pytest.approx(0.24)
    early = blocks.wake_phase(5.001e-9, [1.0e-9, 5.04e-9], [5.02e-9, 5.27e-9], T)
    assert early == pytest.approx(-0.08)
    with pytest.raises(ValueError):
        blocks.wake_phase(5.001e-9, d1, [0.9e-9], T)
    with pytest.raises(ValueError):
        blocks.wake_phase(3.0e-9, d1, [3.1e-9], T)
    with pytest.raises(ValueError):
        blocks.wake_phase(5.001e-9, d1, [5.06e-9], 0.0)
    with pytest.raises(ValueError):
        blocks.wake_phase(5.001e-9, [1.0e-9, float("nan")], [5.06e-9], T)


def test_frequency_course_known_ppm_and_sign():
    falls = 2e-9 + np.arange(25) * 240 * PS
    course = blocks.frequency_course(falls, 1.9e-9, 4e9)
    assert len(course) == 3
    assert course[0][0] == pytest.approx((2e-9 + 960 * PS - 1.9e-9) * 1e9)
    assert all(ppm == pytest.approx((250 / 240 - 1) * 1e6) for _, ppm in course)
    slow = blocks.frequency_course(2e-9 + np.arange(17) * 260 * PS, 1.9e-9, 4e9)
    assert len(slow) == 2 and all(ppm < 0 for _, ppm in slow)
    with pytest.raises(ValueError):
        blocks.frequency_course(falls[:8], 1.9e-9, 4e9)
    with pytest.raises(ValueError):
        blocks.frequency_course(falls, 1.9e-9, 0.0)
    with pytest.raises(ValueError):
        blocks.frequency_course(np.append(falls, np.nan), 1.9e-9, 4e9)


def _stepped_falls(release, periods_ps, t_ref=4e-9):
    falls, t = [], release + 10 * PS
    for k, period in enumerate(periods_ps):
        while t <= release + (k + 1) * t_ref:
            falls.append(t)
            t += period * PS
    return np.array(falls)


def test_cycle_errors_known_ppm_in_order():
    release = 1.0e-9
    errors = blocks.cycle_errors(_stepped_falls(release, [240, 250, 260]), release, 4e9)
    assert errors == pytest.approx([(250 / 240 - 1) * 1e6, 0.0, (250 / 260 - 1) * 1e6], abs=1.0)
    swapped = blocks.cycle_errors(_stepped_falls(release, [260, 250, 240]), release, 4e9)
    assert swapped == pytest.approx(errors[::-1], abs=1.0)
    half = blocks.cycle_errors(_stepped_falls(release, [240, 250, 260]), release, 2e9)
    assert half[1] == pytest.approx(1e6, abs=1.0)  # against half the frequency: twice as fast


def test_cycle_errors_fails_short_or_garbled_runs():
    release = 1.0e-9
    falls = _stepped_falls(release, [250, 250, 250])
    with pytest.raises(ValueError):
        blocks.cycle_errors(falls[falls < release + 8.5e-9], release, 4e9)  # third cycle cut short
    with pytest.raises(ValueError):
        blocks.cycle_errors(falls, release, 0.0)
    with pytest.raises(ValueError):
        blocks.cycle_errors(np.append(falls, np.nan), release, 4e9)


def test_shortest_pulse_finds_a_runt():
    t = np.arange(0.0, 2e-9, 0.1 * PS)
    clock = square(t, [0.2e-9, 0.7e-9, 1.2e-9], [0.45e-9, 0.73e-9, 1.45e-9])
    assert blocks.shortest_pulse(t, clock, VDD / 2, 0.1e-9) == pytest.approx(30 * PS, abs=0.05 * PS)
    with pytest.raises(ValueError):
        blocks.shortest_pulse(t, clock, VDD / 2, 1.3e-9)
