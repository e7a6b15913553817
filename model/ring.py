"""The ring, its divider and the sampler around the logic, one reference window at a time.

Per window k, with phi the lateness of the ring's edge against the reference in output UI:

    phi[k+1] = phi[k] + N (N fref - f_free) / f_free - PRC(phi[k])
    bb_late[k] = [phi[k] + noise > b(trim) + r S[k]]

PRC = 0 with injection off or in a skipped window. The ring's cycle count follows the same map,
theta[k] = N k - phi[k], and is linear in time inside a window after the injection's kick, so the
divider's edges fall where theta crosses its thresholds. The free-running period is linear in
band, fine and temperature (more capacitance, slower ring), through the blocks bench's null, LSB
and band step and the tuning bench's drift at fixed codes.
"""

import dataclasses
import math

import numpy as np

from . import corners
from .common import FREF, ModelError, _int, _real, _wrap
from .detector import Detector
from .prc import FittedPrc
from .settle import NOISE_PS

# OUT is high for this many ring cycles of the N (jw_div's Johnson counter)
DIVIDER_HIGH = {12: 6, 13: 7, 14: 6, 15: 7, 16: 8}

BAND_MAX = 31
FINE_MAX = 2047


@dataclasses.dataclass(frozen=True)
class RingParams:
    """One corner's entry of model/corners.toml."""
    corner: str
    temp_c: float
    band: int
    null_fine: int
    f_null_hz: float
    lsb_ppm: float
    band_step_lsb: float
    drift_hot_over_cold: float
    prc_ui: tuple
    beta: float
    sampler_offset_ps: float
    trim_step_ps: float
    trim_ref_code: int
    residual_ps: float
    divider_delay_ps: float
    wake_first_edge_error_ui: float
    wake_freq_error_ppm: tuple

    @classmethod
    def load(cls, corner, path=corners.FILE):
        data = corners.load(path)
        if corner not in data:
            raise ModelError(f"no corner {corner!r} in {path}")
        entry = dict(data[corner])
        entry.pop("fmin_ghz_tuning", None)
        entry.pop("fmax_ghz_tuning", None)
        names = [field.name for field in dataclasses.fields(cls) if field.name != "corner"]
        missing = [name for name in names if name not in entry]
        if missing:
            raise ModelError(f"{path} [{corner}]: missing {', '.join(missing)}")
        entry["prc_ui"] = tuple(entry["prc_ui"])
        entry["wake_freq_error_ppm"] = tuple(entry["wake_freq_error_ppm"])
        return cls(corner=corner, **{name: entry[name] for name in names})


class Ring:
    """The ring, divider and sampler at one corner, for divide ratio n."""

    def __init__(self, params, n, fref=FREF, seed=1, noise_ps=NOISE_PS):
        self.p = params
        self.fref = _real("fref", fref, 1e6, 1e10)
        self.t_ref = 1.0 / self.fref
        self.prc = FittedPrc(params.prc_ui, params.beta)
        self.noise_ps = _real("noise_ps", noise_ps, 0.0, 100.0)
        self.set_n(n)
        self.lsb = _real("lsb_ppm", params.lsb_ppm, 0.1, 1e4) * 1e-6
        # period at fixed codes: T(temp) = T(corner) (1 + kt (temp - corner))
        self.kt = (1.0 / (1.0 + params.drift_hot_over_cold) - 1.0) / 100.0
        self.rng = np.random.default_rng(seed)

        # what a case may change
        self.temp_c = params.temp_c
        self.scale = 1.0            # frequency factor on the fitted curve
        self.harmonic = None        # a ring held on this harmonic of fref, whatever the codes
        self.div_extra_ps = 0.0     # divider delay on top of the measured one
        self.div_jitter_ps = 0.0    # rms, on every divider edge

        self.k = 0
        self.phi = self.prc.zero
        self.running = True
        self.since_wake = None
        self.origin = None          # theta at the divider's release; None while in reset
        self.origin_pending = False
        self._emitted = -math.inf    # a kick back must not give an edge twice
        self._kick = 0.0
        self._course = (0.0, 0.0, 0.0, 0.0)   # t_k, theta_k after the kick, rate (cycles/s), t_end

    def set_n(self, n):
        """A new divide ratio: the output UI, and the sampler on its axis, follow it."""
        p = self.p
        self.n = _int("n", n, 12, 16)
        self.ui_ps = 1e12 / (self.n * self.fref)
        self.detector = Detector(balance_ui=self.prc.zero + p.sampler_offset_ps / self.ui_ps,
                                 trim_ref_code=p.trim_ref_code, trim_step_ui=p.trim_step_ps / self.ui_ps,
                                 residual_ui=p.residual_ps / self.ui_ps)
        self.noise_ui = self.noise_ps / self.ui_ps

    # ---- free-running frequency and slip

    def period_s(self, band, fine):
        codes = (band - self.p.band) * self.p.band_step_lsb + (fine - self.p.null_fine)
        heat = 1.0 + self.kt * (self.temp_c - self.p.temp_c)
        return (1.0 + self.lsb * codes) * heat / (self.p.f_null_hz * self.scale)

    def f_free(self, band, fine):
        if not (0 <= band <= BAND_MAX and 0 <= fine <= FINE_MAX):
            raise ModelError(f"codes band {band}, fine {fine} are outside the bank")
        return 1.0 / self.period_s(band, fine)

    def slip_ui(self, f):
        """N (N fref - f) / f: what one window adds to the lateness."""
        return self.n * (self.n * self.fref - f) / f

    # ---- one reference window

    def window(self, band, fine, trim, injected, class_s):
        """Window k at t_k = k T_ref with the codes the logic holds there: bb_late, and the ring's
        course to the next window."""
        t_k = self.k * self.t_ref
        if not self.running:
            self._kick = 0.0
            self._course = (t_k, self.theta(t_k), 0.0, t_k + self.t_ref)
            self.k += 1
            return int(self.rng.random() < 0.5)

        error = 0.0
        if self.since_wake is not None:
            course = self.p.wake_freq_error_ppm
            error = course[self.since_wake] * 1e-6 if self.since_wake < len(course) else 0.0
            self.since_wake += 1
        noise = self.rng.normal(0.0, self.noise_ui) if self.noise_ui > 0 else 0.0
        theta_k = self.n * self.k - self.phi

        if self.harmonic is not None:
            # held on another harmonic: a fixed phase, balanced decisions, the wrong count
            late = self.detector.late(self.detector.threshold(trim, class_s), trim, class_s, noise)
            kick, rate = 0.0, float(self.harmonic)
        else:
            phi = _wrap(self.phi - self.prc.zero) + self.prc.zero
            late = self.detector.late(phi, trim, class_s, noise)
            pull = self.prc(phi) if injected else 0.0
            slip = self.slip_ui(self.f_free(band, fine) * (1.0 + error))
            self.phi = self.phi + slip - pull
            kick, rate = pull, self.n - slip
        self._kick = kick
        self._course = (t_k, theta_k + kick, rate / self.t_ref, t_k + self.t_ref)
        self.k += 1
        if self.harmonic is not None:
            self.phi = self.n * self.k - (theta_k + rate)
        return int(late)

    def theta(self, t):
        t_k, theta, rate, _ = self._course
        return theta + rate * (t - t_k)

    # ---- standby

    def stop(self, t):
        """STOP: the ring halts where it is."""
        if self.running:
            t_k, _, _, t_end = self._course
            self._course = (t_k, self.theta(t), 0.0, t_end)
            self.running = False

    def wake(self, error_ui):
        """The pulse path releases the ring at the next window, error_ui late, on the wake's
        frequency course."""
        self.running = True
        self.phi = self.prc.zero + error_ui
        self.since_wake = 0
        if self.origin_pending:
            self.origin = self.n * self.k - self.phi - 1e-9
            self.origin_pending = False

    # ---- divider

    def divider_reset(self):
        self.origin = None
        self.origin_pending = False
        self._emitted = -math.inf

    def divider_release(self, t):
        if self.running:
            self.origin = self.theta(t)
        else:
            self.origin_pending = True

    def div_edges(self):
        """div_out's rising and falling edges in the present window, [(t, level)], from the second
        ring edge after the release (jw_div), plus the divider's delay. A threshold that the
        injection's kick moves theta across gives its edge at t_k."""
        t_k, theta_k, rate, t_end = self._course
        if self.origin is None or rate <= 0:
            return []
        first = math.floor(self.origin) + 2
        high = DIVIDER_HIGH[self.n]
        start = theta_k - max(0.0, self._kick)
        theta_end = theta_k + rate * (t_end - t_k)
        delay = (self.p.divider_delay_ps + self.div_extra_ps) * 1e-12
        edges = []
        m = max(0, math.floor((start - first) / self.n) - 1)
        while first + m * self.n < theta_end:
            rise = first + m * self.n
            for at, level in ((rise, 1), (rise + high, 0)):
                if start <= at < theta_end and at > self._emitted:
                    self._emitted = at
                    t = t_k + max(0.0, at - theta_k) / rate + delay
                    if self.div_jitter_ps > 0:
                        t += self.rng.normal(0.0, self.div_jitter_ps) * 1e-12
                    edges.append((t, level))
            m += 1
        return sorted(edges)

    def count(self, band, fine, windows):
        """Ring cycles over `windows` free-running reference cycles, divided by N: the count a
        window of that length reads, to within one."""
        f = self.f_free(band, fine)
        return windows * (self.n - self.slip_ui(f)) / self.n
