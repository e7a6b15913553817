"""The ring, divider and sampler that drive the logic's cases, and the corner file's generator."""

import math

import pytest

from model import corners
from model.common import ModelError
from model.ring import DIVIDER_HIGH, Ring, RingParams


@pytest.fixture(scope="module")
def tt():
    return RingParams.load("tt")


def test_null_band_step_and_lsb_give_known_frequencies(tt):
    ring = Ring(tt, 16, noise_ps=0)
    assert ring.f_free(tt.band, tt.null_fine) == pytest.approx(tt.f_null_hz, rel=1e-12)
    # one band slower is band_step LSBs of period; 100 LSBs of fine is 100 LSBs
    assert ring.period_s(tt.band + 1, tt.null_fine) * tt.f_null_hz == pytest.approx(
        1 + tt.band_step_lsb * tt.lsb_ppm * 1e-6, rel=1e-9)
    assert ring.period_s(tt.band, tt.null_fine + 100) * tt.f_null_hz == pytest.approx(
        1 + 100 * tt.lsb_ppm * 1e-6, rel=1e-9)


def test_hot_ring_is_slower_by_the_drift(tt):
    ring = Ring(tt, 16, noise_ps=0)
    ring.temp_c = 0.0
    cold = ring.f_free(tt.band, tt.null_fine)
    ring.temp_c = 100.0
    hot = ring.f_free(tt.band, tt.null_fine)
    assert hot / cold - 1 == pytest.approx(tt.drift_hot_over_cold, rel=0.05)
    assert hot < cold


def test_slow_ring_grows_late_and_counts_short(tt):
    ring = Ring(tt, 16, noise_ps=0)
    f = ring.f_free(tt.band, tt.null_fine + 80)        # 1 % slow
    assert ring.slip_ui(f) == pytest.approx(16 * 0.01, rel=0.05)
    assert ring.count(tt.band, tt.null_fine + 80, 256) == pytest.approx(256 * (1 - 16 * 0.01 / 16), rel=1e-3)


def _free_run(ring, band, fine, windows, injected=False):
    ring.divider_release(0.0)
    rises = []
    for _ in range(windows):
        ring.window(band, fine, 128, injected, False)
        rises += [t for t, level in ring.div_edges() if level == 1]
    return rises


def test_divider_counts_the_ring_and_keeps_its_high_time(tt):
    ring = Ring(tt, 16, noise_ps=0)
    fine = tt.null_fine - 400                           # 5 % fast, injection off
    rises = _free_run(ring, tt.band, fine, 400)
    expected = 400 * ring.f_free(tt.band, fine) / (16 * 250e6)
    assert abs(len(rises) - expected) <= 1.5
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    # the map's slip N (N fref - f) / f departs from f by the error squared: 0.25 % at 5 %
    assert period == pytest.approx(16 / ring.f_free(tt.band, fine), rel=4e-3)
    assert DIVIDER_HIGH[16] == 8


def test_injection_pulls_and_a_skipped_window_does_not(tt):
    ring = Ring(tt, 16, noise_ps=0)
    ring.phi = ring.prc.zero + 0.2
    ring.window(tt.band, tt.null_fine, 128, False, False)
    skipped = ring.phi
    assert skipped == pytest.approx(ring.prc.zero + 0.2 + ring.slip_ui(tt.f_null_hz), abs=1e-9)
    for _ in range(200):
        ring.window(tt.band, tt.null_fine, 128, True, False)
    assert abs(ring.phi - ring.prc.zero) < 0.01


def test_sampler_decides_on_the_trimmed_balance(tt):
    ring = Ring(tt, 16, noise_ps=0)
    det = ring.detector
    ring.phi = det.balance(128) + 0.01
    assert ring.window(tt.band, tt.null_fine, 128, False, False) == 1
    ring.phi = det.balance(128) - 0.01
    assert ring.window(tt.band, tt.null_fine, 128, False, False) == 0
    # a later SCLK (trim up) needs a later ring to read late
    assert det.balance(160) > det.balance(128)


def test_stopped_ring_gives_no_edge_and_wakes_with_its_error(tt):
    ring = Ring(tt, 16, noise_ps=0)
    _free_run(ring, tt.band, tt.null_fine, 4, injected=True)
    ring.stop(ring.k * ring.t_ref)
    ring.window(tt.band, tt.null_fine, 128, True, False)
    assert ring.div_edges() == []
    ring.wake(170 / 360)
    assert ring.phi == pytest.approx(ring.prc.zero + 170 / 360)


def _logs(tmp_path, drop=None, garble=None):
    blocks = {key: 1.0 for key in corners.BLOCKS_KEYS + corners.PRC_KEYS}
    blocks.update(band=6, fine_null=948, f_null_ghz=4.0, fine_lsb_ppm=125.0, band_step_lsb=360.0,
                  trim_run_code=128, trim_needed_code=126, trim_range_ps=17.0, delta_ps=0.1)
    for corner in corners.CORNERS:
        for bench, figures in (("blocks", blocks), ("tuning", {"drift_pct": -11.0, "fmin_ghz": 1.7,
                                                              "fmax_ghz": 6.8})):
            names = [corner] if bench == "blocks" else [f"{corner}_temp_0", f"{corner}_temp_100"]
            for name in names:
                folder = tmp_path / bench / name
                folder.mkdir(parents=True)
                lines = [f"{k} = {'x1' if k == garble else v}" for k, v in figures.items() if k != drop]
                (folder / "command.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_generator_reads_the_logs_and_round_trips(tmp_path):
    run = _logs(tmp_path)
    params = {c: corners.corner_params(run, c) for c in corners.CORNERS}
    assert params["tt"]["drift_hot_over_cold"] == pytest.approx(-0.11)
    assert params["tt"]["trim_step_ps"] == pytest.approx(17.0 / 255)
    out = tmp_path / "corners.toml"
    out.write_text(corners.render(params, "test run"))
    assert RingParams.load("ss", out).band == 6
    assert out.read_text().startswith("# Generated by")


@pytest.mark.parametrize("drop, garble", [("beta", None), (None, "band_step_lsb")])
def test_generator_fails_on_a_missing_or_garbled_figure(tmp_path, drop, garble):
    run = _logs(tmp_path, drop=drop, garble=garble)
    with pytest.raises(ModelError):
        corners.corner_params(run, "tt")


def test_garbled_corner_file_fails(tmp_path):
    bad = tmp_path / "corners.toml"
    bad.write_text('run = "x"\n[tt]\nband = \n')
    with pytest.raises(ModelError):
        RingParams.load("tt", bad)
    with pytest.raises(ModelError):
        RingParams.load("tt", tmp_path / "none.toml")
