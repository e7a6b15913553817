"""The loop at one corner, fitted from the blocks bench's parameters."""

import dataclasses
from collections.abc import Mapping

import numpy as np

from .common import ModelError, _int, _keys, _real
from .detector import KEYS as DETECTOR_KEYS
from .detector import Detector
from .prc import FittedPrc
from .tuning import Tuning

PARAM_KEYS = ("n_div", "fref_hz", "band", "null_fine", "f_null_hz", "prc_ui", "beta", "lsb_ppm",
              "band_step_lsb", "sampler_offset_ui", "divider", "edges", "wake")
WAKE_KEYS = ("first_edge_error_ui", "freq_error_ppm", "vddr_after_release_v", "standby_power_mw")


@dataclasses.dataclass(frozen=True)
class WakeCourse:
    """The free-running frequency error after release, from the standby-and-wake run.

    ppm against the ring's settled free-running frequency at the held codes (> 0: fast), time from
    release, linear between points and held beyond both ends.
    """
    time_ns: np.ndarray
    ppm: np.ndarray
    first_edge_error_ui: float
    vddr_after_release_v: float
    standby_power_mw: float

    @classmethod
    def fit(cls, wake):
        # the wake run reports more figures than the model reads
        _keys("wake", wake, WAKE_KEYS, extra=True)
        course = wake["freq_error_ppm"]
        if isinstance(course, (str, bytes)):
            raise ModelError("wake.freq_error_ppm must be a list of (t_ns, ppm)")
        try:
            points = np.asarray(course, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("wake.freq_error_ppm must be a list of (t_ns, ppm) numbers") from None
        if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 1:
            raise ModelError(f"wake.freq_error_ppm must be a list of (t_ns, ppm), "
                             f"got shape {points.shape}")
        if not np.all(np.isfinite(points)):
            raise ModelError("wake.freq_error_ppm holds NaN or infinity")
        time_ns, ppm = points[:, 0], points[:, 1]
        if time_ns[0] < 0 or np.any(np.diff(time_ns) <= 0):
            raise ModelError("wake.freq_error_ppm: times must start at or after release and rise")
        if np.max(np.abs(ppm)) > 1e5:
            raise ModelError("wake.freq_error_ppm: beyond 10 % is not a ring near its target")
        bounds = {"first_edge_error_ui": (-0.5, 0.5), "vddr_after_release_v": (0.0, 1.5),
                  "standby_power_mw": (0.0, 100.0)}
        scalars = {key: _real(f"wake.{key}", wake[key], *span) for key, span in bounds.items()}
        return cls(time_ns=time_ns, ppm=ppm, **scalars)

    def mean_error(self, t0_ns, t1_ns):
        """Mean fractional error over [t0, t1], exact for the piecewise-linear course."""
        inside = self.time_ns[(self.time_ns > t0_ns) & (self.time_ns < t1_ns)]
        t = np.concatenate([[t0_ns], inside, [t1_ns]])
        error = np.interp(t, self.time_ns, self.ppm) * 1e-6
        return float(np.trapezoid(error, t) / (t1_ns - t0_ns))

    def cycle_errors(self, cycles, t_ref_ns):
        """Mean error of each reference interval k, [k T, (k + 1) T], window 0 at release."""
        return np.array([self.mean_error(k * t_ref_ns, (k + 1) * t_ref_ns) for k in range(cycles)])


@dataclasses.dataclass(frozen=True)
class Model:
    """The loop at one corner, with what the blocks bench measured there."""
    n: int
    fref: float
    band: int
    null: int
    f_null: float
    prc: FittedPrc
    lsb: float
    band_step_lsb: float
    sampler_offset_ui: float
    wake: WakeCourse
    divider: Mapping
    edges: Mapping
    sampler: Detector | None = None

    @classmethod
    def fit(cls, params):
        """The model from the blocks bench's parameters (keys PARAM_KEYS, wake's WAKE_KEYS, and the
        detector's DETECTOR_KEYS, all three or none)."""
        given = [key for key in DETECTOR_KEYS if isinstance(params, Mapping) and key in params]
        _keys("params", params, PARAM_KEYS + tuple(given))
        if given and len(given) < len(DETECTOR_KEYS):
            missing = [key for key in DETECTOR_KEYS if key not in given]
            raise ModelError(f"params: missing {', '.join(missing)} (the skip-referenced detector)")
        n = _int("n_div", params["n_div"], 12, 16)
        fref = _real("fref_hz", params["fref_hz"], 1e6, 1e10)
        # a null more than 1 % off N fref is beyond any hold range: not a null
        f_null = _real("f_null_hz", params["f_null_hz"], 0.99 * n * fref, 1.01 * n * fref)
        band_step = _real("band_step_lsb", params["band_step_lsb"])
        if band_step == 0:
            raise ModelError("band_step_lsb is zero")
        for key in ("divider", "edges"):
            if not isinstance(params[key], Mapping):
                raise ModelError(f"{key} must be a dict, got {type(params[key]).__name__}")
        prc = FittedPrc(params["prc_ui"], params["beta"])
        offset = _real("sampler_offset_ui", params["sampler_offset_ui"], -0.25, 0.25)
        sampler = Detector.fit(params, prc.zero + offset, 1.0 / (n * fref)) if given else None
        return cls(n=n, fref=fref,
                   band=_int("band", params["band"], 0, 31),
                   null=_int("null_fine", params["null_fine"], 0, 2047),
                   f_null=f_null,
                   prc=prc,
                   lsb=_real("lsb_ppm", params["lsb_ppm"], 0.1, 1e4) * 1e-6,
                   band_step_lsb=band_step,
                   sampler_offset_ui=offset,
                   wake=WakeCourse.fit(params["wake"]),
                   divider=params["divider"], edges=params["edges"],
                   sampler=sampler)

    @property
    def beta(self):
        return self.prc.beta

    @property
    def ui_s(self):
        return 1.0 / (self.n * self.fref)

    @property
    def t_ref_s(self):
        return 1.0 / self.fref

    @property
    def t_ref_ns(self):
        return 1e9 / self.fref

    @property
    def tuning(self):
        return Tuning(null=self.null, lsb=self.lsb, n=self.n, fref=self.fref, f0=self.f_null)

    @property
    def balance_ui(self):
        """The sampler's balance on the phase axis: bb_late = 1 above it."""
        return self.prc.zero + self.sampler_offset_ui

    @property
    def detector(self):
        """The skip-referenced sampler; ModelError when the parameters did not give it."""
        if self.sampler is None:
            raise ModelError(f"params: missing {', '.join(DETECTOR_KEYS)} (the skip-referenced "
                             f"detector)")
        return self.sampler

    def step(self, phi, slip):
        """phi[k+1] = phi[k] + slip - PRC(phi[k])"""
        return phi + slip - self.prc(phi)
