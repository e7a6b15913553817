"""Bench flow: jw_ctrl through the stock OpenROAD flow on asap7, timed at the slow and fast corners."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 3600
UNIT_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3}


class FlowError(RuntimeError):
    """The flow did not run, or a report could not be read."""


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"timing report: {len(found)} lines of {what}, one expected")
    return found[0]


def _slack_ps(text, name, scale):
    value = _one(rf"^{name} (\S+)$", text, name)
    try:
        slack = float(value) * scale
    except ValueError:
        raise FlowError(f"timing report: {name} reads {value!r}") from None
    if not math.isfinite(slack):
        raise FlowError(f"timing report: {name} is {value}, so nothing was timed")
    return slack


def read_timing(text):
    """{corner, cells, setup_ps, hold_ps} from one corner's report of flow/timing.tcl."""
    unit = _one(r"^\s*time 1([fpn]s)\s*$", text, "the time unit")
    scale = UNIT_PS[unit]
    corner = _one(r"^corner (\S+)$", text, "corner")
    if corner not in CORNERS:
        raise FlowError(f"timing report: unknown corner {corner}")
    cells = int(_one(r"^cells (\d+)$", text, "cells"))
    return {"corner": corner, "cells": cells, "setup_ps": _slack_ps(text, "setup_slack", scale),
            "hold_ps": _slack_ps(text, "hold_slack", scale)}


def worst(reports):
    """The worst setup and hold slack over the corners' reports, which must be slow and fast once each."""
    corners = sorted(report["corner"] for report in reports)
    if corners != sorted(CORNERS):
        raise FlowError(f"timing reports cover {corners}, not {sorted(CORNERS)}")
    cells = {report["cells"] for report in reports}
    if len(cells) != 1:
        raise FlowError(f"the corners count different cells: {sorted(cells)}")
    setup = min(reports, key=lambda report: report["setup_ps"])
    hold = min(reports, key=lambda report: report["hold_ps"])
    return {"setup_ps": setup["setup_ps"], "setup_corner": setup["corner"], "hold_ps": hold["hold_ps"],
            "hold_corner": hold["corner"], "cells": cells.pop()}


def route_violations(text):
    """Violations left by the detailed router: its last count in the routing log."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("routing log: no count of violations")
    return int(counts[-1])


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{error}") from None


def run_flow(build, cores):
    env = dict(os.environ, NUM_CORES=str(cores))
    with open(build / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(build)], stdout=log, stderr=subprocess.STDOUT,
                              env=env, timeout=FLOW_TIMEOUT_S)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh exits {done.returncode}; see {build / 'flow.log'}")


def main():
    start = time.time()
    cpu_start = os.times()
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    build.mkdir(parents=True, exist_ok=True)
    cores = max(1, min(2, int(os.environ.get("JEWIL_CORES", "2"))))
    try:
        run_flow(build, cores)
        reports = [read_timing(_read(build / f"timing_{corner}.rpt")) for corner in CORNERS]
        figures = worst(reports)
        violations = route_violations(_read(build / "logs" / "asap7" / "jw_ctrl" / "base" / "5_2_route.log"))
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for report in reports:
        print(f"corner {report['corner']}: setup {report['setup_ps']:.1f} ps, hold {report['hold_ps']:.1f} ps")
    print(f"worst setup at {figures['setup_corner']}, worst hold at {figures['hold_corner']}")
    cpu = os.times()
    used = (cpu.children_user + cpu.children_system + cpu.user + cpu.system
            - cpu_start.children_user - cpu_start.children_system - cpu_start.user - cpu_start.system)
    measure.print_figure("setup_slack_ps", figures["setup_ps"])
    measure.print_figure("hold_slack_ps", figures["hold_ps"])
    measure.print_figure("route_violations", violations)
    measure.print_figure("cells", figures["cells"])
    measure.print_figure("core_minutes", used / 60)
    measure.print_figure("wall_minutes", (time.time() - start) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
