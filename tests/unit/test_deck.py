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


def test_running_start_lifts_the_mid_nodes_under_low_nodes(cells):
    nodes = {"p0": 0.68, "n0": 0.0}
    codes = {f"b{k}": 0 for k in range(5)} | {f"f{k}": 0 for k in range(11)}
    ic = deck.bank_start(cells, "jw_ring", "xcore.xring", nodes, codes, running=True)
    ratio = deck.mid_ratios(cells, "jw_cfine")
    assert ic["xcore.xring.xf0p.m5"] == pytest.approx(0.68)  # under a high node: its level
    assert ic["xcore.xring.xf0n.m5"] == pytest.approx(0.68 * (1 - ratio["m5"]))
    assert ic["xcore.xring.xf0n.m3"] > ic["xcore.xring.xf0n.m9"] > ic["xcore.xring.xf0n.m10"] > 0.0
    held = deck.bank_start(cells, "jw_ring", "xcore.xring", nodes, codes)
    assert held["xcore.xring.xf0n.m5"] == pytest.approx(0.0)
    swapped = deck.bank_start(cells, "jw_ring", "xcore.xring", {"p0": 0.0, "n0": 0.68}, codes, running=True)
    assert swapped["xcore.xring.xf0p.m5"] == pytest.approx(ic["xcore.xring.xf0n.m5"])
    assert swapped["xcore.xring.xf0n.m5"] == pytest.approx(0.68)


def test_mid_ratio_is_the_coupling_divider():
    text = (".subckt jw_cfine VDD VSS NODE F0 F1\nCs0 NODE m0 {1f*cscale}\nCp0 m0 VSS {2.85f*cscale}\n"
            "Cw_m0 m0 VSS {0.15f*wire*cscale}\nNs0 m0 F0 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0\n"
            "Cs1 NODE m1 {3f*cscale}\nCw_m1 m1 VSS {0.15f*wire*cscale}\n"
            "Ns1 m1 F1 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0\n.ends jw_cfine\n")
    ratio = deck.mid_ratios(deck.subcircuits(text), "jw_cfine")
    assert ratio["m0"] == pytest.approx(0.25)
    assert ratio["m1"] == pytest.approx(3 / 3.15)


def test_mid_ratio_fails_on_an_unread_capacitor():
    text = (".subckt jw_cfine VDD VSS NODE F0\nCs0 NODE m0 {1f*cscale*2}\n"
            "Ns0 m0 F0 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0\n.ends jw_cfine\n")
    with pytest.raises(deck.BenchError):
        deck.mid_ratios(deck.subcircuits(text), "jw_cfine")


def test_mid_ratio_fails_without_a_series_capacitor():
    text = (".subckt jw_cfine VDD VSS NODE F0\nCp0 m0 VSS {1f*cscale}\n"
            "Ns0 m0 F0 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0\n.ends jw_cfine\n")
    with pytest.raises(deck.BenchError):
        deck.mid_ratios(deck.subcircuits(text), "jw_cfine")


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
