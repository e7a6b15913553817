"""The loop model: Adler's locking time, the phase response, the loop with the logic's twin and its
sign. The filter's twin is checked against its RTL in test_track.py."""

import math

import numpy as np
import pytest

from model import jw_loop as m

NULL = 1024
PHASE_TOL_UI = 0.02                      # 5 ps at 4 GHz


# ---------------------------------------------------------------- Adler

def test_adler_locking_time():
    prc = m.SinePrc(0.05)
    tol = PHASE_TOL_UI
    for phi0 in (0.25, 0.45, -0.25, -0.45):
        k = m.phase_map_cycles(prc, phi0, tol)
        ref = m.adler_cycles(0.05, phi0, tol)
        assert abs(k - ref) <= 0.10 * ref, (phi0, k, ref)
    assert 50 < m.adler_cycles(0.05, 0.25, tol) < 60                  # ln(15.9)/0.05 = 55.3
    slow = m.phase_map_cycles(prc, 0.49, tol) / m.phase_map_cycles(prc, 0.25, tol)
    ratio = m.adler_cycles(0.05, 0.49, tol) / m.adler_cycles(0.05, 0.25, tol)
    assert ratio > 2.0 and abs(slow - ratio) <= 0.10 * ratio, (slow, ratio)


def test_adler_refuses_bad_input():
    for args in ((0.0, 0.25, 0.02), (0.05, 0.5, 0.02), (0.05, 0.01, 0.02), (0.05, float("nan"), 0.02),
                 (0.05, "x", 0.02)):
        with pytest.raises(m.ModelError):
            m.adler_cycles(*args)


# ---------------------------------------------------------------- phase response, tuning, sampler

def test_prc_sine_and_table():
    s = m.SinePrc(0.7)
    assert s(0.0) == 0.0 and s(0.5) == pytest.approx(0.0, abs=1e-15)
    assert s(0.25) == pytest.approx(0.7 / (2 * math.pi)) and s(-0.25) == -s(0.25)
    assert (s(0.01) - s(-0.01)) / 0.02 == pytest.approx(0.7, rel=1e-3)
    tab = m.TablePrc([s(j / 24) for j in range(24)])
    assert tab.beta == pytest.approx(0.7, rel=0.02)
    for phi in (0.1, 0.3, -0.2, 0.45):
        assert tab(phi) == pytest.approx(s(phi), abs=0.004)
        assert tab(phi + 1.0) == pytest.approx(tab(phi)) and tab(phi - 2.0) == pytest.approx(tab(phi))
    skew = m.TablePrc([0.0, 1.0] + [0.0] * 21 + [-3.0])
    assert skew(1 / 48) == pytest.approx(0.5) and skew(-1 / 48) == pytest.approx(-1.5)


def test_prc_refuses_bad_input():
    for bad in ([0.0] * 23, [0.0] * 25, [0.0] * 23 + [float("nan")], ["a"] * 24, [[0.0] * 24]):
        with pytest.raises(m.ModelError):
            m.TablePrc(bad)
    for beta in (0.0, 2.0, -0.3, float("inf")):
        with pytest.raises(m.ModelError):
            m.SinePrc(beta)


def test_tuning_and_sampler_signs():
    t = m.Tuning(null=NULL, lsb=0.0003)
    assert t.f_free(NULL) == pytest.approx(4e9)
    assert t.f_free(NULL + 1) == pytest.approx(4e9 * (1 - 0.0003))        # more C, slower
    assert t.slip_ui(NULL + 1) == pytest.approx(16 * 0.0003 / (1 - 0.0003))  # slow ring grows late
    assert t.slip_ui(NULL - 1) == pytest.approx(-16 * 0.0003 / (1 + 0.0003))
    assert m.sampler(0.001) == 1 and m.sampler(-0.001) == 0
    assert m.sampler(0.001, offset=-0.002) == 0 and m.sampler(-0.001, offset=0.002) == 1
    with pytest.raises(m.ModelError):
        m.Tuning(null=NULL, lsb=0.0)


# ---------------------------------------------------------------- the loop with the logic's twin

def _model(beta=0.7, offset_ps=0.0, residual_ps=0.0):
    return m.Model.fit({
        "n_div": 16, "fref_hz": 250e6, "band": 5, "null_fine": NULL, "f_null_hz": 4e9,
        "prc_ui": [beta / (2 * math.pi) * math.sin(2 * math.pi * j / 24) for j in range(24)],
        "beta": beta, "lsb_ppm": 300.0, "band_step_lsb": 180.0, "sampler_offset_ui": offset_ps / 250.0,
        "divider": {}, "edges": {},
        "wake": {"first_edge_error_ui": 0.08, "freq_error_ppm": [(0.0, 0.0)],
                 "vddr_after_release_v": 0.63, "standby_power_mw": 0.1},
        "trim_step_ps": 0.1, "trim_ref_code": 128, "residual_ps": residual_ps})


def test_logic_run_timing_of_reset_and_first_decisions():
    """Cycle 0 is reset: no decision, codes at the presets. The search's first skip follows the
    decision edge that reaches the skip phase's end, and tracking waits for the search."""
    model = _model()
    top = m.LoopTop(model.band, NULL + 8, 4, preset_trim=128, skip_phase=0, k=8, ofs_acq=2)
    r = m.logic_run(model, 0.25, top, 4)
    assert r.kind[0] == m.RESET and r.stage[0] == -1
    assert r.fine[0] == NULL + 8 and r.trim_win[0] == 128 and r.injected[0]
    assert r.kind[1] == m.CLASS_I and r.stage[1] == 0
    # the window after decision edge 7 (cycle 8) is the first skipped
    assert list(np.flatnonzero(~r.injected)[:2]) == [9, 17]
    assert r.kind[10] == m.CLASS_S
    # two search steps, at the edges of skipped windows 9 and 17; tracking joins on the next edge,
    # a class S decision, and fine holds its preset until then
    assert np.all(r.fine[r.stage <= 0] == NULL + 8)
    first = np.flatnonzero(r.stage == 1)[0]
    assert first == 18 and r.kind[first] == m.CLASS_S
    assert r.trim_win[10] != 128 and r.trim_win[18] != r.trim_win[10]
    # the phase: window 0 on the preset code, then each window's pull where it injected
    t = model.tuning
    phi1 = 0.25 + t.slip_ui(NULL + 8) - model.prc(0.25)
    assert r.phi[1] == pytest.approx(phi1)
    assert r.pull[9] == 0.0 and r.phi[10] == pytest.approx(r.phi[9] + t.slip_ui(NULL + 8))


def test_logic_run_locks_and_an_inverted_sampler_runs_away():
    model = _model(beta=0.7)
    good = m.settle(model, noise_ps=0.0)
    assert good.locked == 1, good.reasons
    bad = m.settle(_model(beta=0.7, offset_ps=0.0), noise_ps=0.0,
                   track_class=_inverted_track())
    assert bad.locked == 0 and any("LSB from null" in x for x in bad.reasons)
    assert bad.fine > NULL + 8 + 10                                     # away from null, upward


def _inverted_track():
    """The filter's twin fed the inverted decision (a planted fault: the sampler's sign)."""
    class Inverted(m.Track):
        def negedge(self, bb_late, *args, **kwargs):
            return super().negedge(1 - bb_late, *args, **kwargs)
    return Inverted


def test_logic_run_counts_a_slip():
    """Far outside the hold range the phase slips whole UIs: counts leave N, lock fails."""
    model = _model(beta=0.3)
    result = m.settle(model, preset_lsb=60, noise_ps=0.0, logic={"acq_s": 1, "shift_acq": 7,
                                                                   "shift_trk": 7, "dec_m": 16},
                      track_decisions=16)
    assert np.any(result.run.count[1:] == 15)
    assert result.locked == 0 and any("cycle count" in x for x in result.reasons)


def test_logic_run_refuses_bad_input():
    model = _model()
    with pytest.raises(m.ModelError):
        m.settle(model, phase_error_deg=float("nan"))
    with pytest.raises(m.ModelError):
        m.settle(model, logic={"acq_s": 48, "shift_trk": 8})
    with pytest.raises(m.ModelError):
        m.settle(model, logic={"acq_s": 48, "gear_speed": 1})
    with pytest.raises(m.ModelError):
        m.settle(model, track_decisions=15)                          # fewer than the lock rule reads
    top = m.LoopTop(model.band, NULL, 4)
    with pytest.raises(m.ModelError):
        m.logic_run(model, 0.0, top, 0)
    with pytest.raises(m.ModelError):
        m.Track().negedge(2)


# ---------------------------------------------------------------- settle_vote

def test_settle_vote_known_answer_both_orders():
    v = [5.0, 0.0, 3.0, 0.1, -0.1, 0.0]          # cycle 2 is the last outside +-0.5
    assert m.settle_vote(v, 0.0, 0.5) == 2        # cycle 3 = vote 2
    # the last excursion decides, not the larger one: both orders of 5 and 3
    assert m.settle_vote([0.0, 5.0, 3.0, 0.0, 0.0], 0.0, 0.5) == 2
    assert m.settle_vote([0.0, 3.0, 5.0, 0.0, 0.0], 0.0, 0.5) == 2
    assert m.settle_vote([0.0, 3.0, 0.0, 0.0, 0.0], 0.0, 0.5) == 1
    assert m.settle_vote([0.0, -3.0, 0.2, 0.0], 0.0, 0.5) == 1   # a negative excursion counts too
    assert m.settle_vote([0.1] * 4, 0.0, 0.5) == -1
    with pytest.raises(m.NotSettled):
        m.settle_vote([0.0, 0.0, 1.0], 0.0, 0.5)
    for bad in ([], [0.0, float("nan")], "abc", [[0.0, 1.0]]):
        with pytest.raises(m.ModelError):
            m.settle_vote(bad, 0.0, 0.5)
    with pytest.raises(m.ModelError):
        m.settle_vote([0.0, 1.0], 0.0, 0.0)
