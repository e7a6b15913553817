"""The loop with the skip-referenced detector: skips, the two classes, the residual and the trim."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

from model import settle
from model.common import ModelError
from model.detector import Detector
from model.fit import Model
from model.relock import relock_cycles, wake_injections
from model.window import CLASS_I, CLASS_S, SKIPPED, Stage, class_lock, skip_run

NULL = 1024
UI_PS = 250.0
TRACK_SOURCE = pathlib.Path(__file__).resolve().parents[2] / "model" / "track.py"


def sine(beta):
    return [beta / (2 * math.pi) * math.sin(2 * math.pi * j / 24) for j in range(24)]


def params(beta=0.95, offset_ps=-6.0, step_ps=0.1, ref=128, residual_ps=0.0, course=((0.0, 0.0),)):
    return {
        "n_div": 16, "fref_hz": 250e6, "band": 5, "null_fine": NULL, "f_null_hz": 4e9,
        "prc_ui": sine(beta), "beta": beta, "lsb_ppm": 103.0, "band_step_lsb": 180.0,
        "sampler_offset_ui": offset_ps / UI_PS, "divider": {}, "edges": {},
        "wake": {"first_edge_error_ui": 0.08, "freq_error_ppm": list(course),
                 "vddr_after_release_v": 0.63, "standby_power_mw": 0.1},
        "trim_step_ps": step_ps, "trim_ref_code": ref, "residual_ps": residual_ps}


def patched_track(old, new):
    """A copy of the filter's twin with one line changed (a planted fault)."""
    text = TRACK_SOURCE.read_text()
    assert text.count(old) == 1, f"the fault's line is not in the twin: {old!r}"
    text = f"# A deliberate test bug: {old!r} is replaced by {new!r}.\n" + text.replace(old, new)
    spec = importlib.util.spec_from_loader("model.planted_track", loader=None)
    module = importlib.util.module_from_spec(spec)
    module.__package__ = "model"
    exec(compile(text, "planted_track", "exec"), module.__dict__)
    return module.Track


# ---------------------------------------------------------------- fit and decision

def test_fit_reads_the_detector():
    model = Model.fit(params(offset_ps=-6.0, step_ps=0.2, ref=100, residual_ps=0.5))
    sampler = model.detector
    assert sampler.trim_ref_code == 100
    assert sampler.trim_step_ui == pytest.approx(0.2 / UI_PS)
    assert sampler.residual_ui == pytest.approx(0.5 / UI_PS)
    assert sampler.balance(100) == pytest.approx(-6.0 / UI_PS)
    assert sampler.balance(130) == pytest.approx(0.0, abs=1e-12)   # trim up, balance later
    assert sampler.trim_for(0.0) == pytest.approx(130.0)


def test_fit_refuses_part_of_the_detector():
    for key in ("trim_step_ps", "trim_ref_code", "residual_ps"):
        bad = params()
        del bad[key]
        with pytest.raises(ModelError, match=key):
            Model.fit(bad)
    for key, value in (("trim_step_ps", 0.0), ("trim_step_ps", "0.1x"), ("trim_ref_code", 1.5),
                       ("trim_ref_code", 256), ("residual_ps", float("nan"))):
        with pytest.raises(ModelError, match=key):
            Model.fit({**params(), key: value})


def test_model_without_the_detector_refuses_the_skip_map():
    bare = params()
    for key in ("trim_step_ps", "trim_ref_code", "residual_ps"):
        del bare[key]
    model = Model.fit(bare)
    with pytest.raises(ModelError, match="residual_ps"):
        settle.settle(model)


def test_decision_known_answer():
    sampler = Detector(balance_ui=0.01, trim_ref_code=128, trim_step_ui=0.001, residual_ui=0.004)
    assert sampler.threshold(130, False) == pytest.approx(0.012)
    assert sampler.threshold(130, True) == pytest.approx(0.016)
    assert sampler.late(0.013, 130, False) == 1 and sampler.late(0.013, 130, True) == 0
    assert sampler.late(0.011, 130, False) == 0 and sampler.late(0.017, 130, True) == 1
    assert sampler.late(0.011, 130, False, noise=0.002) == 1


# ---------------------------------------------------------------- the map with skips

def test_skipped_window_has_no_response_and_classes_follow_skips():
    model = Model.fit(params(offset_ps=0.0))
    stage = Stage("tracking", True, True, gear=1, shift_trk=6, dec_m=4, skips=4)
    r = skip_run(model, 0.05, NULL, 128, [stage])
    skipped = np.flatnonzero(~r.injected)
    assert skipped.size == 4 and np.all(np.diff(skipped) == 8)
    assert np.all(r.pull[skipped] == 0.0) and np.all(r.kind[skipped] == SKIPPED)
    assert np.all(r.kind[skipped[:-1] + 1] == CLASS_S)
    assert np.sum(r.kind == CLASS_S) == 3          # the run ends on its fourth skip
    injected = np.flatnonzero(r.injected)
    assert np.all(r.pull[injected] != 0.0)
    # at the null's code and no residual the phase only moves where a window injects
    moved = np.flatnonzero(np.abs(np.diff(r.phi)) > 1e-15)
    assert set(moved) <= set(injected)


def test_residual_moves_the_class_s_threshold_only():
    model = Model.fit(params(offset_ps=0.0, residual_ps=1.0))
    stage = Stage("tracking", False, True, gear=1, shift_trk=6, dec_m=4, skips=3)
    r = skip_run(model, 0.0, NULL, 128, [stage])
    b = r.threshold
    assert np.allclose(b[r.kind == CLASS_S], 1.0 / UI_PS)
    assert np.allclose(b[r.kind != CLASS_S], 0.0)


# ---------------------------------------------------------------- the settling run

def test_sampler_six_ps_early_settles_at_the_null():
    model = Model.fit(params(offset_ps=-6.0))
    result = settle.settle(model)
    assert result.locked == 1, result.reasons
    tail = result.run.fine[-16:]
    assert np.all(np.abs(tail - NULL) <= 1)
    counts = result.counts
    assert counts["s_decisions"] == 16 and counts["i_decisions"] >= 80
    for name in ("s", "i"):
        assert counts[f"{name}_decisions"] / 4 <= counts[f"{name}_late"] <= 3 * counts[f"{name}_decisions"] / 4
    assert abs(result.trim - 188) <= 3                     # 6 ps at 0.1 ps a step
    assert result.spe_ps < 0.5


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_long_trim_walk_still_locks(seed):
    """A sampler 3.65 ps late with a 0.07 ps trim step: the search at the preset's drift leaves the
    trim some 50 codes from the null's balance, which the tracking gear must follow back."""
    model = Model.fit(params(beta=0.90, offset_ps=3.65, step_ps=0.07, residual_ps=0.23))
    result = settle.settle(model, seed=seed)
    assert result.locked == 1, result.reasons
    walk = result.run.trim_win[np.flatnonzero(result.run.stage == 1)[0]] - result.trim
    assert walk >= 30
    assert abs(result.fine - NULL) <= 1


@pytest.mark.parametrize("offset_ps,residual_ps", [(-6.0, 0.4), (4.0, -0.4)])
def test_residual_settles_the_drift_at_r(offset_ps, residual_ps):
    """At equilibrium class S balances r above class I, so the drift d settles at r. The trim
    wanders a step or two with the sampler's noise, so the mean is taken over 192 class S
    decisions of a long acquisition gear (over 32 it scattered by 0.1 ps)."""
    model = Model.fit(params(offset_ps=offset_ps, residual_ps=residual_ps))
    result = settle.settle(model, logic=dict(settle.GEARS, acq_s=256))
    r = result.run
    # the acquisition gear's last 1536 cycles: its code dithers about the fractional code of d = r
    acquisition = np.flatnonzero(r.stage == 1)[-1536:]
    slip_ps = np.mean([model.tuning.slip_ui(code) for code in r.fine_win[acquisition]]) * UI_PS
    assert slip_ps == pytest.approx(residual_ps, abs=0.1)


def test_saturated_trim_leaves_the_gap_and_never_locks():
    beta, gap_ps = 0.95, -10.0
    # the needed code lies 10 ps beyond code 255
    model = Model.fit(params(beta=beta, offset_ps=-(12.7 + 10.0)))
    want_ps = gap_ps * beta / (1 + beta)
    for seed in (1, 2, 3):
        result = settle.settle(model, logic=dict(settle.GEARS, acq_s=96), seed=seed)
        r = result.run
        assert result.trim == 255 and result.locked == 0
        slip_ps = np.mean([model.tuning.slip_ui(code) for code in r.fine_win[-256:]]) * UI_PS
        assert slip_ps == pytest.approx(want_ps, rel=0.10)


@pytest.mark.parametrize("old,new", [
    ("vote = -1 if bb_late else 1", "vote = 1 if bb_late else -1"),
    ("ofs_vote = (1 if bb_late else -1) if is_i else 0", "ofs_vote = (-1 if bb_late else 1) if is_i else 0")])
def test_either_loop_reversed_never_locks(old, new):
    planted = patched_track(old, new)
    model = Model.fit(params(offset_ps=-6.0))
    for seed in (1, 2, 3, 4):
        for noise_ps in (0.0, settle.NOISE_PS):
            result = settle.settle(model, noise_ps=noise_ps, seed=seed, track_class=planted)
            assert result.locked == 0 and result.reasons


def test_class_s_threshold_has_no_bias_over_many_periods():
    model = Model.fit(params(offset_ps=-6.0))
    sampler = model.detector
    stage = Stage("tracking", True, True, gear=1, shift_trk=6, dec_m=4, skips=1200)
    r = skip_run(model, 0.0, NULL, 188, [stage], noise_ps=0.3, seed=5)
    s_balance = np.mean([sampler.balance(code) for code in r.trim_win[r.kind == CLASS_S]])
    i_target = np.mean(r.phi[r.kind == CLASS_I])
    assert abs(s_balance - i_target) < sampler.trim_step_ui / 4
    # the trim keeps moving, or the test would judge nothing
    assert np.ptp(r.trim_win) >= 2


def test_lock_rule_counts_and_refuses_a_short_run():
    model = Model.fit(params(offset_ps=-6.0))
    result = settle.settle(model)
    r = result.run
    start = np.flatnonzero(r.kind == CLASS_S)[-16]
    span = slice(start, None)
    assert result.counts["span_cycles"] == r.phi.size - start
    assert result.counts["i_late"] == int(np.sum(r.bb[span][r.kind[span] == CLASS_I]))
    assert result.counts["s_late"] == int(np.sum(r.bb[span][r.kind[span] == CLASS_S]))
    stage = Stage("tracking", True, True, gear=1, shift_trk=6, dec_m=4, skips=8)
    short = skip_run(model, 0.0, NULL, 188, [stage])
    with pytest.raises(ModelError, match="class S decisions"):
        class_lock(short)


def test_offset_loop_held_shows_the_first_form_error():
    model = Model.fit(params(beta=0.95, offset_ps=-6.0))
    held = settle.held(model)
    # tracking balances class S on the untrimmed balance: d = b beta / (1 + beta), about 2.9 ps
    assert held.trim == 128 and held.locked == 0
    assert 2.0 < held.spe_ps < 5.0 and held.spe_signed_ps < 0


# ---------------------------------------------------------------- wake: no skip in the blanking

def test_no_skip_during_the_blanking():
    pattern = wake_injections(200, 40)
    assert pattern[:41].all()
    skipped = np.flatnonzero(~pattern)
    assert skipped.size >= 15 and np.all(np.diff(skipped) == 8)
    assert wake_injections(200).all()


def test_relock_with_skips_from_wake_is_slower_by_about_an_eighth():
    model = Model.fit(params(beta=0.2))
    errors = np.array([0.3, -0.3, 0.4])
    blanked = relock_cycles(model, errors)
    skipping = relock_cycles(model, errors, blanking_cycles=0)
    assert np.all(np.isfinite(blanked)) and np.all(blanked >= 10)
    ratio = skipping / blanked
    assert np.all((ratio > 1.05) & (ratio < 1.25))
