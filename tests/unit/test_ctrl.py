"""rtl/jw_ctrl.sv in Icarus: the reset test and directed cases around a behavioural ring.

The ring in tests/rtl/tb_ctrl.sv has a period linear in band and fine (6 ps a band, 0.012 ps a fine
LSB, 160 ps at band 0 and fine 0) and is pulled to N fref when injection is on and it runs within
0.45 % of it. A missing iverilog or vvp fails these tests. Planted bugs are patches applied to a copy
of rtl/ in pytest's tmp folder.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
RTL_DIR = REPO / "rtl"
RTL_NAMES = ("jw_track.sv", "jw_count.sv", "jw_window.sv", "jw_lock.sv", "jw_regs.sv", "jw_seq.sv",
             "jw_ctrl.sv")
TB_CTRL = REPO / "tests" / "rtl" / "tb_ctrl.sv"
TB_RESET = REPO / "tests" / "rtl" / "tb_reset.sv"

CASES = dict(cal=0, fail_low=1, fail_high=2, acq_fail=3, hop=4, lol=5, standby=6, ndiv=7, regs=8)


def _tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed: the logic cannot be simulated")


def _rtl_copy(tmp_path, patch=None):
    """rtl/ as it is, or a copy with one (file, old, new) replacement that must apply."""
    if patch is None:
        return [RTL_DIR / name for name in RTL_NAMES]
    src = tmp_path / "rtl"
    src.mkdir()
    name, old, new = patch
    for each in RTL_NAMES:
        text = (RTL_DIR / each).read_text()
        if each == name:
            assert text.count(old) == 1, f"the planted bug does not apply to {name}"
            text = (f"// Deliberate test bug: this copy of {name} has one planted change, made by a test of\n"
                    f"// jw_ctrl to show that the testbench catches it. It is not the product.\n"
                    + text.replace(old, new))
        (src / each).write_text(text)
    return [src / name for name in RTL_NAMES]


def _run(tmp_path, top, tb, params, sources, timeout=900):
    _tool("iverilog")
    _tool("vvp")
    vvp = tmp_path / f"{top}.vvp"
    args = [f"-P{top}.{key}={value}" for key, value in params.items()]
    res = subprocess.run(["iverilog", "-g2012", "-s", top, *args, "-o", str(vvp), *map(str, sources),
                          str(tb)], capture_output=True, text=True, timeout=120)
    assert res.returncode == 0 and not (res.stdout + res.stderr).strip(), res.stdout + res.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=timeout)
    assert run.returncode == 0, run.stderr
    return run.stdout


def _verdict(out):
    """(errors, FAIL lines) from a testbench's output; no DONE line is a failure of its own."""
    done = re.findall(r"^DONE .* errors=(\d+)$", out, re.M)
    assert len(done) == 1, f"the testbench did not finish:\n{out[-2000:]}"
    return int(done[0]), [ln for ln in out.splitlines() if ln.startswith("FAIL")]


def _case(tmp_path, case, t0=None, patch=None):
    params = dict(CASE=CASES[case])
    if t0 is not None:
        params["T0_PS"] = t0
    return _run(tmp_path, "tb_ctrl", TB_CTRL, params, _rtl_copy(tmp_path, patch))


# ---------------------------------------------------------------- reset

@pytest.mark.parametrize("level", [0, 1])
def test_reset_leaves_no_output_unknown(tmp_path, level):
    out = _run(tmp_path, "tb_reset", TB_RESET, dict(LEVEL=level), _rtl_copy(tmp_path))
    errors, fails = _verdict(out)
    assert errors == 0 and not fails, "\n".join(fails)


def test_reset_test_catches_an_output_left_out_of_reset(tmp_path):
    patch = ("jw_ctrl.sv", "            out_en   <= 1'b0;\n            arm      <= 1'b0;\n",
             "            arm      <= 1'b0;\n")
    out = _run(tmp_path, "tb_reset", TB_RESET, dict(LEVEL=0), _rtl_copy(tmp_path, patch))
    errors, fails = _verdict(out)
    assert errors > 0 and any("unknown output" in ln for ln in fails)


# ---------------------------------------------------------------- calibration on the fake ring

@pytest.mark.parametrize("t0, nearer", [(160.0, "slow"), (159.2, "fast")])
def test_calibration_keeps_the_nearer_band_and_locks(tmp_path, t0, nearer):
    """At 160 ps the slow band of the bracketing pair (13, +0.1 %) is nearer than the fast one
    (12, -2.3 %); at 159.2 ps the fast one (13, -0.2 %) is nearer than the slow one (14, +2.2 %).
    Injection comes on within 0.4 %, the band step counts 500 LSB within 10 %, and lock follows."""
    out = _case(tmp_path, "cal", t0)
    errors, fails = _verdict(out)
    assert errors == 0 and not fails, "\n".join(fails)
    info = re.search(r"INFO band (\d+) fine (\d+) step (\d+) err (\S+)", out)
    assert info and abs(float(info.group(4))) < 0.004


def test_band_search_that_always_keeps_the_fast_band_is_caught(tmp_path):
    patch = ("jw_seq.sv", "if (f_ok && (!s_ok || f_err <= s_err)) band_near = f_band;",
             "if (f_ok) band_near = f_band;")
    errors, fails = _verdict(_case(tmp_path, "cal", 160.0, patch))
    assert errors > 0 and any("nearest" in ln for ln in fails)


@pytest.mark.parametrize("case, t0", [("fail_low", 400.0), ("fail_high", 20.0)])
def test_target_beyond_the_bank_fails_calibration(tmp_path, case, t0):
    """Slower than the target at band 0 and fine 0, or faster at band 31 and fine 2047: cal_fail,
    no lock, injection and outputs off, the codes at that rail."""
    errors, fails = _verdict(_case(tmp_path, case, t0))
    assert errors == 0 and not fails, "\n".join(fails)


def test_two_failed_acquisitions_fail_calibration(tmp_path):
    """The ring runs 0.6 % off whenever injection is on, so no lock window set adds up."""
    errors, fails = _verdict(_case(tmp_path, "acq_fail"))
    assert errors == 0 and not fails, "\n".join(fails)


# ---------------------------------------------------------------- tracking, lock, standby

def test_band_hop_on_one_edge_keeps_lock(tmp_path):
    out = _case(tmp_path, "hop")
    errors, fails = _verdict(out)
    assert errors == 0 and not fails, "\n".join(fails)
    assert int(re.search(r"INFO hops (\d+)", out).group(1)) >= 1


def test_loss_of_lock_is_sticky_and_recalibrates(tmp_path):
    errors, fails = _verdict(_case(tmp_path, "lol"))
    assert errors == 0 and not fails, "\n".join(fails)


def test_standby_and_wake_order(tmp_path):
    out = _case(tmp_path, "standby")
    errors, fails = _verdict(out)
    assert errors == 0 and not fails, "\n".join(fails)


def test_n_div_written_in_standby_forces_calibration(tmp_path):
    errors, fails = _verdict(_case(tmp_path, "ndiv"))
    assert errors == 0 and not fails, "\n".join(fails)


# ---------------------------------------------------------------- registers and the Gray crossing

def test_register_range_checks(tmp_path):
    errors, fails = _verdict(_case(tmp_path, "regs"))
    assert errors == 0 and not fails, "\n".join(fails)


def test_register_check_missing_is_caught(tmp_path):
    patch = ("jw_regs.sv", "32'(w_ndiv) >= N_MIN && ", "")
    errors, fails = _verdict(_case(tmp_path, "regs", patch=patch))
    assert errors > 0 and any("n_div 11" in ln for ln in fails)


def test_binary_crossing_is_caught(tmp_path):
    """The count carried in plain binary: more than one bit changes on a div_out edge."""
    patch = ("jw_count.sv", "gray_div <= bin_next ^ (bin_next >> 1);", "gray_div <= bin_next;")
    errors, fails = _verdict(_case(tmp_path, "fail_low", 400.0, patch))
    assert errors > 0 and any("one Gray bit" in ln for ln in fails)
