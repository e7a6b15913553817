"""The phase response to one window: Adler's sine, a measured table, the fitted form."""

import math

import numpy as np

from .common import ModelError, _real, _wrap

PRC_POINTS = 24


class SinePrc:
    """Adler's weak-injection limit: PRC(phi) = beta/(2 pi) sin(2 pi phi)."""

    def __init__(self, beta):
        self.beta = _real("beta", beta)
        if not 0.0 < self.beta < 2.0:
            raise ModelError(f"beta = {beta} outside (0, 2): lock at phi = 0 would not be stable")

    def __call__(self, phi):
        return self.beta / (2 * math.pi) * math.sin(2 * math.pi * phi)


class TablePrc:
    """A measured PRC: 24 values at phi = j/24 UI, j = 0..23, linear between, period 1 UI."""

    def __init__(self, values):
        try:
            v = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("PRC table holds a value that is not a number") from None
        if v.shape != (PRC_POINTS,):
            raise ModelError(f"PRC table needs {PRC_POINTS} values, got shape {v.shape}")
        if not np.all(np.isfinite(v)):
            raise ModelError("PRC table holds NaN or infinity")
        self.values = v
        self.beta = float((v[1] - v[-1]) * PRC_POINTS / 2)     # slope at 0, central difference

    def __call__(self, phi):
        x = (phi % 1.0) * PRC_POINTS
        j = int(x) % PRC_POINTS
        a = x - int(x)
        return float((1 - a) * self.values[j] + a * self.values[(j + 1) % PRC_POINTS])


class FittedPrc:
    """The blocks bench's table with its fitted slope at lock, period 1 UI.

    Within half a table step of the zero-work point the response is the line of slope beta through
    that point. The bench fits beta from both signs of error, and the table's chords there straddle
    lock, so they give neither side's slope. Elsewhere it is the table, linear between points.
    """

    def __init__(self, values, beta):
        table = TablePrc(values)
        if np.max(np.abs(table.values)) > 0.5:
            raise ModelError("PRC table removes more than half a UI in one window")
        self.beta = _real("beta", beta)
        if not 1e-3 <= abs(self.beta) < 4.0:
            raise ModelError(f"beta = {beta} is not the slope of a phase response")
        self.zero = _zero_near_lock(table.values, math.copysign(1.0, self.beta))
        step = 1.0 / PRC_POINTS
        chord = (table(self.zero + step) - table(self.zero - step)) / (2 * step)
        # a sharp response can be steeper at lock than its chords over a table step, so only a
        # factor of 4 (beta in other units, or from another table) is refused
        if chord * self.beta <= 0 or not 0.25 <= self.beta / chord <= 4.0:
            raise ModelError(f"beta = {self.beta:.4g} against the table's slope {chord:.4g} "
                             f"at its zero")

        # knots on the axis centred on the zero
        half = step / 2
        u = _wrap(np.arange(PRC_POINTS) * step - self.zero)
        keep = np.abs(u) >= half
        u = np.concatenate([u[keep], [-half, half]])
        y = np.concatenate([table.values[keep], [-self.beta * half, self.beta * half]])
        order = np.argsort(u)
        self.u, self.y = u[order], y[order]

    def __call__(self, phi):
        out = np.interp(_wrap(np.asarray(phi, dtype=float) - self.zero), self.u, self.y, period=1.0)
        return float(out) if out.ndim == 0 else out

    def fixed_point(self, slip):
        """The phase within a quarter UI of lock where one window removes exactly `slip` UI, on a
        segment of the lock's slope sign; the one nearest the zero-work point."""
        slip = _real("slip", slip)
        best = None
        for i in range(self.u.size - 1):
            u0, u1 = self.u[i], self.u[i + 1]
            y0, y1 = self.y[i] - slip, self.y[i + 1] - slip
            if u1 < -0.25 or u0 > 0.25 or (y1 - y0) * self.beta <= 0 or y0 * y1 > 0:
                continue
            x = u0 - y0 * (u1 - u0) / (y1 - y0)
            if abs(x) <= 0.25 and (best is None or abs(x) < abs(best)):
                best = x
        if best is None:
            raise ModelError(f"no phase near lock holds a slip of {slip:.4g} UI a cycle: "
                             f"beyond the hold range")
        return self.zero + float(best)


def _zero_near_lock(values, sign):
    """The table's zero within a quarter UI of phi = 0 with a slope of this sign, nearest 0."""
    x = _wrap(np.arange(PRC_POINTS) / PRC_POINTS)
    order = np.argsort(x)
    x, v = x[order], values[order] * sign
    best = None
    for i in range(PRC_POINTS - 1):
        a, b = v[i], v[i + 1]
        if a <= 0 <= b and a < b:
            z = x[i] - a * (x[i + 1] - x[i]) / (b - a)
            if abs(z) <= 0.25 and (best is None or abs(z) < abs(best)):
                best = z
    if best is None:
        side = "rising" if sign > 0 else "falling"
        raise ModelError(f"the phase response has no {side} zero within 0.25 UI of lock")
    return float(best)


def adler_cycles(beta, phi0, tol):
    """Adler's locking time in cycles, the continuous limit of the sine map with no frequency error:

        dphi/dk = -(beta / 2 pi) sin(2 pi phi)  =>  tan(pi phi[k]) = tan(pi phi0) exp(-beta k)
        k_lock = ln(tan(pi |phi0|) / tan(pi tol)) / beta

    as solved in the time-domain analysis of Adler's equation for injection-locked LC and ring
    oscillators (AUT Journal of Electrical Engineering), section 3.
    """
    beta = _real("beta", beta)
    phi0 = abs(_real("phi0", phi0, -0.5, 0.5))
    tol = _real("tol", tol, 0.0, 0.5)
    if beta <= 0 or tol <= 0 or phi0 in (0.0, 0.5) or phi0 <= tol:
        raise ModelError("need beta > 0 and 0 < tol < |phi0| < 0.5")
    return math.log(math.tan(math.pi * phi0) / math.tan(math.pi * tol)) / beta


def phase_map_cycles(prc, phi0, tol, drift_ui=0.0, max_cycles=100000):
    """The discrete map phi <- phi + drift - PRC(phi) from phi0: first k with |phi[k]| <= tol."""
    phi = _real("phi0", phi0)
    tol = _real("tol", tol, 0.0)
    for k in range(max_cycles + 1):
        if abs(phi) <= tol:
            return k
        phi = phi + drift_ui - prc(phi)
    raise ModelError(f"phase not within {tol} UI after {max_cycles} cycles")
