"""The phase and frequency steps, model against transistors."""

import numpy as np

from .common import ModelError, _int, _phase_trace, _real, _wrap
from .prc import PRC_POINTS

PHASE_STEP_CYCLES = 12
FREQ_STEP_CYCLES = 8


def step_trace(model, phi0_ui, cycles, code_step_lsb=0, code_share=0.5):
    """phi at each window with tracking frozen: the null code, stepped by code_step_lsb on the
    falling edge of cycle 0 (code_share of interval 0 runs on the new code)."""
    before = model.tuning.slip_ui(model.null)
    after = model.tuning.slip_ui(model.null + code_step_lsb)
    phi = np.empty(cycles)
    phi[0] = phi0_ui
    for k in range(cycles - 1):
        slip = (1 - code_share) * before + code_share * after if k == 0 else after
        phi[k + 1] = model.step(phi[k], slip)
    return phi


def phase_step_err_pct(model, phi0_ui, phi_transistor):
    """loop.phase_step_err_pct: 100 max|phi_tr - phi_model| / |phi_0|, from the same start.

    phi_transistor holds phi at each window from the first (the one at phi0_ui), tracking frozen
    at the null code. phi_0 is the start's distance from the model's settled phase. Phases are
    compared modulo 1 UI.
    """
    phi0 = _real("phi0_ui", phi0_ui, -0.5, 0.5)
    measured = _phase_trace("phi_transistor", phi_transistor, PHASE_STEP_CYCLES)
    size = abs(_wrap(phi0 - model.prc.fixed_point(model.tuning.slip_ui(model.null))))
    if size < 1.0 / PRC_POINTS:
        raise ModelError(f"a phase step of {size:.4f} UI is too small to judge the response by")
    modelled = step_trace(model, phi0, measured.size)
    return 100.0 * float(np.max(np.abs(_wrap(measured - modelled)))) / size


def freq_step_shift_ui(model, code_step_lsb):
    """The settled phase shift of a code step: step N lsb / beta UI."""
    return code_step_lsb * model.n * model.lsb / model.beta


def freq_step_err_pct(model, phi_start_ui, code_step_lsb, phi_transistor, code_share=0.5):
    """loop.freq_step_err_pct: 100 max|dphi_tr - dphi_model| / |step N lsb / beta|.

    phi_transistor holds phi at each window from the cycle whose falling edge steps the code
    (phi_start_ui's) on, tracking frozen. Each side's response is its phase against its own phase
    at the step, the model's from its settled phase at the null. Started from the transistors'
    phase instead, the model would also relax onto its own settled phase, which is the phase
    step's error and is no response to the code step.
    """
    phi_start = _real("phi_start_ui", phi_start_ui, -0.5, 0.5)
    step = _int("code_step_lsb", code_step_lsb, -64, 64)
    if step == 0:
        raise ModelError("code_step_lsb is zero: no frequency step")
    code_share = _real("code_share", code_share, 0.0, 1.0)
    measured = _phase_trace("phi_transistor", phi_transistor, FREQ_STEP_CYCLES)
    settled = model.prc.fixed_point(model.tuning.slip_ui(model.null))
    modelled = step_trace(model, settled, measured.size, step, code_share)
    shift = abs(freq_step_shift_ui(model, step))
    error = _wrap((measured - phi_start) - (modelled - settled))
    return 100.0 * float(np.max(np.abs(error))) / shift
