"""Tests of the loop bench's measurements: skips, the model at the logic's codes, the tracking run's judgement, the spur at fref/K."""

import math
import re

import numpy as np
import pytest

from benches import loop
from benches.deck import T_REF
from model.common import ModelError
from model.fit import Model
from model import settle
from model.step import freq_step_shift_ui
from model.track import Track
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


def test_skipped_windows_read_from_the_wave():
    t = np.linspace(0, 40e-9, 40001)
    ref = 1e-9 + np.arange(8) * T_REF
    injen = np.full_like(t, 0.7)
    for k in (2, 6):
        injen[(t > ref[k] - 1e-9) & (t < ref[k] + 3e-9)] = 0.0
    assert loop.skipped_windows(t, injen, ref, 0.7) == [2, 6]


# ---------------------------------------------------------------- the model at the logic's codes

def _skip_model(residual_ps=0.0, offset_ui=0.0, lsb_ppm=103.0, beta=0.95):
    given = params(beta=beta, lsb_ppm=lsb_ppm, offset=offset_ui) | {"trim_step_ps": 0.1, "trim_ref_code": 128,
                                                                     "residual_ps": residual_ps}
    return Model.fit(given)


def _working(phi, threshold):
    return int(phi > threshold)


def _run_case(model, fine=NULL, sampler=_working, start_deg=None, step=False):
    """What a tracking run sees when the transistors act as the model and the logic as its twin:
    (phis, removed, counts, rows, skipped), the trim and the aimed start. The lock run by default,
    the step run with step."""
    settled = model.prc.fixed_point(model.tuning.slip_ui(fine))
    trim = int(round(model.detector.trim_for(settled)))
    if start_deg is None:
        start_deg = settled * 360 + (0.0 if step else loop.PHASE_ERROR_DEG)
    skips = loop.STEP_SKIPS if step else loop.RUN_SKIPS
    windows = loop.STEP_WINDOWS if step else loop.RUN_WINDOWS
    track = Track(k=skips.k, reset_band=model.band, reset_fine=fine, reset_trim=trim,
                  reset_skip=loop.skip_phase(skips), reset_ofs_acq=0, reset_inj=1)
    edge = loop.STEP_LEAD - (loop.RESET_CYCLES - 1) if step else -1
    phi, code, inj, last_inj = start_deg / 360, fine, 1, 1
    phis, removed, rows, skipped = [], [], [], []
    for k in range(windows):
        class_s = bool(inj and not last_inj)
        late = sampler(phi, model.detector.threshold(track.trim, class_s))
        track.negedge(late, gear=1, load=int(k == edge), preset_band=model.band, preset_fine=fine + loop.STEP_LSB,
                      preset_trim=track.trim, preset_skip=loop.load_skip(skips, edge),
                      cfg_shift_trk=settle.SHIFT_TRK, cfg_dec=settle.DEC_TRK - 1, cfg_ofs_acq=0)
        rows.append({"t": 4.0 * k + 2, "vote": late, "cls": track.cls or "-", "band": track.band,
                     "fine": track.fine, "trim": track.trim})
        pull = model.prc(phi) if inj else 0.0
        if not inj:
            skipped.append(k)
        phis.append(phi)
        removed.append(pull)
        phi = phi + 0.5 * model.tuning.slip_ui(code) + 0.5 * model.tuning.slip_ui(track.fine) - pull
        code, last_inj, inj = track.fine, inj, track.inj_en
    return (np.array(phis), np.array(removed), np.full(windows, model.n), rows, skipped), trim, start_deg


def _judge(model, lock, step, trim, lock_deg, step_deg, fine=NULL):
    return loop.judge_runs(lock, step, model, model.n, fine, trim, lock_deg, step_deg)


def _both(model, sampler=_working):
    """The lock run and the step run of the model's own behaviour: (lock, step, trim, lock_deg, step_deg)."""
    lock, trim, lock_deg = _run_case(model, sampler=sampler)
    step, _, step_deg = _run_case(model, sampler=sampler, step=True)
    return lock, step, trim, lock_deg, step_deg


def _codes(case, fine=NULL, trim=128, skips=loop.RUN_SKIPS):
    fines_in, fines_out, _ = loop.window_codes(case[3], fine, trim)
    return fines_in, fines_out, [w not in skips for w in range(len(fines_in))]


def test_code_trace_drifts_freely_over_a_skip():
    model = _model()
    fine = NULL + 3
    slip = model.tuning.slip_ui(fine)
    settled = model.prc.fixed_point(slip)
    injected = [k != 3 for k in range(12)]
    phi = loop.code_trace(model, settled, [fine] * 12, [fine] * 12, injected)
    steps = np.diff(phi)
    assert steps[3] == pytest.approx(slip, rel=1e-9)          # window 3 skipped: the whole slip
    assert np.allclose(steps[:3], 0.0, atol=1e-12)            # in lock before it
    assert steps[4] < 0 and abs(steps[4]) < slip              # the window after pulls it back
    assert slip > 0                                           # a slow ring (code above the null) drifts late
    # half of a code change's interval runs on the new code
    phi = loop.code_trace(model, 0.0, [NULL], [NULL + 2], [False])
    want = 0.5 * (model.tuning.slip_ui(NULL) + model.tuning.slip_ui(NULL + 2))
    assert phi[1] == pytest.approx(want, rel=1e-9) and want > 0
    with pytest.raises(ValueError):
        loop.code_trace(model, 0.0, [NULL] * 3, [NULL] * 2, [True] * 3)


def test_phase_step_matches_its_own_model_and_catches_beta_and_sign():
    model = _skip_model()
    case, _, _ = _run_case(model)
    codes = _codes(case)
    own = case[0][:loop.STEP_PHASE_CYCLES]
    assert loop.phase_step_err_pct(model, own, *codes) == pytest.approx(0.0, abs=1e-9)
    half_beta = _run_case(_skip_model(beta=0.475))[0][0][:loop.STEP_PHASE_CYCLES]
    assert loop.phase_step_err_pct(model, half_beta, *codes) > 20
    mirrored = 2 * own[0] - own                                # the response of the wrong sign
    assert loop.phase_step_err_pct(model, mirrored, *codes) > 20
    # off the null the same phases read with no skips are off too
    case, _, _ = _run_case(model, NULL + 3)
    codes = _codes(case, NULL + 3)
    own = case[0][:loop.STEP_PHASE_CYCLES]
    assert loop.phase_step_err_pct(model, own, *codes) == pytest.approx(0.0, abs=1e-9)
    assert loop.phase_step_err_pct(model, own, codes[0], codes[1], [True] * len(codes[2])) > 1


def test_freq_step_matches_its_own_model_and_catches_the_lsb_and_sign():
    model, at = _skip_model(), loop.STEP_LEAD
    case, _, _ = _run_case(model, step=True)
    fines_in, fines_out, injected = _codes(case, skips=loop.STEP_SKIPS)
    args = (fines_in[at:], fines_out[at:], injected[at:], loop.STEP_SKIPS, at)
    own = 0.01 + loop.freq_step_model(model, *args)
    assert loop.freq_step_err_pct(model, own, *args, loop.STEP_LSB) == pytest.approx(0.0, abs=1e-9)
    double_lsb = loop.freq_step_model(_skip_model(lsb_ppm=206.0), *args)
    assert loop.freq_step_err_pct(model, double_lsb, *args, loop.STEP_LSB) > 20
    assert loop.freq_step_err_pct(model, -own, *args, loop.STEP_LSB) > 100
    # the write is below the settled code: the ring runs fast and the phase moves early, about
    # 4 N lsb / beta with the tracking loop's first steps back
    assert own[-1] - own[0] < 0
    assert own[-1] - own[0] == pytest.approx(freq_step_shift_ui(model, loop.STEP_LSB), rel=0.35)
    # the model runs on the logic's codes: the run's own phases match it
    measured = case[0][at:]
    assert loop.freq_step_err_pct(model, measured, *args, loop.STEP_LSB) < 1


@pytest.mark.parametrize("phis", [[0.1] * 3, [0.1] * 11 + [float("nan")] * 5, "0.1 0.2"])
def test_step_comparisons_refuse_garbled_phases(phis):
    model = _skip_model()
    codes = [NULL] * 16, [NULL] * 16, [True] * 16
    with pytest.raises((ValueError, ModelError)):
        loop.phase_step_err_pct(model, phis, *codes)
    with pytest.raises((ValueError, ModelError)):
        loop.freq_step_err_pct(model, phis, *codes, loop.RUN_SKIPS, 16, loop.STEP_LSB)
    with pytest.raises(ValueError):
        loop.freq_step_err_pct(model, [0.1] * 8, *codes, loop.RUN_SKIPS, 16, 0)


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


# ---------------------------------------------------------------- the tracking run's judgement

def test_tracking_run_passes_the_model_s_own_behaviour():
    model = _skip_model()
    both = _both(model)
    assert both[0][4] == [5, 13, 21] and both[1][4] == [7]
    reasons, figures = _judge(model, *both)
    assert reasons == []
    assert figures["run_class_s_decisions"] == 3 and figures["step_run_class_s_decisions"] == 1
    assert figures["votes_wrong"] == 0
    assert figures["votes_late_clear"] >= 1 and figures["votes_early_clear"] >= 1
    assert figures["step_run_skip0_jump_ps"] == pytest.approx(figures["step_run_skip0_jump_model_ps"])
    assert figures["step_run_skip0_jump_ps"] < -1 and figures["step_run_skip0_removed_ps"] < -1   # fast after the write
    assert figures["freq_step_shift_ps"] == pytest.approx(figures["freq_step_shift_model_ps"])
    assert abs(figures["step_run_start_error_deg"]) < 1e-6 and abs(figures["run_start_error_deg"]) < 1e-6


def test_each_run_alone_holds_decisions_on_one_side_only():
    """The lock run's start gives the clear late decisions, the step run's write the clear early ones,
    so the votes are judged over the two together."""
    model = _skip_model()
    lock, step, trim, lock_deg, step_deg = _both(model)
    ui_ps = model.ui_s * 1e12
    for case, deg, skips, at, missing in ((lock, lock_deg, loop.RUN_SKIPS, None, "early"),
                                          (step, step_deg, loop.STEP_SKIPS, loop.STEP_LEAD, "late")):
        _, _, decisions, _ = loop.judge_run(*case, skips, model, model.n, NULL, trim, deg, at, loop.STEP_LSB)
        reasons, _ = loop.judge_votes(*zip(*decisions), loop.DECISION_MARGIN_PS / ui_ps)
        assert reasons == [f"no decision clearly {missing}: a sampler stuck at {missing} would pass"]


@pytest.mark.parametrize("sampler,words", [
    (lambda phi, threshold: 1, "voted late with the phase -"),                # stuck at late
    (lambda phi, threshold: 0, "voted early with the phase +"),               # stuck at early
    (lambda phi, threshold: int(phi <= threshold), "voted"),                  # inverted
])
def test_tracking_run_fails_a_dead_detector(sampler, words):
    model = _skip_model()
    reasons, figures = _judge(model, *_both(model, sampler))
    assert any(words in reason for reason in reasons), reasons
    assert figures["votes_wrong"] >= 1


def test_inverted_detector_fails_on_both_sides():
    model = _skip_model()
    reasons, _ = _judge(model, *_both(model, lambda phi, threshold: int(phi <= threshold)))
    assert any("voted early with the phase +" in reason for reason in reasons)
    assert any("voted late with the phase -" in reason for reason in reasons)


def test_judge_votes_known_answers_and_margin():
    rows = [{"cls": c, "vote": v} for c, v in (("I", 1), ("S", 0), ("-", 1), ("I", 1), ("I", 0))]
    phis = [0.03, -0.02, -0.05, 0.001, -0.001]
    reasons, figures = loop.judge_votes(phis, [0.0] * 5, rows, 0.01)
    assert reasons == [] and figures == {"votes_late_clear": 1, "votes_early_clear": 1, "votes_wrong": 0}
    # within the margin a vote is not judged, either way
    flipped = [dict(row, vote=1 - row["vote"]) if k >= 3 else row for k, row in enumerate(rows)]
    assert loop.judge_votes(phis, [0.0] * 5, flipped, 0.01)[0] == []
    # the threshold is the reference, not zero
    reasons, figures = loop.judge_votes(phis, [0.05] * 5, rows, 0.01)
    assert figures["votes_late_clear"] == 0 and any("stuck at late" in r for r in reasons)
    reasons, _ = loop.judge_votes(phis[:1], [0.0], rows[:1], 0.01)
    assert reasons == ["no decision clearly early: a sampler stuck at early would pass"]
    reasons, _ = loop.judge_votes(phis[1:2], [0.0], rows[1:2], 0.01)
    assert reasons == ["no decision clearly late: a sampler stuck at late would pass"]


def test_judge_votes_refuses_garbled_input():
    rows = [{"cls": "I", "vote": 1}, {"cls": "I", "vote": 0}]
    with pytest.raises(ValueError):
        loop.judge_votes([0.1, -0.1], [0.0], rows, 0.01)
    with pytest.raises(ValueError):
        loop.judge_votes([0.1, -0.1], [0.0, 0.0], rows[:1], 0.01)
    with pytest.raises(ValueError):
        loop.judge_votes([0.1, -0.1], [0.0, 0.0], [rows[0], None], 0.01)
    with pytest.raises(ValueError):
        loop.judge_votes([0.1, float("nan")], [0.0, 0.0], rows, 0.01)


def _garble_rows(case, change):
    phis, removed, counts, rows, skipped = case
    return phis, removed, counts, [change(k, row) for k, row in enumerate(rows)], skipped


@pytest.mark.parametrize("run,garble,words", [
    ("lock", lambda c: (2 * c[0][0] - c[0], *c[1:]), "voted"),                             # swapped sign
    ("step", lambda c: (c[0], -c[1], *c[2:]), "step run: window 7's next window removed"),  # wrong correction
    ("step", lambda c: (c[0], c[1] / 3, *c[2:]), "step run: window 7's next window removed"),
    ("lock", lambda c: (c[0], c[1], np.where(np.arange(26) == 20, 15, c[2]), *c[3:]), "lock run: the cycles hold"),
    ("step", lambda c: (c[0], c[1], np.where(np.arange(12) == 10, 17, c[2]), *c[3:]), "step run: the cycles hold"),
    ("lock", lambda c: (*c[:4], [5, 13]), "lock run: windows [5, 13] were skipped"),
    ("step", lambda c: (*c[:4], []), "step run: windows [] were skipped"),
    ("lock", lambda c: _garble_rows(c, lambda k, row: dict(row, cls="I") if row["cls"] == "S" else row),
     "lock run: class S decisions"),
    ("step", lambda c: _garble_rows(c, lambda k, row: dict(row, fine=NULL) if k == loop.STEP_LEAD else row),
     "step run: the write at window 4"),
    ("lock", lambda c: (c[0] + 15 / 360, *c[1:]), "lock run: the first window found stage 0 +15.0 degrees"),
    ("step", lambda c: (c[0] - 15 / 360, *c[1:]), "step run: the first window found stage 0 -15.0 degrees"),
])
def test_tracking_runs_catch(run, garble, words):
    model = _skip_model()
    lock, step, trim, lock_deg, step_deg = _both(model)
    if run == "lock":
        lock = garble(lock)
    else:
        step = garble(step)
    reasons, _ = _judge(model, lock, step, trim, lock_deg, step_deg)
    assert any(words in reason for reason in reasons), reasons


def test_tracking_runs_catch_a_write_that_moves_nothing():
    model = _skip_model()
    lock, step, *rest = _both(model)
    phis = step[0].copy()
    phis[loop.STEP_LEAD:] = phis[loop.STEP_LEAD]
    reasons, _ = _judge(model, lock, (phis, *step[1:]), *rest)
    assert any("step run: the fine write moved the phase" in reason for reason in reasons), reasons


def test_tracking_runs_refuse_garbled_input():
    model = _skip_model()
    lock, step, trim, lock_deg, step_deg = _both(model)
    for case in (lock, step):
        phis, removed, counts, rows, skipped = case
        n = len(phis)
        for bad in ((phis, removed, counts, rows[:-1] + [None], skipped),
                    (phis, removed, counts, [None] + rows[1:], skipped),
                    (np.where(np.arange(n) == 3, np.nan, phis), removed, counts, rows, skipped),
                    (phis, removed[:4], counts, rows, skipped),
                    (phis, removed, counts[:4], rows, skipped),
                    (phis, removed, counts, rows[:n - 1], skipped)):
            with pytest.raises(ValueError):
                if case is lock:
                    _judge(model, bad, step, trim, lock_deg, step_deg)
                else:
                    _judge(model, lock, bad, trim, lock_deg, step_deg)
    # a step run too short to hold its write and two windows after it
    with pytest.raises(ValueError):
        _judge(model, lock, tuple(part[:loop.STEP_LEAD + 2] for part in step[:4]) + (step[4],), trim, lock_deg,
               step_deg)


def test_skip_phase_of_the_bench_top():
    # decision edge e falls in window e + RESET_CYCLES - 1, and the window after it is skipped when
    # preset + e = k - 1 (mod k); skips at windows 2 and 6 need preset 2
    assert loop.skip_phase(loop.Skips(4, 2)) == 2
    for skips in (loop.Skips(4, 2), loop.Skips(8, 3), loop.Skips(8, 0), loop.RUN_SKIPS):
        preset = loop.skip_phase(skips)
        skipped = [e + loop.RESET_CYCLES for e in range(30) if (preset + e) % skips.k == skips.k - 1]
        assert skipped == [w for w in skips.windows(31) if w >= loop.RESET_CYCLES]


def test_load_skip_runs_the_pattern_on():
    # the count a write loads is the one the edge after it would have held
    for skips in (loop.Skips(4, 2), loop.RUN_SKIPS):
        for edge in range(2, 12):
            assert loop.load_skip(skips, edge) == (loop.skip_phase(skips) + edge + 1) % skips.k
    assert loop.load_skip(loop.RUN_SKIPS, 26) == 6


def test_window_codes_in_out_and_trim():
    rows = [{"fine": 10, "trim": 3}, {"fine": 11, "trim": 3}, {"fine": 11, "trim": 4}]
    fines_in, fines_out, trims = loop.window_codes(rows, 10, 2)
    assert list(fines_in) == [10, 10, 11] and list(fines_out) == [10, 11, 11] and list(trims) == [2, 3, 3]
    with pytest.raises(ValueError):
        loop.window_codes(rows[:1] + [None], 10, 2)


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


# ---------------------------------------------------------------- cost

def test_core_minutes_by_group():
    cpu = {"band5_fine1024": 60, "band6_fine1024": 120, "neighbour_band7_fine948": 42, "prc_3": 300,
           "trim_c3": 30, "aim_track": 12, "track": 228, "sampler_p": 6, "residual_a": 54, "free": 18}
    got = loop.core_minutes(cpu)
    assert got == pytest.approx({"null": 3.0, "band_step": 0.7, "residual": 0.9, "prc": 5.0, "sampler": 0.1,
                                 "trim": 0.5, "wake": 0.0, "edges_divider": 0.0, "other": 0.3, "track": 4.0,
                                 "total": 14.5})


# ---------------------------------------------------------------- the settling run's figures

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

def test_loop_mode_runs_the_tracking_run_at_the_settled_codes(monkeypatch, capsys):
    given = params() | {"trim_step_ps": 0.1, "trim_ref_code": 128, "residual_ps": 0.0}
    model = Model.fit(given)
    calls = []

    class FakeLoop:
        n_div, t_out, cpu_seconds = 16, UI, {"track": 60.0, "aim_track": 6.0}
        c = None

        def __init__(self, corner):
            pass

        def run_track(self, band, fine, trim, vddr, vddp, lag, lock_deg, step_deg):
            calls.append(("track", fine, trim, lock_deg, step_deg))
            runs = {}
            for name, start, step in (("lock", lock_deg, False), ("step", step_deg, True)):
                case, _, _ = _run_case(model, fine, start_deg=start, step=step)
                phis, removed, counts, rows, skipped = case
                runs[name] = {"phis": phis, "removed": removed, "counts": counts, "rows": rows,
                              "skipped": skipped, "figures": {}}
            runs["lock"].update({"locked_figures": {"spe_ps": 0.5, "spur_dbc": -50.0}, "figures": {"power_mw": 0.8}})
            return runs

    null = {"band": 16, "null": NULL, "vddr": 0.68, "vddp": 0.676, "lag": 0.1e-9, "slope_hz_per_code": -400e3,
            "f_null_hz": 4e9, "drift_ppm": 0.0}
    monkeypatch.setattr(loop, "Loop", FakeLoop)
    monkeypatch.setattr(loop.Corner, "from_env", classmethod(lambda cls: None))
    monkeypatch.setattr(loop.blocks, "null_and_block_runs", lambda bench, n, workers: (null, given, {"beta": model.beta}, True))
    loop.loop_mode()
    out = capsys.readouterr().out
    settled, _ = loop.settling_run(model)
    assert [call[:3] for call in calls] == [("track", settled.fine, settled.trim)]
    assert calls[0][3] - calls[0][4] == pytest.approx(loop.PHASE_ERROR_DEG)
    for name in ("settled_fine", "run_locked", "votes_early_clear", "phase_step_err_pct", "freq_step_err_pct",
                 "power_mw", "core_minutes_track", "core_minutes_total"):
        assert re.search(rf"^{name} = ", out, re.M), name
    locked = re.search(r"^locked = (\d)", out, re.M).group(1)
    assert re.search(r"^spe_ps = " if locked == "1" else r"^spe_ps_unlocked = ", out, re.M)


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
