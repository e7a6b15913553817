"""Tests of benches/kit.py: the kit cells that benches place, in both forms."""

import os
import re
import sys
from pathlib import Path

import pytest

from benches import kit

NAMES = ["INVx1_ASAP7_75t_SL", "TIEHIx1_ASAP7_75t_SL"]


def subckts(text):
    return {m[1]: m[2].split() for m in re.finditer(r"(?m)^\.subckt (\S+) (.*)$", text)}


@pytest.mark.parametrize("extracted", [True, False])
def test_cells_keep_the_extracted_port_order(extracted):
    text = kit.cells_text(NAMES, extracted=extracted)
    ports = subckts(text)
    assert ports["INVx1_ASAP7_75t_SL"] == ["VSS", "VDD", "A", "Y"]
    assert ports["TIEHIx1_ASAP7_75t_SL"] == ["VSS", "VDD", "H"]
    devices = [line for line in text.split("\n") if re.match(r"(?i)^[mn]\w*\s", line)]
    assert devices and all(line[0] == "N" for line in devices)  # OSDI devices run under N
    assert not any(re.search(r"(?i)\sw=", line) for line in devices)  # BSIM-CMG takes no W


def test_plain_cells_have_no_parasitic_subcircuits():
    assert "PM_" not in kit.cells_text(NAMES, extracted=False)
    assert "PM_INVx1_ASAP7_75t_SL%" in kit.cells_text(NAMES, extracted=True)


def test_unknown_cell_and_missing_kit_fail(monkeypatch):
    with pytest.raises(RuntimeError):
        kit.cells_text(["NOSUCHx1_ASAP7_75t_SL"], extracted=False)
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(RuntimeError):
        kit.cells_text(NAMES)
