"""The cap on runs side by side."""
import pytest

from benches import deck


def test_cap_takes_the_smaller(monkeypatch):
    monkeypatch.setenv("JEWIL_CORES", "2")
    assert deck.cores(3) == 2
    assert deck.cores(1) == 1


def test_no_cap_keeps_the_bench_number(monkeypatch):
    monkeypatch.delenv("JEWIL_CORES", raising=False)
    assert deck.cores(3) == 3


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5"])
def test_garbled_cap_fails(monkeypatch, text):
    monkeypatch.setenv("JEWIL_CORES", text)
    with pytest.raises(deck.BenchError):
        deck.cores(3)
