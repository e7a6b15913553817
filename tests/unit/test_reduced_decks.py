"""The blocks bench's detector deck stands copies in for jw_buf's first stage and jw_div's clock gates."""

import pathlib
import re

import pytest

from benches import blocks

ANALOG = pathlib.Path(__file__).resolve().parents[2] / "analog"


def devices(text):
    """name -> (drain, gate, source, bulk, model, l, nfin) of every transistor line."""
    out = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not re.match(r"^N\w+\s", line):
            continue
        words = line.split()
        if len(words) < 8:
            raise ValueError(f"transistor line too short: {line!r}")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        out[words[0]] = (*words[1:6], params["l"], int(params["nfin"]))
    return out


def subckt(path, name):
    text = path.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError(f"no subcircuit {name} in {path}")
    return match.group(0)


def first_stage(cell):
    """jw_buf's first stage: the devices gated by INP or INN and the keepers between INBP and INBN."""
    return sorted((d, g, s, b, model, l, nfin) for d, g, s, b, model, l, nfin in cell.values()
                  if g in {"INP", "INN", "INBP", "INBN"} and d in {"INBP", "INBN"})


def test_buffer_copy_is_jw_buf_first_stage():
    leaf = devices(subckt(ANALOG / "jw_buf.sp", "jw_buf"))
    copy = devices(blocks.BUFFER_LOAD.format(p="INP", n="INN"))
    names = {"B_INP": "INBP", "B_INN": "INBN"}
    copy = {k: tuple(names.get(x, x) for x in v) for k, v in copy.items()}
    assert first_stage(copy) == first_stage(leaf)
    assert len(first_stage(leaf)) == 8


def test_first_stage_parser_catches_a_changed_size():
    leaf = devices(subckt(ANALOG / "jw_buf.sp", "jw_buf"))
    changed = devices(subckt(ANALOG / "jw_buf.sp", "jw_buf").replace(
        "Nn1p INBP INP  VSS  VSS nmos_slvt l=20n nfin=3", "Nn1p INBP INP  VSS  VSS nmos_slvt l=20n nfin=4"))
    assert first_stage(changed) != first_stage(leaf)
    with pytest.raises(ValueError):
        devices("Nshort a b c")
    with pytest.raises(ValueError):
        subckt(ANALOG / "jw_buf.sp", "jw_nothing")


def clock_fins(cell, clock):
    fins = {"nmos": 0, "pmos": 0}
    for _, gate, _, _, model, _, nfin in cell.values():
        if gate == clock:
            fins[model[:4]] += nfin
    return fins


@pytest.mark.xfail(reason="the detector deck's divider copy is 14 + 14 fins of gate on TP0, while "
                          "jw_div's clock gates hold 13 NMOS and 10 PMOS fins; the copy is not mended yet",
                   strict=True)
def test_divider_copy_is_jw_div_clock_load():
    leaf = clock_fins(devices(subckt(ANALOG / "jw_div.sp", "jw_div")), "CLK")
    copy = clock_fins(devices(blocks.DETECTOR_CORE), "TP0")
    assert copy == leaf
