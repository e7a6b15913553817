"""model/jw_loop.py: the first filter's twin, Adler's locking time, the loop's sign.

The skip-referenced filter's twin is checked against its RTL in test_track.py.
"""

import math
import random

import numpy as np
import pytest

from model import jw_loop as m
from benches import measure

NULL = 1024


FIELDS = ("rst_n", "en", "gear", "bb", "load", "pband", "pfine", "sa", "st", "dec")


def _stim(n, **kw):
    base = dict(rst_n=1, en=1, gear=0, bb=0, load=0, pband=0, pfine=0, sa=0, st=4, dec=0)
    base.update(kw)
    out = []
    for i in range(n):
        row = {k: (v[i] if isinstance(v, (list, tuple)) else v) for k, v in base.items()}
        out.append(row)
    return out


def _twin_track(rows, rb, rf):
    tw = m.JwTrack(reset_band=rb, reset_fine=rf)
    got = []
    for s in rows:
        if not s["rst_n"]:
            tw.reset()
        else:
            tw.negedge(s["bb"], gear=s["gear"], en=s["en"], load=s["load"],
                       preset_band=s["pband"], preset_fine=s["pfine"], shift_acq=s["sa"],
                       shift_trk=s["st"], dec=s["dec"])
        o = tw.outputs()
        got.append((o["band"], o["fine"], o["fine_rail"], o["last_vote"], o["upd"],
                    o["vote_bal"]))
    return got


def _cases():
    reset2 = _stim(2, rst_n=0)
    cases = {}
    # acquisition, 1 LSB a vote, both ways
    cases["acq_down"] = (reset2 + _stim(12, bb=1), 16, 1032)
    cases["acq_up"] = (reset2 + _stim(12, bb=0), 16, 1016)
    # tracking gear 1/16 LSB: 40 early votes then 40 late (the half-LSB load makes 8 and 9 steps)
    cases["trk_16th"] = (reset2 + _stim(80, gear=1, st=4, bb=[0] * 40 + [1] * 40), 3, 500)
    # decimation M = 4: a tie (2-2), a late group (3-1), an early group (1-3), shift 2
    pat = [1, 0, 1, 0] + [1, 1, 0, 1] + [0, 0, 1, 0] + [1, 1, 1, 1] * 4
    cases["dec_tie"] = (reset2 + _stim(len(pat), gear=1, st=2, dec=3, bb=pat), 7, 1024)
    # rails: down into 0 in both gears, then a load to 2047 and up into the top rail
    rails = (_stim(5, bb=1) + _stim(70, bb=1, gear=1, st=6)
             + _stim(1, load=1, pfine=2047, pband=31) + _stim(4, bb=0)
             + _stim(70, bb=0, gear=1, st=7))
    cases["rails"] = (reset2 + rails, 0, 2)
    # hold (en = 0), load over en, and a reset in mid-run
    hold = (_stim(3, bb=1) + _stim(3, bb=0, en=0) + _stim(1, load=1, en=0, pfine=77, pband=5)
            + _stim(3, bb=0) + _stim(1, rst_n=0) + _stim(3, bb=1))
    cases["hold_load_reset"] = (reset2 + hold, 9, 300)
    # every input at random (fixed seed)
    rnd = random.Random(7)
    rows = reset2[:]
    for _ in range(300):
        rows.append(dict(rst_n=int(rnd.random() > 0.01), en=int(rnd.random() > 0.1),
                         gear=rnd.randint(0, 1), bb=rnd.randint(0, 1),
                         load=int(rnd.random() < 0.03), pband=rnd.randint(0, 31),
                         pfine=rnd.choice([0, 1, 2046, 2047, rnd.randint(0, 2047)]),
                         sa=rnd.randint(0, 7), st=rnd.randint(0, 7), dec=rnd.randint(0, 15)))
    cases["random"] = (rows, 11, 2040)
    return cases


def test_twin_known_answers():
    """Hand-worked sequences, so that a twin and RTL that agree on a wrong rule are still caught."""
    rows, rb, rf = _cases()["acq_down"]
    fines = [t[1] for t in _twin_track(rows, rb, rf)]
    assert fines == [1032, 1032] + list(range(1031, 1019, -1))
    rows, rb, rf = _cases()["trk_16th"]
    fines = [t[1] for t in _twin_track(rows, rb, rf)]
    # fraction loaded at 1/2 (500 + 32/64): the 8th early vote of 4/64 reaches 501, the 40th
    # reaches exactly 503, and the first late vote takes it back to 502 + 60/64
    assert fines[2 + 6] == 500 and fines[2 + 7] == 501
    assert fines[2 + 38] == 502 and fines[2 + 39] == 503 and fines[2 + 40] == 502
    assert fines[2 + 40 + 15] == 502 and fines[2 + 40 + 16] == 501
    rows, rb, rf = _cases()["dec_tie"]
    fines = [t[1] for t in _twin_track(rows, rb, rf)]
    # from 1024.5: tie (stays), late (1024.25), early (1024.5), then four late groups of 1/4
    # LSB: 1024.25, 1024.0, 1023.75 at the group that closes on edge 2 + 23, 1023.5
    assert fines == [1024] * 25 + [1023] * 5
    rows = _stim(8, bb=1, gear=1, st=2, dec=3)
    tw = m.JwTrack(reset_fine=1024)
    accs = [tw.negedge(1, gear=1, shift_trk=2, dec=3) and tw.acc for _ in rows]
    assert accs == [1024 * 64 + 32] * 3 + [1024 * 64 + 16] * 4 + [1024 * 64]


# ---------------------------------------------------------------- Adler

def test_adler_locking_time():
    prc = m.SinePrc(0.05)
    tol = m.PHASE_TOL_UI
    for phi0 in (0.25, 0.45, -0.25, -0.45):
        k = m.phase_map_cycles(prc, phi0, tol)
        ref = m.adler_cycles(0.05, phi0, tol)
        assert abs(k - ref) <= 0.10 * ref, (phi0, k, ref)
    assert 50 < m.adler_cycles(0.05, 0.25, tol) < 60                  # ln(15.9)/0.05 = 55.3
    slow = m.phase_map_cycles(prc, 0.49, tol) / m.phase_map_cycles(prc, 0.25, tol)
    ratio = m.adler_cycles(0.05, 0.49, tol) / m.adler_cycles(0.05, 0.25, tol)
    assert ratio > 2.0 and abs(slow - ratio) <= 0.10 * ratio, (slow, ratio)


def test_adler_refuses_bad_input():
    for args in ((0.0, 0.25, 0.02), (0.05, 0.5, 0.02), (0.05, 0.01, 0.02), (0.05, float("nan"), 0.02),
                 (0.05, "x", 0.02)):
        with pytest.raises(m.ModelError):
            m.adler_cycles(*args)


# ---------------------------------------------------------------- phase response, tuning, sampler

def test_prc_sine_and_table():
    s = m.SinePrc(0.7)
    assert s(0.0) == 0.0 and s(0.5) == pytest.approx(0.0, abs=1e-15)
    assert s(0.25) == pytest.approx(0.7 / (2 * math.pi)) and s(-0.25) == -s(0.25)
    assert (s(0.01) - s(-0.01)) / 0.02 == pytest.approx(0.7, rel=1e-3)
    tab = m.TablePrc([s(j / 24) for j in range(24)])
    assert tab.beta == pytest.approx(0.7, rel=0.02)
    for phi in (0.1, 0.3, -0.2, 0.45):
        assert tab(phi) == pytest.approx(s(phi), abs=0.004)
        assert tab(phi + 1.0) == pytest.approx(tab(phi)) and tab(phi - 2.0) == pytest.approx(tab(phi))
    skew = m.TablePrc([0.0, 1.0] + [0.0] * 21 + [-3.0])
    assert skew(1 / 48) == pytest.approx(0.5) and skew(-1 / 48) == pytest.approx(-1.5)


def test_prc_refuses_bad_input():
    for bad in ([0.0] * 23, [0.0] * 25, [0.0] * 23 + [float("nan")], ["a"] * 24, [[0.0] * 24]):
        with pytest.raises(m.ModelError):
            m.TablePrc(bad)
    for beta in (0.0, 2.0, -0.3, float("inf")):
        with pytest.raises(m.ModelError):
            m.SinePrc(beta)


def test_tuning_and_sampler_signs():
    t = m.Tuning(null=NULL, lsb=0.0003)
    assert t.f_free(NULL) == pytest.approx(4e9)
    assert t.f_free(NULL + 1) == pytest.approx(4e9 * (1 - 0.0003))        # more C, slower
    assert t.slip_ui(NULL + 1) == pytest.approx(16 * 0.0003 / (1 - 0.0003))  # slow ring grows late
    assert t.slip_ui(NULL - 1) == pytest.approx(-16 * 0.0003 / (1 + 0.0003))
    assert m.sampler(0.001) == 1 and m.sampler(-0.001) == 0
    assert m.sampler(0.001, offset=-0.002) == 0 and m.sampler(-0.001, offset=0.002) == 1
    with pytest.raises(m.ModelError):
        m.Tuning(null=NULL, lsb=0.0)


# ---------------------------------------------------------------- the closed loop

def test_loop_locks_and_sign_inversion_runs_away():
    good = m.run(NULL + 8, NULL, 0.25, 12, 8, shift_trk=3, beta=0.7, extra_cycles=64)
    assert m.lock(good, 20) == (1, [])
    bad = m.run(NULL + 8, NULL, 0.25, 12, 8, shift_trk=3, beta=0.7, extra_cycles=64,
                sampler_sign=-1)
    locked, reasons = m.lock(bad, 20)
    assert locked == 0 and any("LSB from null" in x for x in reasons)
    assert bad.fine[-1] > NULL + 8 + 10                                 # away from null, upward
    assert np.all(np.diff(bad.fine[bad.voted][:12]) >= 0)


def test_loop_timing_of_first_votes():
    """Cycle 0 takes no vote; vote 0 moves the code at cycle 1's falling edge, seen in window 2."""
    r = m.run(NULL + 8, NULL, 0.25, 12, 0, extra_cycles=4)
    assert not r.voted[0] and r.voted[1] and r.gear[0] == -1
    assert r.fine[0] == NULL + 8 and r.fine[1] == NULL + 7                # late: one LSB down
    assert list(r.fine_win[:3]) == [NULL + 8, NULL + 8, NULL + 7]
    # the phase: cycle 0 on the preset code, half of cycle 1 on the next
    t = m.Tuning(null=NULL)
    s = m.SinePrc(0.7)
    phi1 = 0.25 + t.slip_ui(NULL + 8) - s(0.25)
    phi2 = phi1 + 0.5 * (t.slip_ui(NULL + 8) + t.slip_ui(NULL + 7)) - s(phi1)
    assert r.phi[1] == pytest.approx(phi1) and r.phi[2] == pytest.approx(phi2)
    assert list(r.count[:4]) == [16] * 4
    assert r.delay_ps[0] == pytest.approx((0.5 + 0.25) * 250.0)


def test_loop_counts_a_slip():
    """Far outside the hold range the phase slips whole UIs: counts leave N, lock fails."""
    r = m.run(NULL + 200, NULL, 0.0, 0, 0, beta=0.3, extra_cycles=20)
    assert np.any(r.count[1:] == 15) and m.lock(r, 4)[0] == 0


def test_loop_refuses_bad_input():
    with pytest.raises(m.ModelError):
        m.run(1032.5, NULL, 0.25, 12, 8)
    with pytest.raises(m.ModelError):
        m.run(NULL + 8, NULL, float("nan"), 12, 8)
    with pytest.raises(m.ModelError):
        m.run(NULL + 8, NULL, 0.25, 12, 8, shift_trk=8)
    with pytest.raises(m.ModelError):
        m.run(NULL + 8, NULL, 0.25, 12, 8, sampler_sign=0)
    r = m.run(NULL + 8, NULL, 0.25, 4, 4, extra_cycles=8)
    with pytest.raises(m.ModelError):
        m.lock(r, 8)                                                     # window past the run
    with pytest.raises(m.ModelError):
        m.JwTrack().negedge(2)


# ---------------------------------------------------------------- settle_vote

def test_settle_vote_known_answer_both_orders():
    v = [5.0, 0.0, 3.0, 0.1, -0.1, 0.0]          # cycle 2 is the last outside +-0.5
    assert m.settle_vote(v, 0.0, 0.5) == 2        # cycle 3 = vote 2
    # the last excursion decides, not the larger one: both orders of 5 and 3
    assert m.settle_vote([0.0, 5.0, 3.0, 0.0, 0.0], 0.0, 0.5) == 2
    assert m.settle_vote([0.0, 3.0, 5.0, 0.0, 0.0], 0.0, 0.5) == 2
    assert m.settle_vote([0.0, 3.0, 0.0, 0.0, 0.0], 0.0, 0.5) == 1
    assert m.settle_vote([0.0, -3.0, 0.2, 0.0], 0.0, 0.5) == 1   # a negative excursion counts too
    assert m.settle_vote([0.1] * 4, 0.0, 0.5) == -1
    with pytest.raises(measure.NotSettled):
        m.settle_vote([0.0, 0.0, 1.0], 0.0, 0.5)
    for bad in ([], [0.0, float("nan")], "abc", [[0.0, 1.0]]):
        with pytest.raises(m.ModelError):
            m.settle_vote(bad, 0.0, 0.5)
    with pytest.raises(m.ModelError):
        m.settle_vote([0.0, 1.0], 0.0, 0.0)
