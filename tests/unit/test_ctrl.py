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

CASES = dict(cal=0, fail_low=1, fail_high=2, acq_fail=3, hop=4, lol=5, standby=6, ndiv=7, regs=8,
             band_write=9, w_write=10, fine_off=11, dead=12, hop_top=13, hop_bottom=14,
             wake_standby=15, fail_standby=16, dead_phase=17, i_runs=18, stop_forced=19)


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
def test_reset_leaves_no_output_unknown_and_the_core_safe(tmp_path, level):
    out = _run(tmp_path, "tb_reset", TB_RESET, dict(LEVEL=level), _rtl_copy(tmp_path))
    errors, fails = _verdict(out)
    assert errors == 0 and not fails, "\n".join(fails)


def test_reset_test_catches_an_output_left_out_of_reset(tmp_path):
    patch = ("jw_ctrl.sv", "            out_en   <= 1'b0;\n            arm      <= 1'b0;\n",
             "            arm      <= 1'b0;\n")
    out = _run(tmp_path, "tb_reset", TB_RESET, dict(LEVEL=0), _rtl_copy(tmp_path, patch))
    errors, fails = _verdict(out)
    assert errors > 0 and any("unknown output" in ln for ln in fails)


def test_reset_test_catches_an_unsafe_reset_value(tmp_path):
    patch = ("jw_ctrl.sv", "            div_rst  <= 1'b1;\n", "            div_rst  <= 1'b0;\n")
    out = _run(tmp_path, "tb_reset", TB_RESET, dict(LEVEL=1), _rtl_copy(tmp_path, patch))
    errors, fails = _verdict(out)
    assert errors > 0 and any("unsafe output" in ln for ln in fails)


@pytest.mark.parametrize("patch", [
    ("jw_ctrl.sv", ".rst_n        (rst_rise_n),\n        .enable", ".rst_n        (rst_n),\n        .enable"),
    ("jw_ctrl.sv", ".rst_n         (rst_fall_n),\n        .inj_on", ".rst_n         (rst_n),\n        .inj_on")])
def test_reset_test_catches_a_release_without_its_synchroniser(tmp_path, patch):
    out = _run(tmp_path, "tb_reset", TB_RESET, dict(LEVEL=0), _rtl_copy(tmp_path, patch))
    errors, fails = _verdict(out)
    assert errors > 0 and any("FAIL reset" in ln for ln in fails)


# ---------------------------------------------------------------- calibration on the fake ring

@pytest.mark.parametrize("t0, nearer", [(160.0, "slow"), (159.2, "fast")])
def test_calibration_keeps_the_nearer_band_and_locks(tmp_path, t0, nearer):
    """At 160 ps the slow band of the bracketing pair (13, +0.1 %) is nearer than the fast one
    (12, -2.3 %); at 159.2 ps the fast one (13, -0.2 %) is nearer than the slow one (14, +2.2 %).
    Injection comes on within 0.4 % and within the acquisition gear's 16 LSB of the null, the band
    step counts 500 LSB within 10 %, and lock is claimed with fine within 3 LSB of the null."""
    out = _case(tmp_path, "cal", t0)
    errors, fails = _verdict(out)
    assert errors == 0 and not fails, "\n".join(fails)
    info = re.search(r"INFO band (\d+) fine (\d+) step (\d+) err (\S+)", out)
    assert info and abs(float(info.group(4))) < 0.004


def test_start_from_the_short_check_is_caught(tmp_path):
    """Without the long-window search the start code is the 256-cycle check's, 29 LSB off at 159.2 ps."""
    patch = ("jw_seq.sv", """                                    if (fine_kept != '0 && fine_kept != FINE_TOP)
                                        fine_main <= fine_kept;
""", "")
    errors, fails = _verdict(_case(tmp_path, "cal", 159.2, patch))
    assert errors > 0 and any("off the null at injection" in ln for ln in fails)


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


# ---------------------------------------------------------------- writes while locked, lock votes, band ends, standby

def test_band_write_while_locked_drops_outputs_until_a_new_claim(tmp_path):
    """BAND = band + 1 while locked at N = 16 puts the ring 2.4 % off: the outputs go off at once,
    stay off while the ring is unpulled, and come back on a new claim with fine within 3 LSB of
    the new band's null."""
    errors, fails = _verdict(_case(tmp_path, "band_write"))
    assert errors == 0 and not fails, "\n".join(fails)


def test_locked_state_without_a_claim_is_caught(tmp_path):
    patch = ("jw_seq.sv", "end else if (state == S_TRACK && claim) begin",
             "end else if (state == S_TRACK && locked) begin")
    errors, fails = _verdict(_case(tmp_path, "band_write", patch=patch))
    assert errors > 0 and any("not back in the locked state" in ln for ln in fails)


def test_w_write_while_locked_keeps_lock(tmp_path):
    """W 64 to 100 and back while locked: no loss of lock, the window in flight keeps its length."""
    errors, fails = _verdict(_case(tmp_path, "w_write"))
    assert errors == 0 and not fails, "\n".join(fails)


def test_window_judged_on_the_new_length_is_caught(tmp_path):
    patch = ("jw_ctrl.sv", ".len       (win_count_len),", ".len       (win_len),")
    errors, fails = _verdict(_case(tmp_path, "w_write", patch=patch))
    assert errors > 0 and any("lock kept through W writes" in ln for ln in fails)


def test_fine_written_off_is_not_claimed_until_the_votes_balance(tmp_path):
    """Fine written 1.2 % fast at N = 12 inside a 1.5 % hold range: the counts are exact within
    8000 cycles, and lock is claimed only once fine is within 3 LSB of the null."""
    out = _case(tmp_path, "fine_off")
    errors, fails = _verdict(out)
    assert errors == 0 and not fails, "\n".join(fails)
    info = re.search(r"INFO fine_off counts exact after (\d+) cycles, claim after (\d+)", out)
    assert info and int(info.group(2)) > 4 * int(info.group(1))


def test_claim_on_counts_alone_is_caught(tmp_path):
    patch = ("jw_lock.sv", "&& n_hist_next == 4'(HIST) && votes_ok) begin",
             "&& n_hist_next == 4'(HIST)) begin")
    errors, fails = _verdict(_case(tmp_path, "fine_off", patch=patch))
    assert errors > 0 and any("at the claim" in ln for ln in fails)


def test_one_sided_class_i_runs_block_a_claim(tmp_path):
    """Class I votes in runs of 48, balanced over the span: no claim until the runs are short."""
    errors, fails = _verdict(_case(tmp_path, "i_runs"))
    assert errors == 0 and not fails, "\n".join(fails)


def test_missing_run_cap_is_caught(tmp_path):
    patch = ("jw_lock.sv", "assign run_over = run_len > RUN_W'(I_RUN_MAX);", "assign run_over = 1'b0;")
    errors, fails = _verdict(_case(tmp_path, "i_runs", patch=patch))
    assert errors > 0 and any("one-sided class I runs" in ln for ln in fails)


def test_dead_injector_with_a_phase_sampler_is_not_claimed(tmp_path):
    errors, fails = _verdict(_case(tmp_path, "dead_phase"))
    assert errors == 0 and not fails, "\n".join(fails)


@pytest.mark.xfail(strict=True, reason="a free ring within about 1/(16 W) of N fref gives exact "
                   "counts over 16 windows, and random votes meet the vote condition and the run "
                   "cap, so a dead injector with a random sampler is still claimed (fine 11 LSB "
                   "off the null here)")
def test_dead_injector_with_a_random_sampler_is_not_claimed(tmp_path):
    errors, fails = _verdict(_case(tmp_path, "dead"))
    assert errors == 0 and not fails, "\n".join(fails)


@pytest.mark.parametrize("case", ["hop_top", "hop_bottom"])
def test_band_ends_measure_the_inner_step_and_hop(tmp_path, case):
    """Lock at band 31 with fine above mid-code (N = 12), or at band 0 below it (N = 16), then
    16 ps of drift towards the inner band: the step is measured on the inner neighbour and the
    band hops with lock kept."""
    out = _case(tmp_path, case)
    errors, fails = _verdict(out)
    assert errors == 0 and not fails, "\n".join(fails)
    assert int(re.search(r"INFO hops (\d+)", out).group(1)) >= 1


def test_band_end_without_a_neighbour_is_caught(tmp_path):
    patch = ("jw_seq.sv", "nb_up   = (fine_try >= FINE_MID) ? band_try != BAND_TOP : band_try == '0;",
             "nb_up   = fine_try >= FINE_MID;")
    errors, fails = _verdict(_case(tmp_path, "hop_top", patch=patch))
    assert errors > 0 and any("band step" in ln for ln in fails)


def test_standby_in_the_wake_blanking_sleeps_without_a_burst(tmp_path):
    """Standby written 4 cycles into the blanking: no output cycle, asleep again, STATUS reads
    locked 0 and clk_valid 0 while asleep, and the next wake comes back locked."""
    errors, fails = _verdict(_case(tmp_path, "wake_standby"))
    assert errors == 0 and not fails, "\n".join(fails)


def test_standby_ignored_in_the_blanking_is_caught(tmp_path):
    patch = ("jw_seq.sv", """                    if (standby) begin
                        go_sleep();
                    end else if (need_cal) begin""", """                    if (need_cal) begin""")
    errors, fails = _verdict(_case(tmp_path, "wake_standby", patch=patch))
    assert errors > 0 and any("2 cycles after a standby in the blanking" in ln for ln in fails)


def test_standby_after_cal_fail_sleeps_and_calibrates_at_the_wake(tmp_path):
    errors, fails = _verdict(_case(tmp_path, "fail_standby"))
    assert errors == 0 and not fails, "\n".join(fails)


def test_standby_with_a_dead_divider_forces_stop(tmp_path):
    """Standby with no div_out edge: STOP set from clk_ref after the wait, held, and released at the
    wake."""
    errors, fails = _verdict(_case(tmp_path, "stop_forced"))
    assert errors == 0 and not fails, "\n".join(fails)


def test_forced_stop_left_out_is_caught(tmp_path):
    patch = ("jw_ctrl.sv", "assign stop_load = stop_clr || stop_set;", "assign stop_load = stop_clr;")
    errors, fails = _verdict(_case(tmp_path, "stop_forced", patch=patch))
    assert errors > 0 and any("forced stop" in ln for ln in fails)
