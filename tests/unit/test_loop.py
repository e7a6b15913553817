"""Tests of the loop bench's division ratio from the environment."""

import pytest

from benches import loop
from benches.deck import BenchError


@pytest.mark.parametrize("text,n_div", [(None, 16), ("12", 12), ("16", 16)])
def test_division_ratio(monkeypatch, text, n_div):
    if text is None:
        monkeypatch.delenv("JEWIL_N_DIV", raising=False)
    else:
        monkeypatch.setenv("JEWIL_N_DIV", text)
    assert loop.division_ratio() == n_div


@pytest.mark.parametrize("text", ["11", "17", "twelve", ""])
def test_division_ratio_refuses_what_it_cannot_run(monkeypatch, text):
    monkeypatch.setenv("JEWIL_N_DIV", text)
    with pytest.raises(BenchError):
        loop.division_ratio()
