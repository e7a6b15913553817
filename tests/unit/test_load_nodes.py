"""Tests of the nodes that rang under trap at ff: the sampler's X nodes and the dummy loads' outputs."""

from pathlib import Path

import pytest

from benches import blocks, deck

ROOT = Path(__file__).resolve().parents[2]


def load_only_nets(lines, ports=()):
    """Nets that only transistor drains and wire loads touch: an output that drives nothing."""
    drains, other = set(), set()
    for line in lines:
        words = line.lower().split()
        if words[0].startswith("n"):
            drains.add(words[1])
            other.update(words[2:5])
        elif words[0].startswith("x"):
            other.update(words[1:-1])
    return sorted(drains - other - {p.lower() for p in ports} - {"vdd", "vss", "0"})


def leaf(name):
    cells = deck.subcircuits((ROOT / "analog" / f"{name}.sp").read_text())
    header, *body = cells[name]
    return header.split()[2:], body


def test_finds_an_inverter_that_drives_nothing():
    lines = ["Nn y a vss vss nmos_slvt l=20n nfin=8 delvtrand=0",
             "Np y a vdd vdd pmos_slvt l=20n nfin=8 delvtrand=0",
             "Cw y vss {0.15f*wire*cscale}"]
    assert load_only_nets(lines) == ["y"]
    assert load_only_nets(lines + ["Nk z y vss vss nmos_slvt l=20n nfin=1 delvtrand=0"]) == ["z"]
    assert load_only_nets(lines, ports=["Y"]) == []


def test_sampler_has_no_output_that_drives_nothing():
    ports, body = leaf("jw_sampler")
    assert load_only_nets(body, ports) == []


def test_sampler_keepers_hold_the_losing_x_node():
    _, body = leaf("jw_sampler")
    devices = {line.split()[0]: line.split() for line in body if line.startswith("n")}
    assert devices["nkxp"][1:6] == ["xp", "or", "vdd", "vdd", "pmos_slvt"]
    assert devices["nkxn"][1:6] == ["xn", "ol", "vdd", "vdd", "pmos_slvt"]
    assert devices["nkxp"][6:] == devices["nkxn"][6:]


def test_pulse_dummy_loads_are_gates_only():
    _, body = leaf("jw_pulse")
    dummies = [line.split() for line in body if line.startswith(("nzl", "nyn", "nyp"))]
    assert len(dummies) == 28
    for words in dummies:
        rail = "vss" if words[5].startswith("nmos") else "vdd"
        assert words[1] == words[3] == words[4] == rail, words[0]
    assert not any(net.startswith(("zl", "yd")) for line in body for net in line.split()[1:5])


@pytest.mark.parametrize("text", [
    blocks.DETECTOR_CORE.replace("{loads}", ""),
    blocks.BUFFER_LOAD.format(p="xap", n="xan")])
def test_bench_loads_have_no_output_that_drives_nothing(text):
    lines = [line for line in deck.subcircuits(
        text if text.startswith("*") else ".subckt t xap xan VDD VSS\n" + text + "\n.ends")
        .popitem()[1][1:]]
    assert lines
    ports = ["vdd", "vss", "ref", "clkref", "bblate", "xap", "xan"]
    assert load_only_nets(lines, ports) == []


def test_steps_by_corner():
    assert deck.TSTEPS["tt"] == deck.TSTEPS["ss"] == pytest.approx(3e-12)
    assert deck.TSTEPS["ff"] == pytest.approx(2e-12)


def test_a_corner_with_no_step_fails(tmp_path):
    corner = deck.Corner("nocorner", 0.7, 25.0, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path)
    with pytest.raises(deck.BenchError, match="no time step"):
        deck.Deck(corner)
