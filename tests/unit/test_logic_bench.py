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
