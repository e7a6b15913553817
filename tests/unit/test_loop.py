"""Tests of the loop bench's division ratio from the environment."""

import pytest

from benches import loop
from benches.deck import BenchError


@pytest.mark.parametrize("text,n_div", [(None, 16), ("12", 12), ("16", 16)])
def test_division_ratio(monkeypatch, text, n_div):
    if text is None:
        monkeypatch.delenv("JEWIL_N_DIV", raising=False)
    else:
        monkeypatch.setenv("JEWIL_N_DIV", text)
    assert loop.division_ratio() == n_div


@pytest.mark.parametrize("text", ["11", "17", "twelve", ""])
def test_division_ratio_refuses_what_it_cannot_run(monkeypatch, text):
    monkeypatch.setenv("JEWIL_N_DIV", text)
    with pytest.raises(BenchError):
        loop.division_ratio()


# ---------------------------------------------------------------- the two-run form

def _model(offset_ui=0.0):
    from tests.unit.test_model_fit import params
    from model import jw_loop
    return jw_loop.Model.fit(params(offset=offset_ui))


def test_settling_run_locks_a_balanced_detector():
    model = _model()
    locked, reasons, settled = loop.settling_run(model, model.null + loop.PRESET_OFFSET_LSB)
    assert locked == 1 and not reasons
    assert model.null - 2 <= settled["model_fine_min"] <= settled["model_fine_max"] <= model.null + 2


@pytest.mark.parametrize("offset_ui", [-0.02, +0.02])
def test_settling_run_refuses_an_offset_detector(offset_ui):
    # 5 ps of detector offset parks the code on the offset's side of the null, either way
    model = _model(offset_ui)
    locked, reasons, settled = loop.settling_run(model, model.null + loop.PRESET_OFFSET_LSB)
    assert locked == 0 and any("LSB from null" in reason for reason in reasons)
    middle = (settled["model_fine_min"] + settled["model_fine_max"]) / 2
    assert (middle - model.null) * offset_ui > 0


def _frozen(shift_ps, counts=16, settle=0.3):
    """A frozen run whose phase steps by shift_ps after the code step and settles by settle a cycle."""
    ui = 250e-12
    phis = [0.07] * loop.STEP_PHASE_CYCLES
    total = shift_ps * 1e-12 / ui
    phis += [0.07 + total * (1 - settle**k) for k in range(loop.STEP_FREQ_CYCLES)]
    n = loop.STEP_PHASE_CYCLES + loop.STEP_FREQ_CYCLES
    return {"phis": phis, "counts": [counts] * n}


def test_in_lock_checks_pass_the_model_s_own_step():
    model = _model()
    shift_ps = m_shift(model)
    assert loop.in_lock_checks(_frozen(shift_ps), model, 16) == []


def m_shift(model):
    from model import jw_loop
    return jw_loop.freq_step_shift_ui(model, loop.STEP_LSB) * model.ui_s * 1e12


@pytest.mark.parametrize("frozen,words", [
    (lambda s: _frozen(-s), "moved the phase"),          # correction of the wrong sign
    (lambda s: _frozen(s / 3), "moved the phase"),       # a third of the shift: a wrong slope
    (lambda s: _frozen(s, counts=15), "phase-0 periods"),
    (lambda s: _frozen(s, settle=1.0), "moved the phase"),  # no correction at all: nothing moves
])
def test_in_lock_checks_catch(frozen, words):
    model = _model()
    reasons = loop.in_lock_checks(frozen(m_shift(model)), model, 16)
    assert any(words in reason for reason in reasons)
