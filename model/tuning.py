"""The ring's free-running frequency against the fine code, and the sampler."""

import dataclasses

from .common import FREF, N_DIV, _int, _real


@dataclasses.dataclass(frozen=True)
class Tuning:
    """f_free(fine) = f0 (1 - lsb (fine - null)), f0 = N fref unless given (more C, slower)."""
    null: int
    lsb: float = 0.0003
    n: int = N_DIV
    fref: float = FREF
    f0: float | None = None

    def __post_init__(self):
        _int("null", self.null, 0, 2**11 - 1)
        _real("lsb", self.lsb, 1e-7, 0.01)
        _int("n", self.n, 1, 64)
        _real("fref", self.fref, 1e6, 1e10)
        if self.f0 is not None:
            _real("f0", self.f0, 1e6, 1e12)

    def f_free(self, fine, error=0.0):
        """`error` is a fractional frequency error on top of the code's (the supply after wake)."""
        f0 = self.n * self.fref if self.f0 is None else self.f0
        return f0 * (1 - self.lsb * (fine - self.null)) * (1 + error)

    def slip_ui(self, fine, error=0.0):
        """Lateness one reference interval adds: N (N fref - f) / f UI.

        Between two windows the ring runs N of its own cycles, which take N/f seconds against
        1/fref, so a slow ring (f < N fref) grows late.
        """
        f = self.f_free(fine, error)
        return self.n * (self.n * self.fref - f) / f


def sampler(phi, offset=0.0):
    """bb_late: 1 when the ring is late at d0 (phi + offset > 0)."""
    return 1 if phi + offset > 0 else 0
