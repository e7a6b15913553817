"""The settling run judged noiseless and with the sampler's noise, its margin, and its logic."""

import dataclasses
import math

import numpy as np
import pytest

from benches import cosim, loop
from benches.measure import figure_line
from model import settle
from model.common import LOCK_FINE_LSB, ModelError
from model.fit import Model

NULL = 1024
UI_PS = 250.0


def sine(beta):
    return [beta / (2 * math.pi) * math.sin(2 * math.pi * j / 24) for j in range(24)]


def params(beta=0.95, lsb_ppm=103.0, offset_ps=-6.0, residual_ps=0.0):
    return {
        "n_div": 16, "fref_hz": 250e6, "band": 5, "null_fine": NULL, "f_null_hz": 4e9,
        "prc_ui": sine(beta), "beta": beta, "lsb_ppm": lsb_ppm, "band_step_lsb": 180.0,
        "sampler_offset_ui": offset_ps / UI_PS, "divider": {}, "edges": {},
        "wake": {"first_edge_error_ui": 0.08, "freq_error_ppm": [(0.0, 0.0)],
                 "vddr_after_release_v": 0.63, "standby_power_mw": 0.1},
        "trim_step_ps": 0.1, "trim_ref_code": 128, "residual_ps": residual_ps}


# ---------------------------------------------------------------- noiseless and noisy

@pytest.mark.parametrize("residual_ps,failing", [(1.0, "noiseless"), (-1.5, "noisy")])
def test_either_run_alone_can_miss_the_lock_rule(residual_ps, failing):
    """A made-up corner (beta 0.9, 150 ppm): with r = +1.0 ps the noiseless run parks fine 3 LSB
    above the null while the noisy one locks, and with r = -1.5 ps the other way round. Judged on
    one run either corner would pass."""
    model = Model.fit(params(beta=0.9, lsb_ppm=150.0, residual_ps=residual_ps))
    judged = settle.judge(model)
    passing = "noisy" if failing == "noiseless" else "noiseless"
    assert getattr(judged, failing).locked == 0 and getattr(judged, passing).locked == 1
    assert judged.locked == 0
    assert getattr(judged, failing).margin_lsb == -1 and judged.margin_lsb == -1
    assert any(reason.startswith(failing if failing == "noiseless" else f"{settle.NOISE_PS} ps")
               for reason in judged.reasons)


def test_both_runs_lock_at_a_plain_corner():
    judged = settle.judge(Model.fit(params()))
    assert judged.locked == 1 and judged.reasons == []
    assert judged.noiseless.cycles == judged.noisy.cycles
    # the noiseless run is the same whatever the seed
    again = settle.settle(Model.fit(params()), noise_ps=0.0, seed=7)
    assert np.array_equal(again.run.fine, judged.noiseless.run.fine)


def test_margin_is_the_judged_cycles_distance_to_the_rule():
    model = Model.fit(params(beta=0.9, lsb_ppm=150.0, residual_ps=0.5))
    result = settle.settle(model, noise_ps=0.0)
    tail = result.run.fine[-16:] - NULL
    assert result.margin_lsb == LOCK_FINE_LSB - np.max(np.abs(tail))
    assert result.fine_offset_lsb == pytest.approx(np.mean(tail))
    # a residual of two LSB's slip moves the code two LSB and the margin with it
    far = settle.settle(Model.fit(params(beta=0.9, lsb_ppm=150.0, residual_ps=0.5 + 1.2)),
                        noise_ps=0.0)
    assert far.fine_offset_lsb - result.fine_offset_lsb == pytest.approx(2.0, abs=0.5)
    assert far.margin_lsb <= result.margin_lsb - 1


def test_judged_margin_takes_the_worse_run_in_either_order():
    model = Model.fit(params())
    base = settle.settle(model, noise_ps=0.0)
    one, two = dataclasses.replace(base, margin_lsb=2), dataclasses.replace(base, margin_lsb=-1)
    assert settle.Judged(one, two).margin_lsb == -1
    assert settle.Judged(two, one).margin_lsb == -1
    unlocked = dataclasses.replace(base, locked=0, reasons=["x"])
    assert settle.Judged(base, unlocked).locked == 0 and settle.Judged(unlocked, base).locked == 0


# ---------------------------------------------------------------- the logic's schedule

def closed_deck_logic():
    """The keywords the loop bench's closed deck writes into the logic (cosim.compile's)."""
    seen = {}

    class Bench:
        def logic_deck(self, folder, title, band, fine, trim, vddr, vddp, t0, **config):
            seen.update(config)

    loop.Loop.closed_deck(Bench(), 5, NULL + 8, 128, 0.66, 0.656, 1e-9, 64)
    return seen


def test_settling_run_takes_the_logic_the_closed_deck_writes(monkeypatch):
    written = closed_deck_logic()
    assert loop.SETTLING_LOGIC == written
    assert written["k"] == loop.SKIP_K and written["ofs_acq"] == cosim.OFS_ACQ_MAX
    taken = []
    real = settle.logic_top

    def record(model, preset, start_trim, logic=None):
        taken.append(dict(logic))
        return real(model, preset, start_trim, logic)

    monkeypatch.setattr(settle, "logic_top", record)
    loop.settling_run(Model.fit(params()))
    assert taken == [written, written]            # noiseless and noisy


def test_schedule_runs_as_the_logic_counts_it():
    """The search takes ofs_acq skip periods with fine held, then acq_s class S decisions in the
    acquisition gear and TRACK_DECISIONS in the tracking gear."""
    result = settle.settle(Model.fit(params()))
    r = result.run
    search = np.flatnonzero(r.stage == 0)
    assert np.sum(~r.injected[search]) == cosim.OFS_ACQ_MAX
    assert np.all(r.fine[r.stage <= 0] == NULL + settle.PRESET_OFFSET_LSB)
    assert np.sum((r.stage == 1) & (r.kind == 1)) == settle.ACQ_DECISIONS
    assert np.sum((r.stage == 2) & (r.kind == 1)) == settle.TRACK_DECISIONS
    assert np.all(np.diff(np.flatnonzero(~r.injected)) == loop.SKIP_K)


def test_logic_with_an_unknown_setting_is_refused():
    with pytest.raises(ModelError, match="no setting"):
        settle.settle(Model.fit(params()), logic=dict(settle.GEARS, preset_fine=3))


# ---------------------------------------------------------------- the bench's figures

def test_settling_run_prints_both_verdicts_and_the_margin():
    settled, figures = loop.settling_run(Model.fit(params()))
    assert figures["model_locked"] == 1 == settled.locked
    assert figures["model_noiseless_locked"] == figures["model_noise_locked"] == 1
    assert figures["model_noise_ps"] == settle.NOISE_PS
    assert figures["model_margin_lsb"] == min(figures["model_noiseless_margin_lsb"],
                                              figures["model_noise_margin_lsb"])
    for name, value in figures.items():
        figure_line(name, value)


def test_settling_run_fails_when_only_the_noiseless_run_misses():
    model = Model.fit(params(beta=0.9, lsb_ppm=150.0, residual_ps=1.0))
    settled, figures = loop.settling_run(model)
    assert figures["model_noise_locked"] == 1 and figures["model_noiseless_locked"] == 0
    assert figures["model_locked"] == 0 == settled.locked
    assert any(reason.startswith("noiseless: fine code") for reason in settled.reasons)
    assert figures["model_margin_lsb"] < 0
