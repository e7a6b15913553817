"""SCLK's trim on the pulse block alone: SCLK's delay after d0 at the trim's carries, and its figures."""
import numpy as np

from . import measure
from .deck import (BAND_BITS, FINE_BITS, REF_RISE, TRIM_BITS, VDDP_DROP, VDDR_START, BenchError, bank_start, bits,
                   replica_rest)

TRIM_MAX = 2**TRIM_BITS - 1
# One reference edge a run: the deck starts from the replica's and the banks' rest state, and a second
# edge 0.4 ns later gave the same delay within 2 fs (ff, codes 0, 128, 255) at twice the cost.
TRIM_EDGES = (0.15e-9,)
TRIM_HIGH = 0.2e-9
TRIM_STOP = TRIM_EDGES[-1] + REF_RISE + 0.15e-9
# a fine fixed step: one LSB is 0.05-0.1 ps, and every code must see the same grid
TRIM_STEP = 0.5e-12
TRIM_VECTORS = ["v(xpulse.d0)", "v(sclk)"]


def carry_codes(width=TRIM_BITS):
    """0, the top code, and both sides of every bit's carry (16 codes for 8 bits)."""
    codes = {0, 2**width - 1}
    for k in range(1, width):
        codes |= {2**k - 1, 2**k}
    return sorted(codes)


def _table(delays):
    """{code: s} checked: whole codes in 0..TRIM_MAX, finite delays, 0 and TRIM_MAX present."""
    if not isinstance(delays, dict) or len(delays) < 2:
        raise ValueError("the trim needs a table of two or more codes")
    table = {}
    for code, delay in delays.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TRIM_MAX:
            raise ValueError(f"trim code {code!r} is not a whole code in 0..{TRIM_MAX}")
        try:
            value = float(delay)
        except (TypeError, ValueError):
            raise ValueError(f"trim code {code}: delay {delay!r} is not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"trim code {code}: delay is not finite")
        table[int(code)] = value
    for end in (0, TRIM_MAX):
        if end not in table:
            raise ValueError(f"trim code {end} was not measured")
    return dict(sorted(table.items()))


def trim_range(delays):
    """Code TRIM_MAX's delay minus code 0's (s)."""
    table = _table(delays)
    return table[TRIM_MAX] - table[0]


def largest_step(delays, expected=None):
    """The step of largest magnitude between adjacent codes that were both measured, with its sign
    and its lower code: (s, code). `expected` lists the codes whose step must be in the table."""
    table = _table(delays)
    for code in expected or ():
        if code not in table or code + 1 not in table:
            raise ValueError(f"the step from trim code {code} to {code + 1} was not measured")
    steps = [(table[code + 1] - table[code], code) for code in table if code + 1 in table]
    if not steps:
        raise ValueError("no two adjacent trim codes were measured")
    return max(steps, key=lambda step: abs(step[0]))


def monotonic(delays):
    """True when the delay rises with every measured code."""
    values = list(_table(delays).values())
    return bool(np.all(np.diff(values) > 0))


def needed_code(delays, at_code, shift):
    """The code (fractional) whose delay is `shift` (s) later than at_code's: the first crossing of
    that delay going up the codes, linear between measured codes. Outside the range it is
    extrapolated from the end codes' mean slope."""
    table = _table(delays)
    if at_code not in table:
        raise ValueError(f"trim code {at_code} (the run's own) was not measured")
    if not np.isfinite(shift):
        raise ValueError("the shift is not finite")
    codes, values = list(table), list(table.values())
    target = table[at_code] + shift
    for (lo, v_lo), (hi, v_hi) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if min(v_lo, v_hi) <= target <= max(v_lo, v_hi) and v_hi != v_lo:
            return lo + (target - v_lo) / (v_hi - v_lo) * (hi - lo)
    slope = (values[-1] - values[0]) / (codes[-1] - codes[0])
    if not slope > 0:
        raise ValueError("the trim's delay does not rise from code 0 to the top code")
    end = 0 if target < values[0] else -1
    return codes[end] + (target - values[end]) / slope


def margin(delays, at_code, shift):
    """How far the delay `shift` (s) later than at_code's sits inside the range, to its nearer end
    (s); negative outside it."""
    table = _table(delays)
    if at_code not in table:
        raise ValueError(f"trim code {at_code} (the run's own) was not measured")
    if not np.isfinite(shift):
        raise ValueError("the shift is not finite")
    target = table[at_code] + shift
    return min(target - table[0], table[TRIM_MAX] - target)


def figures(delays, at_code, delta):
    """The trim's figures from {code: SCLK after d0 (s)}, the code of the phase-response run and
    that run's offset delta (s, the sampler's balance minus the zero-work point, < 0 early): the
    needed code moves SCLK by -delta from at_code."""
    step, step_code = largest_step(delays, expected=[2**k - 1 for k in range(TRIM_BITS)])
    return {"trim_range_ps": trim_range(delays) * 1e12, "trim_step_ps": step * 1e12,
            "trim_step_code": step_code, "trim_monotonic": int(monotonic(delays)),
            "trim_codes": len(_table(delays)), "trim_run_code": at_code,
            "trim_needed_code": needed_code(delays, at_code, -delta),
            "trim_margin_ps": margin(delays, at_code, -delta) * 1e12}


# ---- runs ----


def _trim_lines(deck, code, band, fine, vddp):
    c = deck.c
    pwl = ["0 0"]
    for r in TRIM_EDGES:
        pwl += [f"{r:.6e} 0", f"{r + REF_RISE:.6e} {c.vdd}", f"{r + TRIM_HIGH:.6e} {c.vdd}",
                f"{r + TRIM_HIGH + REF_RISE:.6e} 0"]
    codes = ["tie_hi" if b else "tie_lo"
             for b in bits(band, BAND_BITS) + bits(fine, FINE_BITS) + bits(code, TRIM_BITS)]
    cells = deck.cells()
    replica = replica_rest(cells["jw_pulse"], vddp)
    named = dict(zip([f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)],
                     bits(band, BAND_BITS) + bits(fine, FINE_BITS)))
    ic = {"vddp": vddp, "tie_hi": c.vdd, "tie_lo": 0.0, "xpulse.rl": 0.0, "xpulse.rlb": c.vdd, "rel": 0.0, "relb": c.vdd}
    ic.update({f"xpulse.{node}": value for node, value in replica.items()})
    ic.update(bank_start(cells, "jw_pulse", "xpulse", replica, named))
    return deck.common(f"SCLK trim, code {code}, band {band}, fine {fine}") + [
        # the replica's supply at the corner's settled level; the pulse block alone draws too little
        # from a header to set it
        f"Vddp vddp 0 {vddp:.4f}",
        "Vref refgen 0 pwl(" + " ".join(pwl) + ")",
        "Rref refgen refsrc 200",
        "xrd1 0 vddd refsrc refb INVx1_ASAP7_75t_SL",
        "xrd2 0 vddd refb ref INVx2_ASAP7_75t_SL",
        "xpulse vdd 0 vddp ref tie_hi tie_hi " + " ".join(codes) + " up dn upb dnb sclk rel relb jw_pulse",
        # SCLK's own load, the sampler, with its data held apart
        "xsamp vdd 0 sclk tie_hi tie_lo bblate jw_sampler",
        "xlin_bb 0 vddd bblate bb_logic INVx1_ASAP7_75t_SL",
        "xtie_hi 0 vddd tie_hi TIEHIx1_ASAP7_75t_SL",
        "xtie_lo 0 vddd tie_lo TIELOx1_ASAP7_75t_SL",
        ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ic.items())]


def sclk_delay(deck, code, band, fine, vddp):
    """SCLK's rise after d0's at the last reference edge, at one trim code (s)."""
    name = f"trim_{code:03d}"
    w = deck.run(name, _trim_lines(deck, code, band, fine, vddp), TRIM_STOP, TRIM_STEP, TRIM_VECTORS)
    t, half = w["time"], deck.c.vdd / 2
    d0 = measure.edges(t, w["v(xpulse.d0)"], half, rising=True)
    sclk = measure.edges(t, w["v(sclk)"], half, rising=True)
    d0 = d0[d0 > TRIM_EDGES[-1]]
    if len(d0) != 1:
        raise BenchError(f"{name}: {len(d0)} rising d0 edges after the last reference edge")
    after = sclk[(sclk > d0[0]) & (sclk < d0[0] + 100e-12)]
    if len(after) != 1:
        raise BenchError(f"{name}: {len(after)} rising SCLK edges within 100 ps of d0")
    return float(after[0] - d0[0])


def trim_runs(deck, band, fine, vddp=None, codes=None):
    """SCLK after d0 at each carry code, one short run after another: {code: s}."""
    if vddp is None:
        vddp = VDDR_START.get(deck.c.name, 0.6) - VDDP_DROP
    return {code: sclk_delay(deck, code, band, fine, vddp) for code in (codes or carry_codes())}


# ---- the model's detector parameters ----

CHORD_CODES = 8  # a needed code nearer the run's own than this gives no slope of its own


def model_params(delays, at_code, delta):
    """The trim's step (ps a code) and reference code for the model: the chord of SCLK's delay from
    the phase-response run's code to the needed code, where the offset loop must settle, or over the
    whole range when the two lie within CHORD_CODES."""
    needed = needed_code(delays, at_code, -delta)
    if abs(needed - at_code) >= CHORD_CODES:
        step = -delta / (needed - at_code)
    else:
        step = trim_range(delays) / TRIM_MAX
    if not step > 0:
        raise ValueError(f"the trim's step {step * 1e12:.4g} ps a code is not positive")
    return {"trim_step_ps": step * 1e12, "trim_ref_code": at_code}
