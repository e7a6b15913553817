"""The blocks bench's detector deck stands copies in for jw_buf's first stage and jw_div's clock gates."""

import pathlib

import pytest

from benches import blocks, deck

ANALOG = pathlib.Path(__file__).resolve().parents[2] / "analog"


def devices(lines):
    """name -> (drain, gate, source, bulk, model, l, nfin) of every transistor among element lines
    (lower case, as deck.subcircuits gives them)."""
    out = {}
    for line in lines:
        words = line.split()
        if not words[0].startswith("n"):
            continue
        if len(words) < 8:
            raise ValueError(f"transistor line too short: {line!r}")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        out[words[0]] = (*words[1:6], params["l"], int(params["nfin"]))
    return out


def subckt(path, name):
    cells = deck.subcircuits(path.read_text())
    if name not in cells:
        raise ValueError(f"no subcircuit {name} in {path}")
    return cells[name][1:]


def block(text):
    """The element lines of a text that is not a whole subcircuit (a bench's load snippet)."""
    return deck.subcircuits(".subckt snippet\n" + text + "\n.ends")["snippet"][1:]


def first_stage(cell):
    """jw_buf's first stage: the devices gated by INP or INN and the keepers between INBP and INBN."""
    return sorted((d, g, s, b, model, l, nfin) for d, g, s, b, model, l, nfin in cell.values()
                  if g in {"inp", "inn", "inbp", "inbn"} and d in {"inbp", "inbn"})


def test_buffer_copy_is_jw_buf_first_stage():
    leaf = devices(subckt(ANALOG / "jw_buf.sp", "jw_buf"))
    copy = devices(block(blocks.BUFFER_LOAD.format(p="INP", n="INN")))
    names = {"b_inp": "inbp", "b_inn": "inbn"}
    copy = {k: tuple(names.get(x, x) for x in v) for k, v in copy.items()}
    assert first_stage(copy) == first_stage(leaf)
    assert len(first_stage(leaf)) == 8


def test_first_stage_parser_catches_a_changed_size():
    leaf = devices(subckt(ANALOG / "jw_buf.sp", "jw_buf"))
    changed = devices([line.replace("nfin=3", "nfin=4") if line.startswith("nn1p ") else line
                       for line in subckt(ANALOG / "jw_buf.sp", "jw_buf")])
    assert first_stage(changed) != first_stage(leaf)
    with pytest.raises(ValueError):
        devices(["nshort a b c"])
    with pytest.raises(ValueError):
        subckt(ANALOG / "jw_buf.sp", "jw_nothing")


def subckt_text(text, name):
    return deck.subcircuits(text)[name][1:]


def clock_fins(cell, clock):
    fins = {"nmos": 0, "pmos": 0}
    for _, gate, _, _, model, _, nfin in cell.values():
        if gate == clock:
            fins[model[:4]] += nfin
    return fins


def test_divider_copy_is_jw_div_clock_load():
    leaf = clock_fins(devices(subckt(ANALOG / "jw_div.sp", "jw_div")), "clk")
    copy = clock_fins(devices(subckt_text(blocks.DETECTOR_CORE, "jw_detector_core")), "tp0")
    assert copy == leaf
