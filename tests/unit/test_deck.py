"""Tests of the deck's start state: bank coupling ratios, switched-off mid nodes, the replica at rest."""

from pathlib import Path

import pytest

from benches import deck

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="module")
def cells():
    text = "\n".join((ROOT / "analog" / f"{name}.sp").read_text()
                     for name in ("jw_cband", "jw_cfine", "jw_pulse"))
    return deck.subcircuits(text + "\n" + (ROOT / "analog/top/jw_ring.sp").read_text())


def test_coupling_ratios_of_the_banks(cells):
    fine = deck.coupling(cells, "jw_cfine")
    assert fine["m0"] == (2, pytest.approx(0.27770 / (0.27770 + 4.16556)))
    assert fine["m10"] == (12, pytest.approx(1.0))  # no shunt cap on the top bit
    band = deck.coupling(cells, "jw_cband")
    assert sorted(band) == [f"m{k}" for k in range(5)]
    assert band["m4"] == (6, pytest.approx(1.0))


def test_only_switched_off_bits_start_off_ground(cells):
    nodes = {"p0": 0.68, "n0": 0.0}
    codes = {f"b{k}": 0 for k in range(5)} | {f"f{k}": 0 for k in range(11)}
    codes["b3"] = codes["f10"] = 1
    ic = deck.bank_start(cells, "jw_ring", "xcore.xring", nodes, codes)
    assert "xcore.xring.xb0p.m3" not in ic and "xcore.xring.xf0p.m10" not in ic
    assert ic["xcore.xring.xb0p.m4"] == pytest.approx(0.68)
    assert ic["xcore.xring.xf0p.m0"] == pytest.approx(0.68 * 0.27770 / (0.27770 + 4.16556))
    assert ic["xcore.xring.xf0n.m9"] == pytest.approx(0.0)
    assert not any(".xf1p." in node for node in ic)  # stage 1 is not in the given nodes


def test_replica_rest_alternates_through_its_stages(cells):
    rest = deck.replica_rest(cells["jw_pulse"], 0.67)
    assert rest["r0p"] == pytest.approx(0.67) and rest["r0n"] == pytest.approx(0.0)
    assert rest["r1p"] == pytest.approx(0.0) and rest["r1n"] == pytest.approx(0.67)
    assert rest["r2p"] == pytest.approx(0.67) and rest["r2n"] == pytest.approx(0.0)


def test_replica_rest_fails_without_the_stages(cells):
    with pytest.raises(deck.BenchError):
        deck.replica_rest([line for line in cells["jw_pulse"] if "jw_stage" not in line], 0.67)
