"""The logic bench's reading of cocotb's results, its listed misses and the reset test's output."""

import pytest

from benches.logic import LogicError, read_misses, read_results, reset_unknown, tally

XML = """<testsuites><testsuite name="all">
<testcase classname="tests.logic.test_jw_ctrl" name="cold_start/n=12" time="1"/>
<testcase classname="tests.logic.test_jw_ctrl" name="loss_of_lock" time="1"><failure message="x"/></testcase>
<testcase classname="tests.logic.test_jw_ctrl" name="ramp" time="1"><error message="crash"/></testcase>
<testcase classname="tests.logic.test_jw_ctrl" name="aperture" time="1"><failure/></testcase>
</testsuite></testsuites>"""


def test_results_and_tally_known_answer(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(XML)
    results = read_results(path)
    assert results == {"cold_start/n=12": True, "loss_of_lock": False, "ramp": False, "aperture": False}
    cases, unlisted, listed, passed = tally(results, {"aperture": "known", "cold_start/n=12": "old"})
    assert cases == 4
    assert unlisted == ["loss_of_lock", "ramp"]
    assert listed == ["aperture"]
    assert passed == ["cold_start/n=12"]


@pytest.mark.parametrize("text", ["<testsuites><testcase name=", "<testsuites></testsuites>",
                                  '<t><testcase name="a"/><testcase name="a"/></t>'])
def test_garbled_or_empty_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(LogicError):
        read_results(path)


def test_a_skipped_case_counts_as_failed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<t><testcase name="ramp"><skipped/></testcase><testcase name="reset"/></t>')
    assert read_results(path) == {"ramp": False, "reset": True}


def test_missing_results_fail(tmp_path):
    with pytest.raises(LogicError):
        read_results(tmp_path / "none.xml")


def test_reset_output_counts_its_fails():
    assert reset_unknown("DONE reset level 0 errors=0\n") == 0
    out = "FAIL unknown output band at 10\nFAIL unsafe output x at 20\nDONE reset level 1 errors=2\n"
    assert reset_unknown(out) == 2


@pytest.mark.parametrize("out", ["", "FAIL unknown output band\n", "FAIL a\nDONE reset level 0 errors=0\n"])
def test_reset_output_without_done_or_disagreeing_fails(out):
    with pytest.raises(LogicError):
        reset_unknown(out)


def test_misses_need_a_reason(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[miss]]\ncase = "a"\nreason = "why"\n')
    assert read_misses(good) == {"a": "why"}
    bad = tmp_path / "bad.toml"
    bad.write_text('[[miss]]\ncase = "a"\n')
    with pytest.raises(LogicError):
        read_misses(bad)
    with pytest.raises(LogicError):
        read_misses(tmp_path / "none.toml")


def test_the_committed_misses_read():
    assert all(reason for reason in read_misses().values())


def test_blocks_parameters_reach_the_ring_unchanged(tmp_path):
    from benches.logic import ring_file
    from model.ring import RingParams
    params = {"band": 6, "null_fine": 948, "f_null_hz": 4.0e9, "lsb_ppm": 125.0, "band_step_lsb": 360.0,
              "prc_ui": [0.01 * (j - 12) for j in range(24)], "beta": 0.9, "sampler_offset_ui": 0.002,
              "trim_step_ps": 0.07, "trim_ref_code": 128, "residual_ps": 0.2, "divider": {"delay_ps": 28.0},
              "wake": {"first_edge_error_ui": 0.02, "freq_error_ppm": [[0.0, 600.0], [12.0, 600.0]],
                       "vddr_after_release_v": 0.68, "standby_power_mw": 1.0}}
    ring_file(params, "ss", 100.0, tmp_path / "ring.toml")
    p = RingParams.load("ss", tmp_path / "ring.toml")
    assert (p.band, p.null_fine, p.trim_ref_code, p.temp_c) == (6, 948, 128, 100.0)
    assert p.sampler_offset_ps == pytest.approx(0.5)           # 0.002 of a 250 ps UI
    assert p.wake_freq_error_ppm == pytest.approx((600.0, 600.0, 600.0))
    assert p.drift_hot_over_cold == 0.0
