"""Tests of the SCLK trim's figures and of the trim's ports on the blocks and the deck."""

import math
from pathlib import Path

import pytest

from benches import deck, trim

ROOT = Path(__file__).resolve().parents[2]
PS = 1e-12


def linear(lsb_ps=0.07, base_ps=20.0, codes=None):
    return {code: (base_ps + code * lsb_ps) * PS for code in codes or trim.carry_codes()}


def test_carry_codes_hold_both_sides_of_every_carry():
    codes = trim.carry_codes()
    assert len(codes) == 16 and codes[0] == 0 and codes[-1] == 255
    for k in range(1, 8):
        assert 2**k - 1 in codes and 2**k in codes


def test_linear_table():
    table = linear()
    assert trim.trim_range(table) == pytest.approx(255 * 0.07 * PS)
    step, code = trim.largest_step(table)
    assert step == pytest.approx(0.07 * PS)
    assert trim.monotonic(table)


def test_needed_code_moves_sclk_later_for_an_early_balance():
    table = linear()
    # the balance 3.5 ps early at code 128: SCLK must go 3.5 ps later, 50 codes up
    assert trim.needed_code(table, 128, 3.5 * PS) == pytest.approx(178)
    assert trim.margin(table, 128, 3.5 * PS) == pytest.approx(77 * 0.07 * PS)
    # the other sign: 50 codes down
    assert trim.needed_code(table, 128, -3.5 * PS) == pytest.approx(78)
    assert trim.margin(table, 128, -3.5 * PS) == pytest.approx(78 * 0.07 * PS)


def test_figures_take_the_shift_as_minus_delta():
    out = trim.figures(linear(), 128, -3.5 * PS)
    assert out["trim_needed_code"] == pytest.approx(178)
    assert out["trim_margin_ps"] == pytest.approx(77 * 0.07)
    assert out["trim_range_ps"] == pytest.approx(17.85)
    assert out["trim_step_ps"] == pytest.approx(0.07)
    assert out["trim_monotonic"] == 1 and out["trim_run_code"] == 128


def test_needed_code_outside_the_range_gives_a_negative_margin():
    table = linear()
    assert trim.needed_code(table, 128, 10 * PS) > 255
    assert trim.margin(table, 128, 10 * PS) == pytest.approx((255 - 128 - 10 / 0.07) * 0.07 * PS)
    assert trim.needed_code(table, 0, -1 * PS) < 0
    assert trim.margin(table, 0, -1 * PS) == pytest.approx(-1 * PS)


@pytest.mark.parametrize("first,second", [(0.30, -0.25), (-0.25, 0.30)])
def test_largest_step_keeps_its_sign_in_either_order(first, second):
    table = linear()
    table[32] = table[31] + first * PS
    table[128] = table[127] + second * PS
    step, code = trim.largest_step(table)
    worst = max(first, second, key=abs)
    assert step == pytest.approx(worst * PS)
    assert code == (31 if worst == first else 127)


@pytest.mark.parametrize("carry", [31, 127])
def test_a_carry_that_steps_back_is_not_monotonic(carry):
    table = linear()
    table[carry + 1] = table[carry] - 0.05 * PS
    assert not trim.monotonic(table)
    assert trim.figures(table, 128, 0.0)["trim_monotonic"] == 0


def test_a_flat_step_is_not_monotonic():
    table = linear()
    table[64] = table[63]
    assert not trim.monotonic(table)


@pytest.mark.parametrize("missing", [0, 255])
def test_a_missing_end_code_fails(missing):
    table = linear()
    del table[missing]
    with pytest.raises(ValueError):
        trim.trim_range(table)


def test_a_missing_side_of_a_carry_fails():
    table = linear()
    del table[64]
    with pytest.raises(ValueError):
        trim.figures(table, 128, 0.0)


def test_the_runs_own_code_must_be_measured():
    table = linear()
    del table[128]
    with pytest.raises(ValueError):
        trim.needed_code(table, 128, 0.0)
    with pytest.raises(ValueError):
        trim.margin(table, 128, 0.0)


@pytest.mark.parametrize("garbled", [
    {0: 1e-12, 255: float("nan")},
    {0: 1e-12, 255: "late"},
    {0: 1e-12, 256: 2e-12, 255: 3e-12},
    {0: 1e-12, 2.5: 2e-12, 255: 3e-12},
    {0: 1e-12, True: 2e-12, 255: 3e-12},
    [1e-12, 2e-12],
    {},
])
def test_garbled_tables_fail(garbled):
    with pytest.raises(ValueError):
        trim.trim_range(garbled)


def test_a_non_finite_delta_fails():
    with pytest.raises(ValueError):
        trim.figures(linear(), 128, math.inf)


def ports(path, name):
    text = deck.subcircuits((ROOT / path).read_text())
    return text[name][0].split()[2:]


@pytest.mark.parametrize("path,name", [("analog/jw_pulse.sp", "jw_pulse"), ("analog/top/jw_core.sp", "jw_core")])
def test_trim_ports_follow_f10(path, name):
    names = ports(path, name)
    at = names.index("f10")
    assert names[at + 1:at + 9] == [f"t{k}" for k in range(8)]


def core_ports(**kwargs):
    bench = object.__new__(deck.Deck)
    bench.trim = deck.TRIM_MID
    return bench.core(**kwargs)[0].split()


def test_static_core_ports_keep_the_fine_bits_where_the_frozen_deck_steps_them():
    names = core_ports(cosim_inputs=False, band=0, fine=1, injen=1, trim=0b10000001)
    # xcore, supplies, REF, INJEN, ARM, OE, DIVRSTB, B0..B4: F0 is port 13
    assert names[13] == "tie_hi" and names[14:24] == ["tie_lo"] * 10
    assert names[24:32] == ["tie_hi"] + ["tie_lo"] * 6 + ["tie_hi"]


def test_the_deck_trim_is_mid_code_by_default():
    names = core_ports(cosim_inputs=False, band=0, fine=0, injen=1)
    assert names[24:32] == ["tie_lo"] * 7 + ["tie_hi"]


def test_logic_driven_core_takes_trim_nodes():
    names = core_ports(cosim_inputs=True)
    assert names[13:24] == [f"f{k}" for k in range(11)]
    assert names[24:32] == [f"t{k}" for k in range(8)]
