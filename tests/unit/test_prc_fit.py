"""The phase response's harmonic fit: kick and second-harmonic ratios and both roots."""

import math
import pathlib
import types

import numpy as np
import pytest

from model.common import ModelError
from model.jitter import EdgeNoise, RingNoise
from model.prc import PRC_POINTS, harmonic_fit

AMPLITUDE = 0.1


def table(constant=0.0, h2=0.0, h2_phase=0.0, h3=0.0):
    phases = np.arange(PRC_POINTS) / PRC_POINTS
    return list(AMPLITUDE * np.sin(2 * np.pi * phases) + constant
                + h2 * np.sin(4 * np.pi * phases + h2_phase) + h3 * np.cos(6 * np.pi * phases))


def test_constant_and_second_harmonic_known_answer():
    fit = harmonic_fit(table(constant=0.0135, h2=0.029, h2_phase=0.7, h3=0.004))
    assert fit.kick_ratio == pytest.approx(0.135, rel=0.01)
    assert fit.h2_ratio == pytest.approx(0.29, rel=0.01)
    assert fit.amplitudes[0] == pytest.approx(AMPLITUDE, rel=0.01)
    assert fit.amplitudes[2] == pytest.approx(0.004, rel=0.01)
    assert fit.rms_ui < 1e-12


def test_sine_has_no_kick_and_roots_half_a_cycle_apart():
    fit = harmonic_fit(table())
    assert abs(fit.kick_ratio) < 1e-6 and fit.h2_ratio < 1e-6
    assert fit.stable_root == pytest.approx(0.0, abs=1e-9)
    assert (fit.unstable_root - fit.stable_root) * 360 == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_sign_and_roots_known_answer(sign):
    """PRC = A sin(2 pi phi) + c: the stable root at asin(-c/A)/(2 pi), the unstable one half a UI
    on less twice that. A constant of the other sign gives the other sign of ratio and of shift."""
    constant = sign * 0.012
    fit = harmonic_fit(table(constant=constant))
    assert fit.kick_ratio == pytest.approx(sign * 0.12, rel=1e-6)
    shift = math.asin(-constant / AMPLITUDE) / (2 * math.pi)
    assert fit.stable_root == pytest.approx(shift, abs=1e-9)
    assert fit.unstable_root == pytest.approx(0.5 - shift, abs=1e-9)
    assert (fit.unstable_root - fit.stable_root) * 360 == pytest.approx(180 - 2 * shift * 360, abs=1e-6)


def test_shape_evaluates_the_fitted_series():
    values = table(constant=0.01, h2=0.02)
    fit = harmonic_fit(values)
    assert fit(np.arange(PRC_POINTS) / PRC_POINTS) == pytest.approx(values, abs=1e-12)
    assert fit.slope(0.0) == pytest.approx(2 * np.pi * (AMPLITUDE + 2 * 0.02), rel=1e-9)


@pytest.mark.parametrize("bad", [table()[:-1], table()[:5] + [math.nan] + table()[6:],
                                 table()[:3] + [math.inf] + table()[4:], ["x"] * PRC_POINTS])
def test_bad_table_fails(bad):
    with pytest.raises(ModelError):
        harmonic_fit(bad)


def test_response_with_no_unstable_root_fails():
    with pytest.raises(ModelError):
        harmonic_fit(table(constant=0.2))


# ---- the blocks bench's lines

class FakeDeck:
    def __init__(self, corner):
        self.c = corner
        self.cpu_seconds = {}


def blocks_lines(monkeypatch, capsys, values, cold_starts=None, made_here=True):
    from benches import blocks

    params = {
        "n_div": 16, "fref_hz": 250e6, "band": 5, "null_fine": 1024, "f_null_hz": 4e9,
        "prc_ui": values, "beta": (values[1] - values[-1]) * 12, "lsb_ppm": 103.0,
        "band_step_lsb": 180.0, "sampler_offset_ui": 0.0, "divider": {}, "edges": {},
        "wake": {"first_edge_error_ui": 0.08, "freq_error_ppm": [(0.0, 0.0)],
                 "vddr_after_release_v": 0.63, "standby_power_mw": 0.1},
        "trim_step_ps": 0.1, "trim_ref_code": 128, "residual_ps": 0.0}
    monkeypatch.setattr(blocks, "Deck", FakeDeck)
    corner = types.SimpleNamespace(name="tt", temp=27.0, folder=pathlib.Path("build"))
    monkeypatch.setattr(blocks.Corner, "from_env", classmethod(lambda cls: corner))
    null = {"band": 5, "null": 1024, "vddr": 0.68, "vddp": 0.675}
    monkeypatch.setattr(blocks, "null_and_block_runs", lambda deck: (null, params, {}, made_here))
    ring = RingNoise(white=1e-16, flicker=5e-11)
    pulse = EdgeNoise(white_var=(80e-15) ** 2, flicker=0.0)
    jitter_at = []

    def jitter_runs(deck, band, fine, vddr, vddp):
        jitter_at.append((band, fine, vddr, vddp))
        return ring, 0.2e-12, pulse, {"sampler_timing_fs": 200.0, "core_minutes_jitter_ring": 1.5}

    monkeypatch.setattr(blocks.jitter, "jitter_runs", jitter_runs)
    # the cold starts' own cases run in the logic bench; here only that their count is printed
    started = []
    monkeypatch.setattr(blocks.logic, "cold_starts", cold_starts or (
        lambda fitted, name, temp, build: started.append((fitted, name, temp)) or 4))
    blocks.blocks_mode()
    assert cold_starts or started == [(params, "tt", 27.0)]  # the ring's noise is not the model's
    assert jitter_at == [(5, 1024, 0.68, 0.675)]  # the null's codes and both supplies, in that order
    out = capsys.readouterr().out.splitlines()
    lines = dict(line.split(" = ") for line in out if not line.startswith("note:"))
    return {name: float(value) for name, value in lines.items()}


def test_blocks_prints_the_fit_and_the_relock(monkeypatch, capsys):
    values = table(constant=-0.0135, h2=0.029)
    fit = harmonic_fit(values)
    lines = blocks_lines(monkeypatch, capsys, values)
    assert lines["prc_kick_ratio"] == pytest.approx(-0.135, rel=0.01)
    assert lines["prc_h2_ratio"] == pytest.approx(0.29, rel=0.01)
    assert 0 < lines["prc_stable_root_deg"] == pytest.approx(fit.stable_root * 360, abs=1e-3)
    unstable = fit.unstable_root * 360
    assert lines["prc_unstable_root_deg"] == pytest.approx(unstable, abs=1e-3)
    # no error after wake: the model's root is the table's, linear between its points
    assert lines["prc_unstable_root_wake_deg"] == pytest.approx(unstable, abs=2.0)
    assert lines["relock_blanking_cycles"] * 4.0 >= lines["relock_ns"] > 0
    # the lean puts the root inside the span, so its sides count in the worst
    assert lines["relock_roots_in_span"] == 1
    assert lines["relock_ns"] >= lines["relock_root_side_ns"] > 0
    # the skip-referenced filter's tracking gear, one vote a skip period
    assert 0.1 < lines["track_bw_mhz"] < 2.0
    # the jitter's sources with a noiseless reference, their shares, and the stated reference beside
    sources = ("ring", "pulse_path", "dither", "sampler")
    assert all(lines[f"jitter_{name}_ps"] >= 0 for name in sources)
    assert lines["jitter_ring_ps"] > 0 and lines["jitter_dither_ps"] > 0
    assert lines["jitter_pulse_path_ps"] == pytest.approx(0.08 * math.sqrt(0.905 / 1.095), rel=0.1)
    assert sum(lines[f"jitter_{name}_share_pct"] for name in sources) == pytest.approx(100.0)
    total = math.sqrt(sum(lines[f"jitter_{name}_ps"] ** 2 for name in sources))
    assert lines["jitter_ps"] == pytest.approx(total, rel=1e-4)
    assert lines["jitter_ref_ps"] == pytest.approx(math.hypot(total, lines["jitter_reference_profile_ps"]), rel=1e-4)
    assert "jitter_measured_ps" not in lines
    assert lines["jitter_sampler_timing_fs"] == 200.0 and lines["core_minutes_jitter_ring"] == 1.5
    assert lines["cal_locked"] == 4
    assert lines["core_minutes_null"] == 0 and "core_minutes_cold_starts" in lines


def test_blocks_prints_no_cost_of_runs_made_by_the_loop_bench(monkeypatch, capsys):
    lines = blocks_lines(monkeypatch, capsys, table(constant=-0.0135, h2=0.029), made_here=False)
    made = [name for name in lines if name.startswith("core_minutes_")
            and not name.startswith(("core_minutes_cold_starts", "core_minutes_jitter"))]
    assert made == [] and "core_minutes_cold_starts" in lines
    assert lines["relock_ns"] > 0


def test_blocks_with_a_bad_table_fails(monkeypatch, capsys):
    from benches.deck import BenchError

    with pytest.raises(BenchError):
        blocks_lines(monkeypatch, capsys, table()[:5] + [math.nan] + table()[6:])


def test_blocks_fails_when_the_cold_starts_cannot_run(monkeypatch, capsys):
    from benches import blocks
    from benches.deck import BenchError

    def broken(*args):
        raise blocks.logic.LogicError("cold starts: 3 cases ran, not the five of N = 12..16")

    with pytest.raises(BenchError, match="cold starts"):
        blocks_lines(monkeypatch, capsys, table(constant=-0.0135, h2=0.029), cold_starts=broken)
