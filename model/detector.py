"""The skip-referenced detector's decision: bb_late = [phi > b(trim) + r S + noise]."""

import dataclasses

from .common import ModelError, _int, _real

TRIM_BITS = 8
TRIM_MID = 1 << (TRIM_BITS - 1)
KEYS = ("trim_step_ps", "trim_ref_code", "residual_ps")


@dataclasses.dataclass(frozen=True)
class Detector:
    """The sampler on the phase axis, in output UI.

    b(trim) = balance_ui + (trim - trim_ref_code) trim_step_ui. A later SCLK (trim up) needs a later
    ring to read late, so the balance moves up with the code. A class S decision meets the balance
    plus the residual r (residual_ui), the difference between the classes that is not the drift.
    """
    balance_ui: float
    trim_ref_code: int
    trim_step_ui: float
    residual_ui: float = 0.0

    def __post_init__(self):
        _real("balance_ui", self.balance_ui, -0.5, 0.5)
        _int("trim_ref_code", self.trim_ref_code, 0, 2**TRIM_BITS - 1)
        # a step against the code is a trim wired backwards: the product's fault, modelled as such
        _real("trim_step_ui", self.trim_step_ui, -0.05, 0.05)
        if self.trim_step_ui == 0:
            raise ModelError("trim_step is zero: the trim does not move the balance")
        _real("residual_ui", self.residual_ui, -0.1, 0.1)

    @classmethod
    def fit(cls, params, balance_ui, ui_s):
        """From the blocks bench's trim_step_ps, trim_ref_code and residual_ps (ps of the output UI
        ui_s), with the balance measured at trim_ref_code."""
        missing = [key for key in KEYS if key not in params]
        if missing:
            raise ModelError(f"params: missing {', '.join(missing)} (the skip-referenced detector)")
        ps = ui_s * 1e12
        if _real("trim_step_ps", params["trim_step_ps"], -10.0, 10.0) == 0:
            raise ModelError("trim_step_ps is zero: the trim does not move the balance")
        return cls(balance_ui=balance_ui,
                   trim_ref_code=_int("trim_ref_code", params["trim_ref_code"], 0, 2**TRIM_BITS - 1),
                   trim_step_ui=_real("trim_step_ps", params["trim_step_ps"], -10.0, 10.0) / ps,
                   residual_ui=_real("residual_ps", params["residual_ps"], -25.0, 25.0) / ps)

    def balance(self, trim):
        return self.balance_ui + (trim - self.trim_ref_code) * self.trim_step_ui

    def threshold(self, trim, class_s):
        return self.balance(trim) + (self.residual_ui if class_s else 0.0)

    def late(self, phi, trim, class_s, noise=0.0):
        return int(phi + noise > self.threshold(trim, class_s))

    def trim_for(self, phi):
        """The fractional trim code whose balance sits at phi."""
        return self.trim_ref_code + (phi - self.balance_ui) / self.trim_step_ui
