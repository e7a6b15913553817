"""The relock sweep next to the phase response's unstable root, and the blanking after wake."""

import math

import numpy as np
import pytest

from model import jw_loop as m

NULL = 1024


def params(beta, table, course=((0.0, 0.0),)):
    return {
        "n_div": 16, "fref_hz": 250e6, "band": 5, "null_fine": NULL, "f_null_hz": 4e9,
        "prc_ui": table, "beta": beta, "lsb_ppm": 103.0, "band_step_lsb": 180.0,
        "sampler_offset_ui": 0.0, "divider": {}, "edges": {},
        "wake": {"first_edge_error_ui": 0.08, "freq_error_ppm": list(course),
                 "vddr_after_release_v": 0.63, "standby_power_mw": 0.1}}


def sine(beta):
    return [beta / (2 * math.pi) * math.sin(2 * math.pi * j / 24) for j in range(24)]


def leaning(split_deg, amplitude=0.08):
    """A half sine up to split_deg and a wider (or narrower) one back: the unstable root sits near
    split_deg on the table's 24 points."""
    split = split_deg / 360
    out = []
    for j in range(24):
        x = j / 24
        out.append(amplitude * math.sin(math.pi * x / split) if x <= split
                   else -amplitude * math.sin(math.pi * (x - split) / (1 - split)))
    return out


def model_of(table, course=((0.0, 0.0),)):
    chord = (table[1] - table[-1]) * 12
    return m.Model.fit(params(chord, table, course))


def table_root_deg(table):
    """The falling zero of the table, linear between its points, in (-180, 180]."""
    for j in range(24):
        a, b = table[j], table[(j + 1) % 24]
        if a > 0 >= b:
            root = (j + a / (a - b)) / 24
            return ((root + 0.5) % 1.0 - 0.5) * 360
    raise AssertionError("no falling zero")


@pytest.fixture(scope="module", params=[160.0, 200.0], ids=["late", "early"])
def leaning_sweep(request):
    table = leaning(request.param)
    model = model_of(table)
    return table, model, m.relock_sweep(model)


def test_root_inside_the_span_and_its_neighbours(leaning_sweep):
    """Root at +160.7 (or -160.7) degrees: the sweep finds it, runs the starts 0.5 degrees either
    side of it, and counts them."""
    table, model, sweep = leaning_sweep
    root = table_root_deg(table)
    assert abs(root) == pytest.approx(160.698, abs=1e-3)
    assert sweep.roots_deg == pytest.approx([root], abs=1e-6)
    assert sweep.all_roots_deg == pytest.approx([root], abs=1e-6)
    assert sweep.side_errors_deg == pytest.approx([root - 0.5, root + 0.5], abs=1e-6)
    for side in sweep.side_errors_deg:
        assert np.count_nonzero(np.abs(sweep.errors_deg - side) < 1e-9) == 1
    expected = m.relock_cycles(model, sweep.side_errors_deg / 360) * model.t_ref_ns
    assert list(sweep.side_ns) == pytest.approx(list(expected))
    beside = np.abs(np.abs(sweep.errors_deg - root) - m.RELOCK_STEP_DEG) < 1e-6
    assert np.count_nonzero(beside) == 2
    assert sweep.worst[0] == np.max(sweep.ns[beside]) > sweep.root_side_ns


def test_worse_side_in_both_orders(leaning_sweep):
    """The two sides escape to the stable point the short and the long way round, 60 and 72 ns
    here; the mirrored response swaps them, and the worse is 72 ns in both."""
    _, _, sweep = leaning_sweep
    assert sweep.side_ns[0] != sweep.side_ns[1]
    assert sweep.root_side_ns == max(sweep.side_ns) == 72.0


def test_unstable_root_on_the_table_axis(leaning_sweep):
    table, _, sweep = leaning_sweep
    assert sweep.settled_ui == pytest.approx(0.0, abs=1e-12)
    assert sweep.unstable_root_deg == pytest.approx(table_root_deg(table) % 360, abs=1e-6)


def test_blanking_covers_the_worst_relock(leaning_sweep):
    _, model, sweep = leaning_sweep
    worst, _ = sweep.worst
    assert sweep.blanking_cycles == math.ceil(worst / model.t_ref_ns) >= m.SKIP_PERIOD
    # with the skips held off until the relock is over the figures are those with no skip at all
    errors = sweep.errors_deg[::97]
    quiet = m.relock_cycles(model, errors / 360) * model.t_ref_ns
    assert list(sweep.ns[::97]) == list(quiet)


def test_root_outside_the_span_is_found_but_not_counted():
    """A sine: the root at 180 degrees, its neighbours at +-179.5 outside the span."""
    model = model_of(sine(0.95))
    sweep = m.relock_sweep(model)
    assert sweep.roots_deg.size == 0
    assert np.abs(sweep.all_roots_deg) == pytest.approx([180.0], abs=1e-6)
    assert np.sort(np.abs(sweep.side_errors_deg)) == pytest.approx([179.5, 179.5], abs=1e-6)
    assert np.max(np.abs(sweep.errors_deg)) == 170.0
    assert sweep.root_side_ns > sweep.worst[0]
    assert sweep.unstable_root_deg == pytest.approx(180.0, abs=1e-6)


def test_blanking_is_never_shorter_than_the_skip_period():
    model = model_of(sine(1.2))
    sweep = m.relock_sweep(model)
    assert sweep.worst[0] < m.SKIP_PERIOD * model.t_ref_ns
    assert sweep.blanking_cycles == m.SKIP_PERIOD


@pytest.mark.parametrize("blanking", [0, 8])
def test_settled_phase_follows_the_skips(blanking):
    """A ring 2000 ppm slow for good slips 8 ps in a skipped window, more than the 5 ps band, and
    the settled phase slips with it: the settled start stays settled."""
    model = model_of(sine(0.5), course=[(0.0, -2000.0)])
    assert m.relock_cycles(model, [0.0], blanking_cycles=blanking)[0] == 0
    assert 2 < m.relock_cycles(model, [0.1], blanking_cycles=blanking)[0] < 20
