"""Tests of the null search on a fine bank whose frequency bends over its range."""

import pytest

from benches import deck

TARGET = 16 * deck.FREF
F_TOP = 4.4586e9  # band 0, fine 0 at ss
BEND = 2.448e-4  # a code's share of the ring's capacitance: 2.97 GHz at fine 2047


def bank(band, code):
    return F_TOP / (1 + 0.05 * band + BEND * code)


def exact_null():
    return (F_TOP / TARGET - 1) / BEND


def local_slope(code):
    return -F_TOP * BEND / (1 + BEND * code) ** 2


class Bench:
    class c:
        name = "ss"


@pytest.fixture
def made(monkeypatch):
    runs = []

    def free_run(bench, name, band, fine, vddr=None, stop=None, settle=None, min_edges=4, n_div=16, vddp=None):
        runs.append((band, fine))
        return {"freq": bank(band, fine), "lag": 60e-12, "vddr": 0.646, "vddp": 0.642, "drift_ppm": 5.0,
                "name": name, "band": band, "fine": fine}

    monkeypatch.setattr(deck, "free_run", free_run)
    return runs


def test_null_is_the_nearest_code_and_was_run(made):
    found = deck.find_null(Bench())
    assert found["band"] == 0
    assert found["null"] == round(exact_null())
    assert (0, found["null"]) in made
    assert found["f_null_hz"] == pytest.approx(bank(0, found["null"]), rel=20e-6)
    assert len(made) <= 4 + 1 + 2 * deck.NULL_CHECKS


def test_lsb_is_the_local_slope_not_the_chord(made):
    found = deck.find_null(Bench())
    local = local_slope(found["null"])
    chord = (bank(0, deck.FINE_MAX) - bank(0, 0)) / deck.FINE_MAX
    assert found["slope_hz_per_code"] == pytest.approx(local, rel=0.02)
    assert abs(chord / local - 1) > 0.1


def test_estimate_known_answer_on_a_line():
    code, slope = deck.fine_estimate({100: 4.1e9, 300: 3.9e9}, 4.0e9)
    assert code == pytest.approx(200.0) and slope == pytest.approx(-1e6)


def test_estimate_fits_the_runs_near_the_target():
    freqs = {code: bank(0, code) for code in (0, 511, 1535, 480, 504)}
    code, slope = deck.fine_estimate(freqs, TARGET)
    assert code == pytest.approx(exact_null(), abs=0.5)
    assert slope == pytest.approx(local_slope(exact_null()), rel=0.03)


def test_estimate_twice_the_slope_halves_the_step():
    code, _ = deck.fine_estimate({100: 4.2e9, 300: 3.8e9}, 4.1e9)
    assert code == pytest.approx(150.0)


@pytest.mark.parametrize("freqs", [
    {100: 3.9e9, 300: 4.1e9},  # rising with the code: a swapped bank
    {100: 4.3e9, 300: 4.1e9},  # both faster than the target
    {100: 4.1e9},
    {100: 4.1e9, 300: float("nan")},
    {100: 4.1e9, 110: 3.9e9},  # no run a slope span away
])
def test_estimate_refuses(freqs):
    with pytest.raises(ValueError):
        deck.fine_estimate(freqs, 4.0e9)
