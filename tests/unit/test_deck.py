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


def test_bank_mids_are_the_switched_nodes(cells):
    fine = deck.bank_mids(cells, "jw_cfine")
    assert sorted(fine) == sorted(f"m{k}" for k in range(11))
    assert fine["m0"] == 3 and fine["m10"] == 13  # VDD VSS NODE F0..F10
    band = deck.bank_mids(cells, "jw_cband")
    assert sorted(band) == [f"m{k}" for k in range(5)]
    assert band["m4"] == 7


def test_bank_without_switches_fails():
    cells = deck.subcircuits(".subckt jw_cband VDD VSS NODE B0\nC0 NODE m0 {1f*cscale}\n.ends jw_cband\n")
    with pytest.raises(deck.BenchError):
        deck.bank_mids(cells, "jw_cband")


def test_only_switched_off_bits_start_held(cells):
    nodes = {"p0": 0.68, "n0": 0.0}
    codes = {f"b{k}": 0 for k in range(5)} | {f"f{k}": 0 for k in range(11)}
    codes["b3"] = codes["f10"] = 1
    ic = deck.bank_start(cells, "jw_ring", "xcore.xring", nodes, codes)
    assert "xcore.xring.xb0p.m3" not in ic and "xcore.xring.xf0p.m10" not in ic
    assert ic["xcore.xring.xb0p.m4"] == pytest.approx(0.68)
    assert ic["xcore.xring.xf0p.m0"] == pytest.approx(0.68)
    assert ic["xcore.xring.xf0n.m9"] == pytest.approx(0.0)
    assert len([node for node in ic if node.startswith("xcore.xring.xb0n.")]) == 4
    assert not any(".xf1p." in node for node in ic)  # stage 1 is not in the given nodes


def test_replica_banks_start_held(cells):
    rest = deck.replica_rest(cells["jw_pulse"], 0.67)
    codes = {f"b{k}": 1 for k in range(5)} | {f"f{k}": 1 for k in range(11)}
    ic = deck.bank_start(cells, "jw_pulse", "xpulse", rest, codes)
    assert ic["xpulse.xf0p.m0"] == pytest.approx(0.67)  # F0..F2 are tied off in the replica
    assert ic["xpulse.xf0n.m1"] == pytest.approx(0.0)
    assert not any(".xb" in node for node in ic)


def test_replica_rest_alternates_through_its_stages(cells):
    rest = deck.replica_rest(cells["jw_pulse"], 0.67)
    assert rest["r0p"] == pytest.approx(0.67) and rest["r0n"] == pytest.approx(0.0)
    assert rest["r1p"] == pytest.approx(0.0) and rest["r1n"] == pytest.approx(0.67)
    assert rest["r2p"] == pytest.approx(0.67) and rest["r2n"] == pytest.approx(0.0)


def test_replica_rest_fails_without_the_stages(cells):
    with pytest.raises(deck.BenchError):
        deck.replica_rest([line for line in cells["jw_pulse"] if "jw_stage" not in line], 0.67)
