"""The kick run's measurement: each kick's phase and added delay from the ring's falls, the
sensitivity put on the bias grid, and the spectra's fit."""

import math

import numpy as np
import pytest

from benches.jitter import KICK_CHARGE, KICKS, kick_shifts, kick_times, on_grid, sensitivity

PERIOD = 250e-12


def falls_with(kicks, delays, drift=0.0, count=110, t0=1.3e-9):
    """Stage 0's falls of a ring of PERIOD, each kick adding its delay to every later fall, and a
    slow drift of the period."""
    n = np.arange(count)
    t = t0 + n * PERIOD + drift * (n / count) ** 2
    for k, d in zip(kicks, delays):
        t = t + np.where(t > k, d, 0.0)
    return t


def test_known_shifts_and_phases():
    kicks, period = kick_times(1.3e-9 + np.arange(5) * PERIOD, 2.5e-9)
    assert period == pytest.approx(PERIOD)
    delays = 0.4e-12 * np.sin(2 * np.pi * np.arange(KICKS) / KICKS) + 0.1e-12
    falls = falls_with(kicks, delays, drift=2e-12)
    phases, shifts, cycle = kick_shifts(falls, kicks, period)
    assert cycle == pytest.approx(PERIOD, rel=1e-3)
    assert shifts == pytest.approx(delays, abs=1e-16)
    phases, _, _ = kick_shifts(falls_with(kicks, delays), kicks, period)
    # kick j sits j/KICKS of a cycle after a fall of the free ring, less the delays before it
    expected = np.arange(KICKS) / KICKS - np.concatenate([[0.0], np.cumsum(delays)[:-1]]) / PERIOD
    error = (phases - expected + 0.5) % 1.0 - 0.5
    assert np.max(np.abs(error)) < 1e-6


def test_twice_the_delay_and_its_sign_are_seen():
    kicks, period = kick_times(1.3e-9 + np.arange(5) * PERIOD, 2.5e-9)
    delays = np.linspace(-0.5e-12, 0.3e-12, KICKS)
    _, once, _ = kick_shifts(falls_with(kicks, delays), kicks, period)
    _, twice, _ = kick_shifts(falls_with(kicks, 2 * delays), kicks, period)
    _, flipped, _ = kick_shifts(falls_with(kicks, -delays), kicks, period)
    assert twice == pytest.approx(2 * once, abs=1e-16)
    assert flipped == pytest.approx(-once, abs=1e-16)
    assert once[0] < 0 < once[-1]


def test_the_shift_both_signs_share_is_taken_out():
    """The kick's breakpoints shift the phase whatever its charge: only the difference of +q and
    -q runs is the sensitivity."""
    kicks, period = kick_times(1.3e-9 + np.arange(5) * PERIOD, 2.5e-9)
    g = 1.2e-12 / 1e-15 * np.cos(2 * np.pi * np.arange(KICKS) / KICKS)  # 1.2 ps a fC
    step = 0.15e-12 * np.sin(2 * np.pi * np.arange(KICKS) / KICKS + 1.0)
    _, up, _ = kick_shifts(falls_with(kicks, g * KICK_CHARGE + step), kicks, period)
    _, down, _ = kick_shifts(falls_with(kicks, -g * KICK_CHARGE + step), kicks, period)
    found, shared = sensitivity(up, down, KICK_CHARGE)
    assert found == pytest.approx(g, rel=1e-6, abs=1e-3 * g.max())
    assert shared == pytest.approx(step, abs=1e-17)
    swapped, _ = sensitivity(down, up, KICK_CHARGE)
    assert swapped == pytest.approx(-found)
    with pytest.raises(ValueError):
        sensitivity(up, down[:-1], KICK_CHARGE)


def test_lost_fall_and_garbled_input_fail():
    kicks, period = kick_times(1.3e-9 + np.arange(5) * PERIOD, 2.5e-9)
    falls = falls_with(kicks, np.zeros(KICKS))
    with pytest.raises(ValueError):
        kick_shifts(np.delete(falls, 40), kicks, period)
    with pytest.raises(ValueError):
        kick_shifts(np.where(np.arange(falls.size) == 7, math.nan, falls), kicks, period)
    with pytest.raises(ValueError):
        kick_shifts(falls[:20], kicks, period)  # the later kicks have no falls


def test_on_grid_known_answer_and_gap():
    phases = (np.arange(KICKS) + 0.5) / KICKS
    values = np.cos(2 * np.pi * phases)
    grid = on_grid(phases, values, points=KICKS)
    assert grid[0] == pytest.approx((values[0] + values[-1]) / 2)
    with pytest.raises(ValueError):
        on_grid(phases[: KICKS // 2], values[: KICKS // 2])


# ---- the device noise runs ----

class FakeDeck:
    """Cells from the repository's netlists; analyse() writes each cell's spectra as ngspice's
    wrdata would: every device of the stage gives white W and flicker F into OUTP at every bias
    point, and the total is their sum."""

    def __init__(self, folder, white=2e-23, flicker=1e-16, drop=None, total_scale=1.0):
        from benches.deck import subcircuits
        self.folder, self.white, self.flicker, self.drop = folder, white, flicker, drop
        self.total_scale = total_scale
        self.c = type("C", (), {"name": "tt", "vdd": 0.7})()
        self.text = subcircuits(open("analog/jw_stage.sp").read())
        self.lines = None

    def cells(self):
        return self.text

    def common(self, title):
        return [f"* {title}", ".include header", ".option method=trap klu"]

    def analyse(self, name, lines):
        self.lines = lines
        f = np.geomspace(1e3, 1e10, 15)
        density = np.sqrt(self.white + self.flicker / f)
        for line in lines:
            if line.startswith("wrdata "):
                words = line.split()
                path = self.folder / words[1]
                if path.name == self.drop:
                    continue
                parts = len(words) - 3
                total = np.sqrt(parts * self.total_scale) * density
                columns = [total] + [density] * parts
                head = "".join(f" frequency {name}" for name in words[2:])
                rows = "\n".join(" ".join(f"{a:.10e} {column[k]:.10e}" for column in columns)
                                 for k, a in enumerate(f))
                path.write_text(head + "\n" + rows + "\n")
        return self.folder


def bias():
    from benches.jitter import BIAS_POINTS, STAGE_PORTS
    return {port: np.full(BIAS_POINTS, 0.3) for port in STAGE_PORTS}


def test_device_noise_known_answer(tmp_path):
    from benches.jitter import BIAS_POINTS, device_noise
    deck = FakeDeck(tmp_path)
    white, flicker, names = device_noise(deck, bias())
    # every device of the stage, the header and footer too, as each gives its part into OUTP
    assert names == ["nhd", "nft", "npp", "nnp", "npn", "nnn", "nkpp", "nknp", "nkpn", "nknn"]
    assert white.shape == (10, BIAS_POINTS)
    assert white == pytest.approx(np.full_like(white, 2e-23), rel=1e-6)
    assert flicker == pytest.approx(np.full_like(flicker, 1e-16), rel=1e-6)
    assert not any(line.startswith(".option") for line in deck.lines)  # no KLU for .noise
    # stage 0 runs: STOP held low and STOPB high
    assert any(line.startswith("Vstop_s00 ") and line.split()[-1] == "0.00000" for line in deck.lines)
    assert any(line.startswith("Vstopb_s00 ") and line.split()[-1] == "0.70000" for line in deck.lines)
    twice, _, _ = device_noise(FakeDeck(tmp_path, white=4e-23), bias())
    assert twice == pytest.approx(2 * white, rel=1e-6)


def test_device_noise_missing_spectrum_bias_or_part_fails(tmp_path):
    from benches.deck import BenchError
    from benches.jitter import device_noise
    with pytest.raises(BenchError):
        device_noise(FakeDeck(tmp_path, drop="noise_s05.txt"), bias())
    partial = bias()
    del partial["inp"]
    with pytest.raises(BenchError):
        device_noise(FakeDeck(tmp_path / "x"), partial)
    # a total twice the devices' sum: a part is missing
    with pytest.raises(BenchError):
        device_noise(FakeDeck(tmp_path, total_scale=2.0), bias())


@pytest.mark.parametrize("text", ["", "6,948", "6,948,0.68,0.9", "6,948,0.68,0.676,x", "6.5,948,0.68,0.676,0.9",
                                  "6,948,0.68,0.676,0.9,1"])
def test_jitter_part_refuses_garbled_codes(monkeypatch, text):
    from benches import jitter
    from benches.deck import BenchError
    monkeypatch.setenv("JEWIL_JITTER_AT", text)
    with pytest.raises(BenchError):
        jitter.jitter_mode()
