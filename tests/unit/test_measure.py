"""Tests of benches/measure.py: signals with known answers, worst-of in both orders, bad input."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
from benches import measure as m

CASES = ROOT / "tests" / "cases"
PS = 1e-12
VDD = 0.7
FREF = 250e6
N = 16
TREF = 1 / FREF


def clock(rises, falls, tr=10 * PS, vdd=VDD):
    """Trapezoid clock as PWL breakpoints: crosses vdd/2 exactly at each given edge time."""
    ev = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    t, v = [ev[0][0] - 100 * PS], [0.0 if ev[0][1] else vdd]
    for x, up in ev:
        t += [x - tr / 2, x + tr / 2]
        v += [0.0, vdd] if up else [vdd, 0.0]
    t.append(ev[-1][0] + 100 * PS)
    v.append(v[-1])
    return np.array(t), np.array(v)


def locked_edges(cycles, stretch_ps, start=-50 * PS, pos=0, period=250 * PS):
    """A locked phase 0: n periods a cycle, period `pos` of cycle k stretched by stretch_ps[k].

    The first edge of every cycle sits `start` from its reference edge, and each reference cycle
    is as long as its n periods.  Returns (reference edges, phase-0 rising edges).
    """
    stretch = list(stretch_ps) if np.ndim(stretch_ps) else [stretch_ps] * cycles
    e, r = [start], [0.0]
    for k in range(cycles):
        for j in range(N):
            e.append(e[-1] + period + (stretch[k] * PS if j == pos else 0.0))
        r.append(r[-1] + (e[-1] - e[-1 - N]))
    for j in range(N):   # one more cycle like the last, so the last window has its periods
        e.append(e[-1] + period + (stretch[-1] * PS if j == pos else 0.0))
    return np.array(r), np.array(e)


# ----------------------------------------------------------------------------- read_wrdata

def test_wrdata_singlescale_real_case():
    d = m.read_wrdata(CASES / "wrdata_single.txt", ["v(in)", "V(OUT)", "i(vdd)"])
    assert d["time"].size == 84 and d["time"][0] == 0.0
    assert d["V(OUT)"][0] == pytest.approx(0.699990406)
    assert d["i(vdd)"][0] == pytest.approx(-2.94846814e-09)
    assert np.max(d["v(in)"]) == pytest.approx(0.7)


def test_edges_agree_with_ngspice_meas():
    # ngspice_clean.log: "tr = 3.852485e-11" from `meas tran tr when v(out)=0.35 rise=1`
    d = m.read_wrdata(CASES / "wrdata_single.txt", ["v(out)", "v(in)"])
    assert m.edges(d["time"], d["v(out)"], 0.35)[0] == pytest.approx(3.852485e-11, abs=1e-17)
    # the input pulse: 5 ps delay, 5 ps edges, 20 ps high, 50 ps period -> rises at 7.5, 57.5 ps
    assert m.edges(d["time"], d["v(in)"], 0.35) == pytest.approx([7.5 * PS, 57.5 * PS])
    # inverted output falls before it rises
    assert m.edges(d["time"], d["v(out)"], 0.35, rising=False)[0] < 3.85e-11


def test_wrdata_paired_matches_singlescale_and_bare_name():
    s = m.read_wrdata(CASES / "wrdata_single.txt", ["v(in)", "v(out)"])
    p = m.read_wrdata(CASES / "wrdata_paired.txt", ["in", "out"])
    assert np.array_equal(s["time"], p["time"])
    assert np.array_equal(s["v(out)"], p["out"]) and np.array_equal(s["v(in)"], p["in"])


def _case_lines():
    return (CASES / "wrdata_single.txt").read_text().splitlines()


@pytest.mark.parametrize("edit, what", [
    (lambda L: [], "empty"),
    (lambda L: L[:1], "no data rows"),
    (lambda L: L[1:], "no header"),
    (lambda L: L[:5] + [L[5].replace(L[5].split()[2], "nan", 1)] + L[6:], "NaN"),
    (lambda L: L[:5] + [L[6], L[5]] + L[7:], "not strictly increasing"),
    (lambda L: L[:-1] + [" ".join(L[-1].split()[:2])], "columns"),
    (lambda L: [" ".join(L[0].split()[:-1])] + L[1:], "columns"),
    (lambda L: L[:5] + [L[5].replace("e", "x", 1)] + L[6:], "garbled"),
])
def test_wrdata_bad_input_raises(tmp_path, edit, what):
    f = tmp_path / "w.txt"
    f.write_text("\n".join(edit(_case_lines())) + "\n")
    with pytest.raises(ValueError, match=what):
        m.read_wrdata(f, ["v(in)"])


def test_wrdata_missing_file_and_missing_name(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        m.read_wrdata(tmp_path / "absent.txt", ["v(in)"])
    with pytest.raises(ValueError, match="missing"):
        m.read_wrdata(CASES / "wrdata_single.txt", ["v(nosuch)"])


def test_wrdata_paired_time_columns_disagree(tmp_path):
    L = (CASES / "wrdata_paired.txt").read_text().splitlines()
    tok = L[3].split()
    tok[2] = "9.99e-13"
    f = tmp_path / "w.txt"
    f.write_text("\n".join(L[:3] + [" ".join(tok)] + L[4:]) + "\n")
    with pytest.raises(ValueError, match="time column"):
        m.read_wrdata(f, ["v(out)"])


# ----------------------------------------------------------------------------- check_log

def test_log_clean_passes():
    assert m.check_log((CASES / "ngspice_clean.log").read_text()) is None


@pytest.mark.parametrize("case, what", [
    ("ngspice_abort.log", "aborted|time step"),
    ("ngspice_meas_failed.log", "error|meas"),
    ("ngspice_novector.log", "error"),
])
def test_log_failures_raise(case, what):
    with pytest.raises(ValueError, match=what):
        m.check_log((CASES / case).read_text())


def test_log_truncated_empty_and_few_rows_raise():
    text = (CASES / "ngspice_clean.log").read_text()
    with pytest.raises(ValueError, match="did not finish"):
        m.check_log(text[:text.index("No. of Data Rows")])
    with pytest.raises(ValueError, match="empty"):
        m.check_log("")
    with pytest.raises(ValueError, match="fewer than"):
        m.check_log(text.replace("No. of Data Rows : 84", "No. of Data Rows : 1"))


def test_log_abort_with_exit_zero_text_only():
    # the abort lines alone, with a data-rows line, as an abort that exits 0 leaves them
    text = ("doAnalyses: TRAN:  Timestep too small; time = 1e-15, timestep = 1e-24\n"
            "No. of Data Rows : 9\n")
    with pytest.raises(ValueError, match="time step too small|doAnalyses"):
        m.check_log(text)


def test_log_allow_list():
    text = (CASES / "ngspice_meas_failed.log").read_text()
    assert m.check_log(text, allow=[r"\bbad\b"]) is None


# ----------------------------------------------------------------------------- edges, periods

def test_edges_rising_and_falling_of_asymmetric_wave():
    rises, falls = [100 * PS, 350 * PS, 600 * PS], [180 * PS, 430 * PS, 680 * PS]
    t, v = clock(rises, falls)
    assert np.allclose(m.edges(t, v, VDD / 2, rising=True), rises, atol=1e-18, rtol=0)
    assert np.allclose(m.edges(t, v, VDD / 2, rising=False), falls, atol=1e-18, rtol=0)


def test_edges_level_is_used():
    t = np.linspace(0, 1e-9, 11)
    v = t / 1e-9           # 1 V/ns ramp
    assert m.edges(t, v, 0.25) == pytest.approx([0.25e-9], abs=1e-18)
    assert m.edges(t, v, 0.25, rising=False).size == 0


def test_edges_sample_on_level_counts_once():
    t = np.arange(5) * 1.0
    v = np.array([0.0, 0.35, 0.7, 0.35, 0.0])
    assert list(m.edges(t, v, 0.35)) == [1.0]
    assert list(m.edges(t, v, 0.35, rising=False)) == [3.0]


def test_edges_hysteresis_suppresses_ripple():
    t = np.arange(7) * 1.0
    v = np.array([0.0, 0.36, 0.34, 0.36, 0.7, 0.7, 0.0])
    assert len(m.edges(t, v, 0.35)) == 2
    got = m.edges(t, v, 0.35, hyst=0.05)
    assert len(got) == 1 and got[0] == pytest.approx(2.5)


def test_edges_bad_input():
    with pytest.raises(ValueError, match="NaN"):
        m.edges([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError, match="increasing"):
        m.edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError, match="samples"):
        m.edges([0, 1, 2], [0, 1], 0.5)


def test_periods():
    assert m.periods([0, 250 * PS, 503 * PS]) == pytest.approx([250 * PS, 253 * PS])
    with pytest.raises(ValueError):
        m.periods([1e-9])
    with pytest.raises(ValueError):
        m.periods([0, 2e-9, 1e-9])


# ----------------------------------------------------------------------------- ref_cycles

def test_ref_cycles_counts_and_delay():
    r = np.array([0.0, 4e-9, 8e-9, 12e-9])
    e = 30 * PS + np.arange(48) * 250 * PS
    e = np.delete(e, 20)          # one missing edge in the second cycle
    c = m.ref_cycles(r, e, N)
    assert list(c["count"]) == [16, 15, 16]
    assert c["delay"] == pytest.approx([30 * PS] * 3, abs=1e-18)
    assert c["delay_ps"] == pytest.approx([30.0] * 3)
    assert c["edges"][0][0] == pytest.approx(30 * PS)


def test_ref_cycles_edge_on_reference_belongs_to_that_cycle_and_stopped_ring():
    r = np.array([0.0, 1e-9, 2e-9])
    c = m.ref_cycles(r, [1e-9, 1.5e-9], 2)
    assert list(c["count"]) == [0, 2]
    assert c["delay"][0] == pytest.approx(1e-9) and c["delay"][1] == pytest.approx(0.0)
    c = m.ref_cycles(r, [0.5e-9], 2)
    assert list(c["count"]) == [1, 0] and math.isnan(c["delay"][1])


# ----------------------------------------------------------------------------- spe_ps

A, B = 20 * PS, 82.5 * PS     # injection window: r_k + d0 .. r_k + d2 (T/4 = 62.5 ps)


@pytest.mark.parametrize("start", [-50 * PS, 10 * PS, 19 * PS])
def test_spe_three_ps(start):
    r, e = locked_edges(4, 3.0, start=start)
    mean, per = m.spe_ps(r, e, N, A, B)
    assert mean == pytest.approx(3.0, abs=1e-6) and len(per) == 4


def test_spe_shortened_period_is_positive():
    r, e = locked_edges(4, -3.0)
    assert m.spe_ps(r, e, N, A, B)[0] == pytest.approx(3.0, abs=1e-6)


def test_spe_picks_the_period_holding_the_window():
    r, e = locked_edges(4, 3.0, pos=1)   # the stretch is in the period after the window's
    assert m.spe_ps(r, e, N, A, B)[0] == pytest.approx(0.2, abs=1e-6)


def test_spe_per_cycle_values_and_mean():
    r, e = locked_edges(2, [3.0, 5.0])
    mean, per = m.spe_ps(r, e, N, A, B)
    assert per == pytest.approx([3.0, 5.0], abs=1e-6) and mean == pytest.approx(4.0, abs=1e-6)


def test_spe_most_overlap_wins():
    r, e = locked_edges(3, 3.0, start=60 * PS - 250 * PS - 3 * PS)
    # stretched period ends at r_k + 60 ps; window [20, 82.5] lies 40 ps in it, 22.5 after
    assert m.spe_ps(r, e, N, A, B)[0] == pytest.approx(3.0, abs=1e-6)
    r, e = locked_edges(3, 3.0, start=40 * PS - 253 * PS)
    # now the stretched period ends at r_k + 40: 20 ps in it, 42.5 in the next -> next period
    assert m.spe_ps(r, e, N, A, B)[0] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("stretch", [3.0, -3.0])
def test_spe_signed_keeps_the_sign(stretch):
    r, e = locked_edges(4, stretch)
    assert m.spe_signed_ps(r, e, N, A, B) == pytest.approx(stretch, abs=1e-6)


@pytest.mark.parametrize("stretch", [3.0, -3.0])
def test_free_period_error_of_a_ring_the_injection_corrects(stretch):
    # a 3 ps stretch a cycle makes the reference cycle 16 * 250 + 3 ps: the free periods of 250 ps
    # are 3/16 ps short of 1/(N fref), a fast ring (negative)
    r, e = locked_edges(4, stretch)
    expect = (250 / (250 + stretch / 16) - 1) * 1e6
    assert m.free_period_error_ppm(r, e, N, A, B) == pytest.approx(expect, rel=1e-6)
    assert abs(expect) == pytest.approx(750, abs=1)


def test_free_period_error_bad_input():
    r, e = locked_edges(3, 3.0)
    with pytest.raises(ValueError):
        m.free_period_error_ppm(r[:1], e, N, A, B)
    with pytest.raises(ValueError):
        m.free_period_error_ppm(r, np.where(np.arange(e.size) == 7, np.nan, e), N, A, B)
    with pytest.raises(ValueError):
        m.spe_signed_ps(r, e, N - 1, A, B)


def test_spe_bad_input():
    r, e = locked_edges(3, 3.0)
    with pytest.raises(ValueError, match="periods between windows"):
        m.spe_ps(r, e, N - 1, A, B)
    with pytest.raises(ValueError, match="overlaps no"):
        m.spe_ps(r, e[e > 4.5e-9], N, A, B)
    with pytest.raises(ValueError, match="end before"):
        m.spe_ps(r[:3], e[:2 * N], N, A, B)
    with pytest.raises(ValueError, match="window"):
        m.spe_ps(r, e, N, B, A)
    with pytest.raises(ValueError, match="NaN"):
        m.spe_ps(r, np.where(np.arange(e.size) == 5, np.nan, e), N, A, B)


# ----------------------------------------------------------------------------- spur

def tones(lo_dbc, up_dbc, cycles=16, seed=1):
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.1, 0.5, 400_000) * PS)
    t = np.r_[0.0, t[t <= cycles * TREF + 10 * PS]]
    fc = N * FREF
    v = VDD / 2 + 0.3 * np.cos(2 * np.pi * fc * t + 0.3)
    v += 0.3 * 10 ** (lo_dbc / 20) * np.cos(2 * np.pi * (fc - FREF) * t + 1.1)
    v += 0.3 * 10 ** (up_dbc / 20) * np.cos(2 * np.pi * (fc + FREF) * t - 0.7)
    return t, v


@pytest.mark.parametrize("lo, up", [(-30.0, -40.0), (-40.0, -30.0)])
def test_spur_known_sidebands_both_orders(lo, up):
    t, v = tones(lo, up)
    got_lo, got_up, fc = m.spur_sidebands(t, v, 0.0, 16 * TREF, FREF, N)
    assert got_lo == pytest.approx(lo, abs=0.2) and got_up == pytest.approx(up, abs=0.2)
    worst, fc2 = m.spur_dbc(t, v, 0.0, 16 * TREF, FREF, N)
    assert worst == pytest.approx(-30.0, abs=0.2) and fc == fc2 == pytest.approx(4e9)


def test_spur_of_phase_modulated_clock():
    # rising and falling edges moved by dt*sin(2 pi fref t): PM of index 2 pi fc dt,
    # each sideband at 20 log10(pi fc dt) = -38.0 dBc for dt = 1 ps at 4 GHz
    dt, T = 1 * PS, TREF / N
    base = np.arange(-1, 16 * N + 2) * T
    mod = lambda x: x + dt * np.sin(2 * np.pi * FREF * x)   # noqa: E731
    t, v = clock(mod(base), mod(base + T / 2), tr=15 * PS)
    expect = 20 * math.log10(math.pi * N * FREF * dt)
    lo, up, _ = m.spur_sidebands(t, v, 0.0, 16 * TREF, FREF, N)
    assert lo == pytest.approx(expect, abs=0.2) and up == pytest.approx(expect, abs=0.2)


def test_spur_bad_spans_and_wrong_n():
    t, v = tones(-30, -40)
    with pytest.raises(ValueError, match="whole number"):
        m.spur_dbc(t, v, 0.0, 16 * TREF - 5 * PS, FREF, N)
    assert m.spur_dbc(t, v, 0.0, 16 * TREF - 0.5 * PS, FREF, N)[0] == pytest.approx(-30, abs=0.2)
    with pytest.raises(ValueError, match="at least"):
        m.spur_dbc(t, v, 0.0, 2 * TREF, FREF, N)
    with pytest.raises(ValueError, match="inside"):
        m.spur_dbc(t, v, 4e-9, 20 * TREF, FREF, N)
    with pytest.raises(ValueError, match="carrier"):
        m.spur_dbc(t, v, 0.0, 16 * TREF, FREF, N - 1)
    with pytest.raises(ValueError, match="NaN"):
        m.spur_dbc(t, np.where(t > 1e-9, np.nan, v), 0.0, 16 * TREF, FREF, N)


# ----------------------------------------------------------------------------- power

def test_power_sign_and_value():
    t = np.linspace(0, 10e-9, 101)
    assert m.power_mw(t, np.full_like(t, -10e-3), 0.7, 1e-9, 9e-9) == pytest.approx(7.0)
    assert m.power_mw(t, np.full_like(t, +10e-3), 0.7, 1e-9, 9e-9) == pytest.approx(-7.0)


def test_power_pulsed_current_and_unaligned_window():
    # -20 mA half of each 250 ps period at 0.7 V: 7 mW
    t = np.arange(0, 20001) * 0.1 * PS
    i = np.where((t % (250 * PS)) < 125 * PS, -20e-3, 0.0)
    assert m.power_mw(t, i, np.full_like(t, 0.7), 0.0, 1e-9) == pytest.approx(7.0, rel=2e-3)
    # a ramp i = -k t: the mean over [t0, t1] is -k (t0 + t1) / 2, at any window ends
    t = np.linspace(0, 1e-9, 11)
    k = 1e6
    got = m.power_mw(t, -k * t, 1.0, 0.123e-9, 0.877e-9)
    assert got == pytest.approx(k * 0.5e-9 * 1e3, rel=1e-12)


def test_power_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        m.power_mw(t, -np.ones_like(t), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        m.power_mw(t, -np.ones_like(t), 0.7, 0.6e-9, 0.5e-9)
    with pytest.raises(ValueError, match="NaN"):
        m.power_mw(t, np.where(t > 0.5e-9, np.nan, -1.0), 0.7, 0, 1e-9)


# ----------------------------------------------------------------------------- lock

def good_lock():
    counts = [N] * 16
    delays = list(100.0 + 2.0 * np.sin(np.arange(16)))     # moves 3.98 ps
    fine = [1000, 1001, 999, 1002, 998, 1000, 1000, 1001] * 2
    votes = [1, 0] * 8
    return counts, delays, fine, votes


def test_lock_good():
    assert m.lock(*good_lock(), null_code=1000, n=N) == (1, [])


def test_lock_uses_the_last_16():
    c, d, f, v = good_lock()
    c, d, f, v = [3] * 5 + c, [0.0] * 5 + d, [0] * 5 + f, [1] * 5 + v
    assert m.lock(c, d, f, v, 1000, N)[0] == 1


@pytest.mark.parametrize("field, value, reason", [
    (0, [N] * 15 + [N + 1], "count"),
    (0, [N - 1] + [N] * 15, "count"),
    (1, [100.0] * 15 + [105.0], "delay moves"),
    (1, [105.0] + [100.0] * 15, "delay moves"),
    (1, [100.0] * 15 + [float("nan")], "no phase-0 edge"),
    (2, [1000] * 15 + [1003], "LSB"),
    (2, [997] + [1000] * 15, "LSB"),
    (3, [1] * 11 + [0] * 5, "votes"),
    (3, [0] * 11 + [1] * 5, "votes"),
])
def test_lock_each_criterion(field, value, reason):
    args = list(good_lock())
    args[field] = value
    locked, reasons = m.lock(*args, null_code=1000, n=N)
    assert locked == 0 and len(reasons) == 1 and reason in reasons[0]


def test_lock_limits_are_inclusive_where_stated():
    c, d, f, v = good_lock()
    assert m.lock(c, [100.0] * 15 + [104.99], f, v, 1000, N)[0] == 1
    assert m.lock(c, d, [1002] * 8 + [998] * 8, v, 1000, N)[0] == 1
    assert m.lock(c, d, f, [1] * 10 + [0] * 6, 1000, N)[0] == 1
    assert m.lock(c, d, f, [0] * 10 + [1] * 6, 1000, N)[0] == 1


def test_lock_bad_input():
    c, d, f, v = good_lock()
    with pytest.raises(ValueError, match="needs 16"):
        m.lock(c[:15], d, f, v, 1000, N)
    with pytest.raises(ValueError, match="needs 16"):
        m.lock(c, d, f, v[:15], 1000, N)
    with pytest.raises(ValueError, match="0 .early. or 1"):
        m.lock(c, d, f, [1, -1] * 8, 1000, N)
    with pytest.raises(ValueError, match="NaN"):
        m.lock(c, d, f[:15] + [float("nan")], v, 1000, N)
    with pytest.raises(ValueError, match="non-integer"):
        m.lock(c, d, f[:15] + [1000.5], v, 1000, N)


# ----------------------------------------------------------------------------- settle_time

@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_exponential_both_sides(sign):
    tau, a, tol = 2e-9, 0.5, 0.01
    t = np.arange(0, 20001) * PS
    v = 1.0 + sign * a * np.exp(-t / tau)
    assert m.settle_time(t, v, 1.0, tol) == pytest.approx(tau * math.log(a / tol), abs=0.01 * PS)


def test_settle_late_excursion_and_already_settled():
    t = np.arange(10) * 1.0
    v = np.array([5, 1, 1, 1, 1, 1.5, 1, 1, 1, 1.0])
    assert m.settle_time(t, v, 1.0, 0.25) == pytest.approx(5.5)
    assert m.settle_time(t, np.ones(10), 1.0, 0.25) == 0.0


def test_settle_never_and_bad_input():
    t = np.arange(10) * 1.0
    with pytest.raises(m.NotSettled):
        m.settle_time(t, np.r_[np.ones(9), 2.0], 1.0, 0.25)
    with pytest.raises(ValueError, match="NaN"):
        m.settle_time(t, np.r_[np.ones(9), np.nan], 1.0, 0.25)
    with pytest.raises(ValueError):
        m.settle_time(t, np.ones(10), 1.0, 0.0)


# ----------------------------------------------------------------------------- output

def test_figure_lines():
    assert m.figure_line("loop.spe_ps", 3.0) == "loop.spe_ps = 3"
    assert m.figure_line("loop.locked", 1) == "loop.locked = 1"
    assert m.figure_line("spur_dbc", -35.123456789) == "spur_dbc = -35.1235"
    for bad in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            m.figure_line("x", bad)
    with pytest.raises(ValueError):
        m.figure_line("bad name", 1.0)
