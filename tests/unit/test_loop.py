"""Tests of the loop bench's measurements: skips, the model with skips, the check run's judgement, the spur at fref/K."""

import math
import re

import numpy as np
import pytest

from benches import loop
from benches.deck import T_REF
from model.common import ModelError
from model.fit import Model
from model.step import freq_step_shift_ui
from tests.unit.test_model_fit import NULL, params

UI = 250e-12


def _model(beta=0.95, lsb_ppm=103.0, offset_ui=0.0):
    return Model.fit(params(beta=beta, lsb_ppm=lsb_ppm, offset=offset_ui))


# ---------------------------------------------------------------- skip pattern

def test_skips_known_windows():
    assert loop.Skips(4, 2).windows(10) == [2, 6]
    assert loop.Skips(8, 3).windows(24) == [3, 11, 19]
    assert -5 in loop.Skips(8, 3) and -4 not in loop.Skips(8, 3)


@pytest.mark.parametrize("k,first", [(2, 0), (8, 8), (8, -1), (True, 0), (8.0, 3), (8, "3")])
def test_skips_refuse_a_garbled_pattern(k, first):
    with pytest.raises(ValueError):
        loop.Skips(k, first)


def _pwl(lines):
    text = re.search(r"pwl\(([^)]*)\)", lines[0]).group(1).split()
    values = np.array(text, float).reshape(-1, 2)
    return values[:, 0], values[:, 1]


def test_injen_low_in_the_skipped_windows_only():
    t0 = 10e-9
    lines = loop.injen_lines(t0, loop.Skips(8, 3), 24, 0.7)
    times, source = _pwl(lines)
    assert "INVx1_ASAP7_75t_SL" in lines[1] and lines[1].split()[4] == "injen"
    # the kit inverter turns the source over: INJEN is low where the source is high
    high = [k for k in range(24) if np.interp(t0 + k * T_REF + 50e-12, times, source) > 0.35]
    assert high == [3, 11, 19]
    # every edge lies in REF's low half (REF is high for the first half of each cycle)
    for t in times[1:]:
        assert T_REF / 2 < (t - t0) % T_REF < T_REF


def test_injen_refuses_what_it_cannot_drive():
    with pytest.raises(ValueError):
        loop.injen_lines(10e-9, loop.Skips(8, 3), 0, 0.7)
    with pytest.raises(ValueError):
        loop.injen_lines(0.0, loop.Skips(8, 0), 8, 0.7)  # a skip before the first reference edge


def test_skipped_windows_read_from_the_wave():
    t = np.linspace(0, 40e-9, 40001)
    ref = 1e-9 + np.arange(8) * T_REF
    injen = np.full_like(t, 0.7)
    for k in (2, 6):
        injen[(t > ref[k] - 1e-9) & (t < ref[k] + 3e-9)] = 0.0
    assert loop.skipped_windows(t, injen, ref, 0.7) == [2, 6]


# ---------------------------------------------------------------- the model with skips

def test_skip_trace_drifts_freely_over_a_skip():
    model = _model()
    fine = NULL + 3
    slip = model.tuning.slip_ui(fine)
    settled = model.prc.fixed_point(slip)
    phi = loop.skip_trace(model, settled, 0, 12, fine, loop.Skips(8, 3))
    steps = np.diff(phi)
    assert steps[3] == pytest.approx(slip, rel=1e-9)          # window 3 skipped: the whole slip
    assert np.allclose(steps[:3], 0.0, atol=1e-12)            # in lock before it
    assert steps[4] < 0 and abs(steps[4]) < slip              # the window after pulls it back
    # a slow ring (code above the null) drifts late
    assert slip > 0


def _phase_step_trace(model, fine, skips, cycles=loop.STEP_PHASE_CYCLES):
    return loop.skip_trace(model, 0.25, 0, cycles - 1, fine, skips)


def test_phase_step_matches_its_own_model_and_catches_beta_and_sign():
    model, skips, fine = _model(), loop.Skips(8, 3), NULL + 2
    own = _phase_step_trace(model, fine, skips)
    assert loop.phase_step_err_pct(model, fine, own, skips) == pytest.approx(0.0, abs=1e-9)
    half_beta = _phase_step_trace(_model(beta=0.475), fine, skips)
    assert loop.phase_step_err_pct(model, fine, half_beta, skips) > 20
    mirrored = 2 * own[0] - own                                # the response of the wrong sign
    assert loop.phase_step_err_pct(model, fine, mirrored, skips) > 20
    # the same trace read without its skips is off too
    assert loop.phase_step_err_pct(model, fine, _phase_step_trace(model, fine, loop.Skips(8, 5)), skips) > 1


def test_freq_step_matches_its_own_model_and_catches_the_lsb_and_sign():
    model, skips, fine = _model(), loop.Skips(8, 3), NULL + 1
    at, n = loop.STEP_PHASE_CYCLES, loop.STEP_FREQ_CYCLES
    own = 0.01 + loop.freq_step_model(model, fine, at, n, loop.STEP_LSB, skips)
    assert loop.freq_step_err_pct(model, fine, own, at, loop.STEP_LSB, skips) == pytest.approx(0.0, abs=1e-9)
    double_lsb = loop.freq_step_model(_model(lsb_ppm=206.0), fine, at, n, loop.STEP_LSB, skips)
    assert loop.freq_step_err_pct(model, fine, double_lsb, at, loop.STEP_LSB, skips) > 20
    assert loop.freq_step_err_pct(model, fine, -own, at, loop.STEP_LSB, skips) > 100
    # the settled shift with skips is near the no-skip figure 4 N lsb / beta
    assert own[-1] - own[0] == pytest.approx(freq_step_shift_ui(model, loop.STEP_LSB), rel=0.25)


@pytest.mark.parametrize("phis", [[0.1] * 3, [0.1] * 11 + [float("nan")] * 5, "0.1 0.2"])
def test_step_comparisons_refuse_garbled_phases(phis):
    model, skips = _model(), loop.Skips(8, 3)
    with pytest.raises((ValueError, ModelError)):
        loop.phase_step_err_pct(model, NULL, phis, skips)
    with pytest.raises((ValueError, ModelError)):
        loop.freq_step_err_pct(model, NULL, phis, 16, 4, skips)


# ---------------------------------------------------------------- spur at fref/K

def _pm_waves(amplitudes, fref=250e6, n=16, k=8, cycles=8):
    t = np.arange(0, cycles * T_REF + 1e-12, 0.25e-12)
    return t, [np.sin(2 * math.pi * n * fref * t + a * np.sin(2 * math.pi * fref / k * t)) for a in amplitudes]


def test_spur_fref_k_known_answer_and_worst_in_both_orders():
    want = 20 * math.log10(0.02 / 2)                           # J1(a)/J0(a) = a/2 for a small a
    t, waves = _pm_waves([0.02, 0.005])
    worst, index, each = loop.spur_fref_k_dbc(t, waves, 0.0, 8 * T_REF, 250e6, 16, 8)
    assert worst == pytest.approx(want, abs=0.2) and index == 0
    assert each[1] == pytest.approx(want - 12.04, abs=0.3)
    t, waves = _pm_waves([0.005, 0.02])
    worst, index, _ = loop.spur_fref_k_dbc(t, waves, 0.0, 8 * T_REF, 250e6, 16, 8)
    assert worst == pytest.approx(want, abs=0.2) and index == 1


def test_spur_fref_k_refuses_a_partial_period_or_no_phase():
    t, waves = _pm_waves([0.02])
    with pytest.raises(ValueError):
        loop.spur_fref_k_dbc(t, waves, 0.0, 6 * T_REF, 250e6, 16, 8)
    with pytest.raises(ValueError):
        loop.spur_fref_k_dbc(t, [], 0.0, 8 * T_REF, 250e6, 16, 8)


# ---------------------------------------------------------------- the check run's judgement

def _check_case(model, settled, start, windows=9, skips=loop.Skips(4, 2)):
    """What the check run sees when the transistors act as the model: the logic's first decision in
    window 0, codes from class S decisions at the windows after the skips, 1 LSB toward the settled
    code each."""
    fines, code = [], start
    for k in range(windows):
        if k >= 1 and k - 1 in skips:
            code += -1 if code > settled else 1
        fines.append(code)
    rows = [{"vote": int(fines[k] < (fines[k - 1] if k else start)), "fine": fines[k],
             "cls": "S" if k >= 1 and k - 1 in skips else "-" if k in skips else "I"} for k in range(windows)]
    phi, removed = [model.prc.fixed_point(model.tuning.slip_ui(start))], []
    for k in range(windows):
        before = fines[k - 1] if k else start
        slip = 0.5 * model.tuning.slip_ui(before) + 0.5 * model.tuning.slip_ui(fines[k])
        removed.append(0.0 if k in skips else model.prc(phi[-1]))
        phi.append(phi[-1] + slip - removed[-1])
    return np.array(phi[:-1]), np.array(removed), np.full(windows, 16), rows, skips.windows(windows)


def _judge(model, phis, removed, counts, rows, skipped, start=NULL + 4, settled=NULL):
    return loop.judge_check(phis, removed, counts, rows, skipped, loop.Skips(4, 2), start, settled, model, 16)


def test_check_run_passes_the_model_s_own_behaviour():
    model = _model()
    reasons, figures = _judge(model, *_check_case(model, NULL, NULL + 4))
    assert reasons == []
    assert figures["check_class_s_decisions"] == 2 and figures["check_fine_end"] == NULL + 2
    assert figures["check_skip0_jump_ps"] == pytest.approx(figures["check_skip0_jump_model_ps"])
    assert figures["check_skip0_jump_ps"] > 0 and figures["check_skip0_removed_ps"] > 0


def test_check_run_from_below_the_settled_code():
    model = _model()
    reasons, figures = _judge(model, *_check_case(model, NULL, NULL - 4), start=NULL - 4)
    assert reasons == [] and figures["check_skip0_jump_ps"] < 0 and figures["check_skip0_removed_ps"] < 0


@pytest.mark.parametrize("garble,words", [
    (lambda p, g, c, r, s: (2 * p[0] - p, g, c, r, s), "skip moved the phase"),          # swapped sign
    (lambda p, g, c, r, s: (p[0] + (p - p[0]) / 3, g, c, r, s), "skip moved the phase"),  # a third as far
    (lambda p, g, c, r, s: (p, -g, c, r, s), "next window removed"),                      # wrong correction
    (lambda p, g, c, r, s: (p, g / 3, c, r, s), "next window removed"),
    (lambda p, g, c, r, s: (p, g, np.where(np.arange(9) == 5, 15, c), r, s), "phase-0 periods"),
    (lambda p, g, c, r, s: (p, g, c, r, [2]), "were skipped"),
    (lambda p, g, c, r, s: (p, g, c, [dict(row, fine=row["fine"] + 2 * (row["cls"] == "S")) for row in r], s),
     "not toward"),
    (lambda p, g, c, r, s: (p, g, c, [dict(row, cls="I") for row in r], s), "class S decisions"),
])
def test_check_run_catches(garble, words):
    model = _model()
    reasons, _ = _judge(model, *garble(*_check_case(model, NULL, NULL + 4)))
    assert any(words in reason for reason in reasons), reasons


def test_skip_phase_of_the_bench_top():
    # decision edge e falls in window e + RESET_CYCLES - 1, and the window after it is skipped when
    # preset + e = k - 1 (mod k); the check run's skips at windows 2 and 6 need preset 2
    assert loop.skip_phase(loop.Skips(4, 2)) == 2
    for skips in (loop.Skips(4, 2), loop.Skips(8, 3), loop.Skips(8, 0)):
        preset = loop.skip_phase(skips)
        skipped = [e + loop.RESET_CYCLES for e in range(20) if (preset + e) % skips.k == skips.k - 1]
        assert skipped == [w for w in skips.windows(22) if w >= loop.RESET_CYCLES]


def test_check_run_refuses_garbled_input():
    model = _model()
    phis, removed, counts, rows, skipped = _check_case(model, NULL, NULL + 4)
    with pytest.raises(ValueError):
        _judge(model, phis, removed, counts, rows[:-1] + [None], skipped)
    with pytest.raises(ValueError):
        _judge(model, phis, removed, counts, [None] + rows[1:], skipped)
    with pytest.raises(ValueError):
        _judge(model, np.where(np.arange(9) == 3, np.nan, phis), removed, counts, rows, skipped)
    with pytest.raises(ValueError):
        _judge(model, phis, removed[:4], counts, rows, skipped)
    with pytest.raises(ValueError):
        _judge(model, phis, removed, counts[:4], rows, skipped)


def test_ring_code_changes_take_band_and_fine_but_not_trim_or_skips():
    trace = [{"t": 12.0, "band": 6, "fine": 953, "trim": 79, "inj": 1},
             {"t": 16.0, "band": 6, "fine": 953, "trim": 78, "inj": 0},
             {"t": 20.0, "band": 6, "fine": 952, "trim": 78, "inj": 1},
             {"t": 24.0, "band": 7, "fine": 952, "trim": 78, "inj": 1},
             {"t": 28.0, "band": 7, "fine": 952, "trim": 77, "inj": 1}]
    assert loop.ring_code_changes(trace, 6, 953) == pytest.approx([20e-9, 24e-9])
    # a preset that differs from the first line is a change at that line
    assert loop.ring_code_changes(trace, 6, 954) == pytest.approx([12e-9, 20e-9, 24e-9])
    assert loop.ring_code_changes([], 6, 953) == []
    with pytest.raises(KeyError):
        loop.ring_code_changes([{"t": 12.0, "fine": 953}], 6, 953)


def test_check_rows_one_line_a_cycle():
    ref = np.array([0, 4, 8, 12]) * 1e-9
    trace = [{"t": 2.0}, {"t": 6.0}]
    rows = loop.check_rows(trace, ref, 3)
    assert rows[0]["t"] == 2.0 and rows[1]["t"] == 6.0 and rows[2] is None
    with pytest.raises(ValueError):
        loop.check_rows(trace + [{"t": 6.5}], ref, 3)


# ---------------------------------------------------------------- the frozen run's cycles in lock

def _frozen(model, fine, scale=1.0, counts=16):
    skips = loop.Skips(loop.SKIP_K, loop.FROZEN_FIRST_SKIP)
    phis = list(_phase_step_trace(model, fine, skips))
    step = loop.freq_step_model(model, fine, loop.STEP_PHASE_CYCLES, loop.STEP_FREQ_CYCLES, loop.STEP_LSB, skips)
    phis += list(phis[-1] + scale * step)
    return {"phis": phis[:loop.STEP_PHASE_CYCLES] + phis[loop.STEP_PHASE_CYCLES:],
            "counts": [counts] * (loop.STEP_PHASE_CYCLES + loop.STEP_FREQ_CYCLES)}


def test_in_lock_checks_pass_the_model_s_own_step():
    model = _model()
    assert loop.in_lock_checks(_frozen(model, NULL), model, NULL, 16) == []


@pytest.mark.parametrize("scale,counts,words", [
    (-1.0, 16, "moved the phase"),      # correction of the wrong sign
    (1 / 3, 16, "moved the phase"),     # a third of the shift: a wrong slope
    (1.0, 15, "phase-0 periods"),
])
def test_in_lock_checks_catch(scale, counts, words):
    model = _model()
    reasons = loop.in_lock_checks(_frozen(model, NULL, scale, counts), model, NULL, 16)
    assert any(words in reason for reason in reasons)


# ---------------------------------------------------------------- cost

def test_core_minutes_by_group():
    cpu = {"band5_fine1024": 60, "band6_fine1024": 120, "prc": 300, "trim_c3": 30, "aim_check": 6,
           "check": 114, "aim_frozen": 12, "frozen": 228}
    got = loop.core_minutes(cpu)
    assert got == {"null": 3.0, "check": 2.0, "frozen": 4.0, "blocks": 5.5, "total": 14.5}


# ---------------------------------------------------------------- the settling run's figures

def _skip_model(residual_ps=0.0, offset_ui=0.0):
    given = params(offset=offset_ui) | {"trim_step_ps": 0.1, "trim_ref_code": 128, "residual_ps": residual_ps}
    return Model.fit(given)


def test_settling_run_prints_its_codes_and_counts():
    from benches.measure import figure_line
    settled, figures = loop.settling_run(_skip_model())
    assert figures["settled_fine"] == settled.fine and figures["settled_trim"] == settled.trim
    assert figures["model_lock_s_decisions"] == 16 and figures["settling_cycles"] > 16 * 8
    assert abs(settled.fine - NULL) <= 2
    for name, value in figures.items():
        figure_line(name, value)                 # every figure prints


def test_settling_run_with_a_residual_parks_off_the_null_and_still_prints():
    from benches.measure import figure_line
    # a residual of many LSB leaves the code off the null: unlocked, with every figure finite
    settled, figures = loop.settling_run(_skip_model(residual_ps=-10.0))
    assert settled.locked == 0 and figures["model_locked"] == 0
    for name, value in figures.items():
        figure_line(name, value)


# ---------------------------------------------------------------- the bench's flow, runs stubbed

def test_loop_mode_runs_frozen_beside_the_settling_and_check_runs(monkeypatch, capsys):
    given = params() | {"trim_step_ps": 0.1, "trim_ref_code": 128, "residual_ps": 0.0}
    model = Model.fit(given)
    calls = []

    class FakeLoop:
        n_div, t_out, cpu_seconds = 16, UI, {"frozen": 60.0, "check": 60.0}
        c = None

        def __init__(self, corner):
            pass

        def run_frozen(self, band, fine, trim, vddr, vddp, lag):
            calls.append(("frozen", fine, trim))
            frozen = _frozen(model, fine)
            frozen.update(locked_figures={"spe_ps": 0.5}, figures={"power_mw": 0.8})
            return frozen

        def run_check(self, band, fine, trim, vddr, vddp, lag, start):
            calls.append(("check", fine, trim))
            phis, removed, counts, rows, skipped = _check_case(model, fine - loop.CHECK_OFFSET_LSB, fine)
            return {"phis": phis, "removed": removed, "counts": counts, "rows": rows, "skipped": skipped,
                    "d1_shift": 0.0}

    null = {"band": 16, "null": NULL, "vddr": 0.68, "vddp": 0.676, "lag": 0.1e-9, "slope_hz_per_code": -400e3,
            "f_null_hz": 4e9, "drift_ppm": 0.0}
    monkeypatch.setattr(loop, "Loop", FakeLoop)
    monkeypatch.setattr(loop.Corner, "from_env", classmethod(lambda cls: None))
    monkeypatch.setattr(loop, "find_null", lambda bench, n: null)
    monkeypatch.setattr(loop.blocks, "block_runs", lambda *args: (given, {"beta": model.beta}))
    loop.loop_mode()
    out = capsys.readouterr().out
    assert ("frozen", NULL, loop.TRIM_MID) in calls
    assert [call[0] for call in calls].count("check") == 1
    for name in ("settled_fine", "check_locked", "phase_step_err_pct", "power_mw", "core_minutes_total"):
        assert re.search(rf"^{name} = ", out, re.M), name


@pytest.mark.parametrize("cycles", ["", "8", "5000", "forty", "-48", "48.0"])
def test_closed_mode_refuses_a_bad_length(monkeypatch, cycles):
    from benches.deck import BenchError

    monkeypatch.setenv("JEWIL_CLOSED_CYCLES", cycles)
    monkeypatch.setattr(loop, "Loop", lambda corner: pytest.fail("the bench started"))
    with pytest.raises(BenchError, match="JEWIL_CLOSED_CYCLES"):
        loop.closed_mode()


def test_closed_run_refuses_a_short_trace(monkeypatch, tmp_path):
    from benches.deck import BenchError

    bench = loop.Loop.__new__(loop.Loop)
    bench.c = type("C", (), {"folder": tmp_path})()
    bench.tstep = 3e-12
    monkeypatch.setattr(bench, "aim", lambda *args: 1e-9, raising=False)
    monkeypatch.setattr(bench, "closed_deck", lambda *args: [], raising=False)
    monkeypatch.setattr(bench, "run", lambda *args: None, raising=False)
    (tmp_path / "closed").mkdir()
    row = "JWTRACE t=4.000 vote=1 cls=I band=6 fine=1106 trim=128 inj=1 gear=0"
    (tmp_path / "closed" / "run.log").write_text("\n".join([row] * 10))
    with pytest.raises(BenchError, match="10 decision edges in 48"):
        bench.run_closed(6, 1106, 128, 0.6, 0.6, 1e-10, 48)
    (tmp_path / "closed" / "run.log").write_text(row.replace("vote=1", "vote=x"))
    with pytest.raises(BenchError, match="garbled"):
        bench.run_closed(6, 1106, 128, 0.6, 0.6, 1e-10, 48)
