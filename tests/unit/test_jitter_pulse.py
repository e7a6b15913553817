"""The pulse path's and the sampler's measurements: switching windows, d1's edges, the kicked
edges' sensitivity and a crossing's slope."""

import numpy as np
import pytest

from benches.jitter import crossing_slope, d1_times, edge_sensitivity, switching_windows

T = np.arange(0.0, 400e-12, 0.5e-12)


def ramp(t0, t1, low=0.0, high=0.7):
    """low before t0, high after t1, linear between."""
    return np.interp(T, [t0, t1], [low, high])


def test_crossing_slope_known_answer_both_directions():
    rise = ramp(100e-12, 120e-12)  # 0.7 V in 20 ps
    assert crossing_slope(T, rise, 0.35, rising=True) == pytest.approx(0.035e12, rel=1e-6)
    fall = ramp(100e-12, 110e-12, 0.7, 0.0)
    assert crossing_slope(T, fall, 0.35, rising=False) == pytest.approx(0.07e12, rel=1e-6)
    with pytest.raises(ValueError):
        crossing_slope(T, rise, 0.35, rising=False)  # a rising node has no falling crossing
    with pytest.raises(ValueError):
        crossing_slope(T, np.full(T.size, 0.2), 0.35)


def test_switching_windows_known_answer():
    w = {"v(a)": ramp(100e-12, 120e-12), "v(b)": ramp(130e-12, 170e-12, 0.7, 0.0)}
    windows = switching_windows(T, w, nodes=("a", "b"), start=50e-12)
    # from 10 % of the swing off the starting level to the half swing
    assert windows["a"] == pytest.approx((102e-12, 110e-12, True), rel=1e-6)
    assert windows["b"] == pytest.approx((134e-12, 150e-12, False), rel=1e-6)


def test_switching_windows_a_still_or_missing_node_fails():
    w = {"v(a)": ramp(100e-12, 120e-12), "v(b)": np.full(T.size, 0.6)}
    with pytest.raises(ValueError):
        switching_windows(T, w, nodes=("a", "b"), start=50e-12)
    with pytest.raises(ValueError):
        switching_windows(T, w, nodes=("a", "c"), start=50e-12)
    with pytest.raises(ValueError):  # a's edge lies before the start
        switching_windows(T, w, nodes=("a",), start=130e-12)


def test_d1_times_one_rise_an_edge():
    w = {"v(d1)": ramp(100e-12, 120e-12) - ramp(200e-12, 220e-12) + ramp(300e-12, 320e-12)}
    assert d1_times(T, w, 0.7, 2) == pytest.approx([110e-12, 310e-12], rel=1e-6)
    with pytest.raises(ValueError):
        d1_times(T, w, 0.7, 3)


def test_edge_sensitivity_known_answer_and_sign():
    q = 0.1e-15
    base = np.array([1e-9, 1.4e-9, 1.8e-9])
    up = base + np.array([0.0, 1e-12, -2e-12])
    down = base - np.array([0.0, 1e-12, -2e-12])
    # 1 ps later for +0.1 fC and 1 ps earlier for -0.1 fC: 10 ps a fC
    assert edge_sensitivity(up, down, q) == pytest.approx([1e4, -2e4], rel=1e-9)
    assert edge_sensitivity(down, up, q) == pytest.approx([-1e4, 2e4], rel=1e-9)
    assert edge_sensitivity(up, down, 2 * q) == pytest.approx([0.5e4, -1e4], rel=1e-9)


def test_edge_sensitivity_refuses_unlike_runs():
    q = 0.1e-15
    up = np.array([1e-9, 1.4e-9])
    with pytest.raises(ValueError):  # the unkicked edges differ: the runs are not alike
        edge_sensitivity(up, up + np.array([50e-15, 0.0]), q)
    with pytest.raises(ValueError):
        edge_sensitivity(up, np.append(up, 1.8e-9), q)
    with pytest.raises(ValueError):
        edge_sensitivity(up, up, 0.0)
    with pytest.raises(ValueError):
        edge_sensitivity(up[:1], up[:1], q)  # no kicked edge


def test_integration_time_from_clk_to_the_x_nodes_mean():
    from benches.jitter import integration_time
    clk = ramp(90e-12, 110e-12)
    xp = ramp(100e-12, 110e-12, 0.7, 0.0)  # 0.07 V a ps
    xn = ramp(100e-12, 130e-12, 0.7, 0.0)  # 0.0233 V a ps: their mean halves at 107.5 ps
    assert integration_time(T, clk, xp, xn, 0.7) == pytest.approx(7.5e-12, rel=1e-6)
    with pytest.raises(ValueError):
        integration_time(T, clk, np.full(T.size, 0.7), xn * 0 + 0.7, 0.7)
    with pytest.raises(ValueError):  # the X nodes fell before CLK rose
        integration_time(T, ramp(200e-12, 220e-12), xp, xn, 0.7)
    with pytest.raises(ValueError):
        integration_time(T, np.zeros(T.size), xp, xn, 0.7)


# ---- the cells that drive each path node, for .noise

def path_cells_at(node, levels=None):
    from benches.deck import subcircuits
    from benches.jitter import PATH_NODES, path_cells
    text = "\n".join(open(f"analog/{cell}.sp").read() for cell in ("jw_stage", "jw_tap", "jw_refbuf", "jw_pulse"))
    w = levels or {f"v({name})": np.full(T.size, 0.1 * k / len(PATH_NODES)) for k, name in enumerate(("ref",) + PATH_NODES)}
    return path_cells(subcircuits(text), (100e-12, 120e-12, True), T, w, 0.7, 0.68, node)


def test_path_cells_hold_each_driver_at_the_node_levels():
    from benches.jitter import EDGE_POINTS, PATH_NODES
    level = {name: 0.1 * k / len(PATH_NODES) for k, name in enumerate(("ref",) + PATH_NODES)}
    # d1: jw_tap's pair, its input on R1N, the current into D1 sensed
    cells = path_cells_at("d1")
    assert len(cells) == EDGE_POINTS
    d1 = cells[0]
    assert sorted(line.split()[0] for line in d1["lines"]) == ["Nnn1_d10", "Nnp1_d10"]
    assert d1["sense"] == "d1_d10"
    assert d1["held"]["r1n_d10"] == pytest.approx(level["r1n"]) and d1["held"]["d1_d10"] == pytest.approx(level["d1"])
    assert d1["held"]["vdd_d10"] == 0.7
    # inb: jw_refbuf's first inverter on REF, not its output stage
    inb = path_cells_at("inb")[0]
    assert all(line.split()[2] == "ref_inb0" and line.split()[1] == "inb_inb0" for line in inb["lines"])
    # shn: the shaping stage as a whole jw_stage on VDDP, its OUTN sensed, run with STOP low
    shn = path_cells_at("shn")[0]
    assert shn["lines"][0].split()[-1] == "jw_stage" and shn["sense"] == "outn_shn0"
    assert shn["held"]["vddr_shn0"] == 0.68 and shn["held"]["stop_shn0"] == 0.0
    assert shn["held"]["inp_shn0"] == pytest.approx(level["rb"]) and shn["held"]["inn_shn0"] == pytest.approx(level["rt"])
    assert shn["held"]["outn_shn0"] == pytest.approx(level["shn"])


def test_path_cells_without_a_node_wave_fail():
    w = {f"v({name})": np.zeros(T.size) for name in ("ref", "inb", "clkref")}
    with pytest.raises(KeyError):
        path_cells_at("d1", w)
