"""Bench logic: jw_ctrl's cases around the model in cocotb on Icarus, and the Icarus reset test."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ET
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("jw_track.sv", "jw_count.sv", "jw_window.sv", "jw_lock.sv",
                                        "jw_regs.sv", "jw_seq.sv", "jw_ctrl.sv")]
TB_RESET = ROOT / "tests" / "rtl" / "tb_reset.sv"
CASES_MODULE = "tests.logic.test_jw_ctrl"
MISSES = ROOT / "tests" / "logic" / "misses.toml"
TOOLS = ("iverilog", "vvp")
CASE_TIMEOUT_S = 1800


class LogicError(RuntimeError):
    """The bench could not run or read its cases."""


def read_misses(path=MISSES):
    """{case: reason} of the listed misses; an entry without a reason fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"listed misses: {error}") from None
    misses = {}
    for entry in data.get("miss", []):
        case, reason = entry.get("case"), entry.get("reason")
        if not isinstance(case, str) or not isinstance(reason, str) or not reason.strip():
            raise LogicError(f"listed misses: an entry needs a case and a reason, got {entry!r}")
        misses[case] = reason
    return misses


def read_results(path):
    """{case: passed} from cocotb's results file; a case without a verdict fails the reading."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as error:
        raise LogicError(f"cocotb results: {error}") from None
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError("cocotb results: a test case without a name")
        if name in results:
            raise LogicError(f"cocotb results: case {name} reported twice")
        # a skipped case proves nothing, so it counts as failed
        results[name] = not any(child.tag in ("failure", "error", "skipped") for child in case)
    if not results:
        raise LogicError("cocotb results: no test case")
    return results


def tally(results, misses):
    """(cases, unlisted failures, listed misses that failed, listed misses that passed)."""
    failed = sorted(name for name, ok in results.items() if not ok)
    unlisted = [name for name in failed if name not in misses]
    listed = [name for name in failed if name in misses]
    passed_misses = sorted(name for name in misses if results.get(name))
    return len(results), unlisted, listed, passed_misses


def reset_unknown(out):
    """Outputs the reset test found unknown or unsafe; a run without its DONE line fails."""
    done = re.findall(r"^DONE reset level \d+ errors=(\d+)$", out, re.M)
    if len(done) != 1:
        raise LogicError("reset test: no DONE line")
    fails = [line for line in out.splitlines() if line.startswith("FAIL")]
    if int(done[0]) != len(fails):
        raise LogicError(f"reset test: DONE says {done[0]} errors, {len(fails)} FAIL lines")
    return len(fails)


def _tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"{', '.join(missing)} not on PATH: the logic cannot be simulated")


def _reset_test(build):
    total = 0
    for level in (0, 1):
        vvp = build / f"tb_reset_{level}.vvp"
        compile_ = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", f"-Ptb_reset.LEVEL={level}", "-o",
                                   str(vvp), *map(str, RTL), str(TB_RESET)], capture_output=True, text=True)
        if compile_.returncode != 0 or (compile_.stdout + compile_.stderr).strip():
            raise LogicError(f"reset test does not compile:\n{compile_.stdout}{compile_.stderr}")
        run = subprocess.run(["vvp", "-n", str(vvp)], cwd=build, capture_output=True, text=True, timeout=600)
        if run.returncode != 0:
            raise LogicError(f"reset test exits {run.returncode}:\n{run.stderr}")
        print(run.stdout.strip())
        total += reset_unknown(run.stdout)
    return total


def _cases(build):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="jw_ctrl", build_dir=build, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True)
    results = build / "results.xml"
    figures = build / "figures.json"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)
    # the cases' module is found from the project's root, which the runner passes on as PYTHONPATH
    runner.test(hdl_toplevel="jw_ctrl", test_module=CASES_MODULE, build_dir=build, test_dir=build,
                results_xml=str(results), seed=1,
                extra_env={"JEWIL_LOGIC_FIGURES": str(figures), "COCOTB_RANDOM_SEED": "1"})
    if not results.is_file():
        raise LogicError("cocotb wrote no results file")
    recorded = json.loads(figures.read_text()) if figures.is_file() else {}
    return read_results(results), recorded


def ring_file(params, corner, temp_c, path):
    """The blocks bench's fitted parameters in model/corners.toml's form, for the cold starts."""
    from model.corners import render
    from model.fit import WakeCourse
    t_out_ps = 1e12 / params["f_null_hz"]
    wake = WakeCourse.fit(params["wake"])
    entry = {
        "temp_c": float(temp_c), "band": int(params["band"]), "null_fine": int(params["null_fine"]),
        "f_null_hz": float(params["f_null_hz"]), "lsb_ppm": float(params["lsb_ppm"]),
        "band_step_lsb": float(params["band_step_lsb"]),
        # cold starts run at the corner's own temperature
        "drift_hot_over_cold": 0.0,
        "prc_ui": [float(v) for v in params["prc_ui"]], "beta": float(params["beta"]),
        "sampler_offset_ps": float(params["sampler_offset_ui"]) * t_out_ps,
        "trim_step_ps": float(params["trim_step_ps"]), "trim_ref_code": int(params["trim_ref_code"]),
        "residual_ps": float(params["residual_ps"]),
        "divider_delay_ps": float(params["divider"]["delay_ps"]),
        "wake_first_edge_error_ui": float(wake.first_edge_error_ui),
        "wake_freq_error_ppm": [float(e) * 1e6 for e in wake.cycle_errors(3, 4.0)],
    }
    header = [f"# Written by the blocks bench at {corner} from its own block runs, for the cold starts."]
    Path(path).write_text(render({corner: entry}, f"blocks bench at {corner}", corners=(corner,), header=header))


def cold_starts(params, corner, temp_c, build):
    """Cold starts at N = 12..16 of jw_ctrl around the model fitted at this corner: how many
    calibrate and lock. Raises LogicError when the cases cannot run or be read."""
    from cocotb_tools.runner import get_runner
    _tools()
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    ring_file(params, corner, temp_c, build / "ring.toml")
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel="jw_ctrl", build_dir=build, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True)
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(hdl_toplevel="jw_ctrl", test_module=CASES_MODULE, build_dir=build, test_dir=build,
                test_filter=r"\.cold_start/n=", results_xml=str(results), seed=1,
                extra_env={"JEWIL_RING_FILE": str(build / "ring.toml"), "JEWIL_RING_CORNER": corner,
                           "COCOTB_RANDOM_SEED": "1"})
    found = read_results(results)
    if len(found) != 5:
        raise LogicError(f"cold starts: {len(found)} cases ran, not the five of N = 12..16")
    return sum(found.values())


def main():
    start = time.time()
    cpu_start = os.times()
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic"
    build.mkdir(parents=True, exist_ok=True)
    try:
        _tools()
        misses = read_misses()
        unknown = _reset_test(build)
        results, recorded = _cases(build)
        cases, unlisted, listed, passed_misses = tally(results, misses)
        if "cal_fail_flagged" not in recorded:
            raise LogicError("the case beyond the bank recorded no cal_fail_flagged")
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in sorted(results):
        print(f"case {name}: {'pass' if results[name] else 'FAIL'}")
    for name in listed:
        print(f"listed miss {name}: {misses[name]}")
    for name in passed_misses:
        print(f"listed miss {name} now passes: take it off tests/logic/misses.toml")
    for name in unlisted:
        print(f"unlisted failure {name}")
    cpu = os.times()
    used = (cpu.children_user + cpu.children_system + cpu.user + cpu.system
            - cpu_start.children_user - cpu_start.children_system - cpu_start.user - cpu_start.system)
    measure.print_figure("cases", cases)
    measure.print_figure("unlisted_failures", len(unlisted) + len(passed_misses))
    measure.print_figure("listed_misses", len(listed))
    measure.print_figure("cal_fail_flagged", int(recorded["cal_fail_flagged"]))
    measure.print_figure("reset_unknown", unknown)
    for name, value in sorted(recorded.items()):
        if name != "cal_fail_flagged":
            measure.print_figure(name, value)
    measure.print_figure("core_minutes", used / 60)
    measure.print_figure("wall_minutes", (time.time() - start) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
