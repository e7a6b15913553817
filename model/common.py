"""Numbers and input checks shared by the loop model's modules, and the lock rule's numbers that
the benches' measurements use as well."""

import math
from collections.abc import Mapping

import numpy as np

N_DIV = 16
FREF = 250e6

# lock rule
LOCK_CYCLES = 16          # judged over the last 16 reference cycles
LOCK_DELAY_SPAN_PS = 5.0  # reference to phase 0 moves less than this (max - min)
LOCK_FINE_LSB = 2         # fine within +-2 LSB of the null


class ModelError(ValueError):
    """A parameter or input the model cannot use."""


class NotSettled(ValueError):
    """The trace leaves the tolerance band at its last sample: no settling time exists."""


def _int(name, value, lo, hi):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be an integer, got {value!r}")
    if not lo <= value <= hi:
        raise ModelError(f"{name} = {value} is outside {lo}..{hi}")
    return int(value)


def _real(name, value, lo=-math.inf, hi=math.inf):
    if isinstance(value, (bool, np.bool_, str, bytes)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(x) or not lo <= x <= hi:
        raise ModelError(f"{name} = {value!r} is not finite or outside [{lo}, {hi}]")
    return x


def _wrap(phi):
    """Phase folded onto [-1/2, 1/2) UI."""
    return (phi + 0.5) % 1.0 - 0.5


def _keys(name, given, required, extra=False):
    if not isinstance(given, Mapping):
        raise ModelError(f"{name} must be a dict, got {type(given).__name__}")
    missing = [k for k in required if k not in given]
    unknown = sorted(str(k) for k in given if k not in required)
    if missing:
        raise ModelError(f"{name}: missing {', '.join(missing)}")
    if unknown and not extra:
        raise ModelError(f"{name}: unknown {', '.join(unknown)}")


def _phase_trace(name, values, min_cycles):
    if isinstance(values, (str, bytes)):
        raise ModelError(f"{name} must be a list of phases, got a string")
    try:
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds something that is not a number") from None
    if v.ndim != 1 or not np.all(np.isfinite(v)):
        raise ModelError(f"{name} must be a finite 1-d sequence")
    if v.size < min_cycles:
        raise ModelError(f"{name} has {v.size} cycles, the comparison needs {min_cycles}")
    return v
