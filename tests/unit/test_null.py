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


def test_search_runs_few_full_runs(made):
    deck.find_null(Bench())
    assert len(made) == 4 + 3


def test_short_runs_slow_by_an_offset_still_find_the_null(monkeypatch):
    runs = []

    def free_run(bench, name, band, fine, vddr=None, stop=None, settle=None, min_edges=4, n_div=16, vddp=None):
        runs.append((band, fine))
        slow = 1 - 2e-3 if settle == deck.BAND_SETTLE else 1.0  # short runs before the supplies settle
        return {"freq": bank(band, fine) * slow, "lag": 60e-12, "vddr": 0.646, "vddp": 0.642, "drift_ppm": 5.0,
                "name": name, "band": band, "fine": fine}

    monkeypatch.setattr(deck, "free_run", free_run)
    found = deck.find_null(Bench())
    assert found["null"] == round(exact_null())
    assert found["slope_hz_per_code"] == pytest.approx(local_slope(found["null"]), rel=0.02)


def tt_bank(band, code):
    return 6.0e9 / (1 + 0.05 * band + 2e-4 * code)


@pytest.mark.parametrize("target_band", [3, 9])
def test_band_is_the_one_nearest_at_mid_fine(monkeypatch, target_band):
    def free_run(bench, name, band, fine, vddr=None, stop=None, settle=None, min_edges=4, n_div=16, vddp=None):
        return {"freq": tt_bank(band, fine), "lag": 60e-12, "vddr": 0.68, "vddp": 0.676, "drift_ppm": 5.0,
                "name": name, "band": band, "fine": fine}

    # the target 100 codes above mid fine in target_band
    f_target = tt_bank(target_band, deck.FINE_MAX // 2 + 1 + 100)
    monkeypatch.setattr(deck, "FREF", f_target / 16)
    monkeypatch.setattr(deck, "free_run", free_run)
    found = deck.find_null(Bench())
    assert found["band"] == target_band
    assert found["null"] == deck.FINE_MAX // 2 + 1 + 100


def test_first_estimate_known_answer():
    # period 250 ps at fine 0 and 350 ps at FINE_MAX; a band adds 25 ps
    code, step = deck.first_estimate(1 / 250e-12, 1 / 350e-12, 25e-12, 1 / 300e-12)
    assert code == pytest.approx(deck.FINE_MAX / 2)
    assert step == pytest.approx(25 / 100 * deck.FINE_MAX)


@pytest.mark.parametrize("args", [
    (1 / 350e-12, 1 / 250e-12, 25e-12, 1 / 300e-12),  # a swapped bank
    (1 / 250e-12, float("nan"), 25e-12, 1 / 300e-12),
    (1 / 250e-12, 1 / 350e-12, 0.0, 1 / 300e-12),
])
def test_first_estimate_refuses(args):
    with pytest.raises(ValueError):
        deck.first_estimate(*args)


@pytest.mark.parametrize("freqs, code", [
    ({100: 4.2e9, 124: 4.1e9}, 148.0),  # both fast: the line runs on
    ({124: 3.9e9, 100: 3.8e9}, None),  # rising with the code
])
def test_estimate_past_the_runs(freqs, code):
    if code is None:
        with pytest.raises(ValueError):
            deck.fine_estimate(freqs, 4.0e9, bracket=False)
    else:
        assert deck.fine_estimate(freqs, 4.0e9, bracket=False)[0] == pytest.approx(code)
