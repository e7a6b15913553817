"""The tracking filter's RTL inside an ngspice deck: d_cosim on Icarus, bridged through kit inverters.

    compile(run_dir, preset_band, preset_fine, acq_s, ...)             -> run_dir/jw_loop.vvp
    lines(vvp, clk, bb, band_nodes, fine_nodes, injen, vdd, vss, trim_nodes=...) -> SPICE lines
    read_trace(text)                                                   -> the JWTRACE lines as dicts

The kit inverters' subcircuits come from benches/kit.py (cells_text([INV_IN, INV_OUT])).

Signal path (benches/tb/jw_loop_top.sv says the same): one kit inverter into the logic, two out of
it, so that the analog nodes carry the true code and read all zeros before the logic's first values:

    clk, bb  -> INVx1_ASAP7_75t_SL -> adc_bridge -> d_cosim dig_in_n = ~{bb_late, clk_ref}
    d_cosim dig_out = {inj_en, trim[7:0], band[4:0], fine[10:0]} -> dac_bridge -> INVx1 -> INVx2 -> node

ivlng maps a vector MSB first, so the d_cosim node lists are written in the vectors' order.
Every XSPICE element has its delays set here: XSPICE's default is 1 ns.
"""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
RTL_FILES = (REPO / "rtl" / "jw_track.sv", REPO / "benches" / "tb" / "jw_loop_top.sv")
TOP = "jw_loop_top"
VVP_NAME = "jw_loop.vvp"
CFG_NAME = "jw_loop_cfg.svh"

BAND_W = 5
FINE_W = 11
TRIM_W = 8
K_MAX = 64             # skip period; jw_track refuses K < 3
OFS_ACQ_MAX = 7        # binary-search periods of the offset loop (steps 64 .. 1)
SHIFT_MAX = 7          # cfg_shift_* are 3 bits wide (clamped to FRAC_W = 6 in the filter)
DEC_MAX = 16           # M = 1..16 (cfg_dec is 4 bits, M - 1)

INV_IN = "INVx1_ASAP7_75t_SL"    # analog -> adc_bridge: the smallest load on the analog node
INV_OUT = "INVx2_ASAP7_75t_SL"   # dac_bridge -> analog: drives a bank's switch gates

# Bridge timing (seconds). A few ps: well below the 2 ns from the window to the code change,
# and far from XSPICE's 1 ns default.
ADC_DELAY = 2e-12
COSIM_DELAY = 2e-12
DAC_EDGE = 5e-12


class CosimError(RuntimeError):
    """A compile or netlist step that did not succeed."""


def _check_int(name: str, value: int, lo: int, hi: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise CosimError(f"{name} must be an integer, got {value!r}")
    if not lo <= value <= hi:
        raise CosimError(f"{name} = {value} is outside {lo}..{hi}")
    return value


def write_config(run_dir, preset_band: int, preset_fine: int, acq_s: int,
                 shift_acq: int = 0, shift_trk: int = 4, dec_m: int = 1, preset_trim: int = 128,
                 skip_phase: int = 0, k: int = 8, ofs_acq: int = OFS_ACQ_MAX, load_edge: int = -1,
                 load_fine: int = 0, load_skip: int = 0) -> Path:
    """Write the include that configures jw_loop_top; returns its path.

    acq_s counts the tracking loop's class S decisions in the acquisition gear; ofs_acq is the
    offset loop's binary-search length in skip periods, after which the tracking loop joins.
    load_edge >= 0 writes fine = load_fine and the skip count load_skip at that decision edge.
    """
    _check_int("preset_band", preset_band, 0, 2**BAND_W - 1)
    _check_int("preset_fine", preset_fine, 0, 2**FINE_W - 1)
    _check_int("acq_s", acq_s, 0, 2**16 - 1)
    _check_int("shift_acq", shift_acq, 0, SHIFT_MAX)
    _check_int("shift_trk", shift_trk, 0, SHIFT_MAX)
    _check_int("dec_m", dec_m, 1, DEC_MAX)
    _check_int("preset_trim", preset_trim, 0, 2**TRIM_W - 1)
    _check_int("k", k, 3, K_MAX)
    _check_int("skip_phase", skip_phase, 0, k - 1)
    _check_int("ofs_acq", ofs_acq, 0, OFS_ACQ_MAX)
    _check_int("load_edge", load_edge, -1, 2**16 - 2)
    _check_int("load_fine", load_fine, 0, 2**FINE_W - 1)
    _check_int("load_skip", load_skip, 0, k - 1)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cfg = run_dir / CFG_NAME
    cfg.write_text(
        "`timescale 1ps / 1ps\n"
        f"`define JW_PRESET_BAND {preset_band}\n"
        f"`define JW_PRESET_FINE {preset_fine}\n"
        f"`define JW_PRESET_TRIM {preset_trim}\n"
        f"`define JW_SKIP_PHASE {skip_phase}\n"
        f"`define JW_K {k}\n"
        f"`define JW_OFS_ACQ {ofs_acq}\n"
        f"`define JW_ACQ_S {acq_s}\n"
        f"`define JW_SHIFT_ACQ {shift_acq}\n"
        f"`define JW_SHIFT_TRK {shift_trk}\n"
        f"`define JW_DEC {dec_m - 1}\n"
        f"`define JW_LOAD_EDGE {load_edge}\n"
        f"`define JW_LOAD_FINE {load_fine}\n"
        f"`define JW_LOAD_SKIP {load_skip}\n")
    return cfg


def compile(run_dir, preset_band: int, preset_fine: int, acq_s: int,
            shift_acq: int = 0, shift_trk: int = 4, dec_m: int = 1, preset_trim: int = 128,
            skip_phase: int = 0, k: int = 8, ofs_acq: int = OFS_ACQ_MAX, load_edge: int = -1,
            load_fine: int = 0, load_skip: int = 0, sources=RTL_FILES, iverilog: str = "iverilog") -> Path:
    """Build run_dir/jw_loop.vvp with Icarus (configuration as write_config). Any diagnostic from
    iverilog is a failure."""
    cfg = write_config(run_dir, preset_band, preset_fine, acq_s, shift_acq, shift_trk, dec_m,
                       preset_trim, skip_phase, k, ofs_acq, load_edge, load_fine, load_skip)
    vvp = Path(run_dir) / VVP_NAME
    if vvp.exists():
        vvp.unlink()
    for src in sources:
        if not Path(src).is_file():
            raise CosimError(f"missing source {src}")
    cmd = [iverilog, "-g2012", "-s", TOP, "-o", str(vvp), str(cfg), *map(str, sources)]
    try:
        res = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise CosimError(f"iverilog did not run: {exc}") from exc
    diag = (res.stdout + res.stderr).strip()
    if res.returncode != 0 or diag:
        raise CosimError(f"iverilog failed (exit {res.returncode}):\n{diag}")
    if not vvp.is_file():
        raise CosimError(f"iverilog wrote no {vvp}")
    return vvp


def _pin(node: str, vss: str) -> str:
    """An XSPICE analog port: single-ended to ground, or differential to a vss that is not ground."""
    return node if vss in ("0", "gnd") else f"%vd({node} {vss})"


def lines(vvp_path, clk_node: str, bb_node: str, band_nodes, fine_nodes, injen_node: str,
          vdd_node: str, vss_node: str, vdd: str = "vdd", prefix: str = "cs",
          relative: bool = False, trim_nodes=None) -> list[str]:
    """SPICE lines that place the RTL between the analog nodes.

    band_nodes, fine_nodes and trim_nodes are bit 0 first (B0..B4, F0..F10, T0..T7, as the
    ports of jw_core). trim_nodes = None drives the trim into the bridge's own nodes <prefix>_t0..7,
    for a core that has no trim ports yet.
    vdd is the supply's value as a deck expression (the deck's .param vdd).
    relative = True names the .vvp by its bare file name, for a deck that runs in its folder.
    """
    band_nodes = list(band_nodes)
    fine_nodes = list(fine_nodes)
    trim_nodes = ([f"{prefix}_t{i}" for i in range(TRIM_W)] if trim_nodes is None
                  else list(trim_nodes))
    if len(band_nodes) != BAND_W or len(fine_nodes) != FINE_W or len(trim_nodes) != TRIM_W:
        raise CosimError(f"need {BAND_W} band, {FINE_W} fine and {TRIM_W} trim nodes, got "
                         f"{len(band_nodes)}, {len(fine_nodes)} and {len(trim_nodes)}")
    vvp = Path(vvp_path)
    if not vvp.is_file():
        raise CosimError(f"no compiled logic at {vvp}")
    sim_path = str(vvp.resolve())
    if relative:
        # The deck runs in the .vvp's folder: a bare name survives ngspice's lowercasing of the
        # .model line wherever the run folder lies.
        sim_path = "./" + vvp.name
    # ngspice lowercases .model lines: a path with capitals would name another file.
    if sim_path != sim_path.lower() or re.search(r'[\s"\[\]]', sim_path):
        raise CosimError(f"d_cosim path {sim_path} must be lowercase with no blanks, quotes "
                         "or brackets (ngspice lowercases its .model lines)")
    p = prefix
    out = [f"* ---- tracking filter RTL through d_cosim (Icarus): {TOP}, rtl/jw_track.sv ----"]

    # Inputs, in the order of dig_in_n: bb_late first, clk_ref second.
    ins = [("bb", bb_node), ("clk", clk_node)]
    for tag, node in ins:
        out.append(f"X{p}_i{tag} {vss_node} {vdd_node} {node} {p}_{tag}_b {INV_IN}"
                   f"   $ 1x kit inverter: light load on the analog node")
    adc_in = " ".join(_pin(f"{p}_{tag}_b", vss_node) for tag, _ in ins)
    adc_out = " ".join(f"{p}_d{tag}_n" for tag, _ in ins)
    out.append(f"A{p}_adc [{adc_in}] [{adc_out}] {p}_adc")
    out.append(f".model {p}_adc adc_bridge in_low={{0.3*{vdd}}} in_high={{0.7*{vdd}}} "
               f"rise_delay={ADC_DELAY:g} fall_delay={ADC_DELAY:g}")

    # Outputs, in the order of dig_out: inj_en, trim[7]..trim[0], band[4]..band[0], fine[10]..fine[0].
    outs = [("inj", injen_node)]
    outs += [(f"t{i}", trim_nodes[i]) for i in reversed(range(TRIM_W))]
    outs += [(f"b{i}", band_nodes[i]) for i in reversed(range(BAND_W))]
    outs += [(f"f{i}", fine_nodes[i]) for i in reversed(range(FINE_W))]
    dig_out = " ".join(f"{p}_d{tag}_n" for tag, _ in outs)
    out.append(f"A{p}_dut [{adc_out}] [{dig_out}] {p}_dut")
    out.append(f'.model {p}_dut d_cosim simulation="ivlng" sim_args=["{sim_path}"] '
               f"delay={COSIM_DELAY:g}")
    dac_out = " ".join(_pin(f"{p}_{tag}_n", vss_node) for tag, _ in outs)
    out.append(f"A{p}_dac [{dig_out}] [{dac_out}] {p}_dac")
    out.append(f".model {p}_dac dac_bridge out_low=0 out_high={{{vdd}}} out_undef={{0.5*{vdd}}} "
               f"input_load=1e-15 t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g}")
    for tag, node in outs:
        out.append(f"X{p}_a{tag} {vss_node} {vdd_node} {p}_{tag}_n {p}_{tag}_b {INV_IN}"
                   f"   $ 1x kit inverter: restores the true code")
        out.append(f"X{p}_o{tag} {vss_node} {vdd_node} {p}_{tag}_b {node} {INV_OUT}"
                   f"   $ 2x kit inverter: real edges into the code line")
    return out


TRACE_RE = re.compile(r"^JWTRACE t=([0-9.]+) vote=([01]) cls=([SI-]) band=(\d+) fine=(\d+) "
                      r"trim=(\d+) inj=([01]) gear=([01])$")


def read_trace(text: str) -> list[dict]:
    """The JWTRACE lines of a run's output, as dicts (t in ns; cls 'S', 'I' or '-' when unused). A
    JWERROR line from the logic fails."""
    rows = []
    for ln in text.splitlines():
        ln = ln.strip()
        if ln.startswith("JWERROR"):
            raise CosimError(f"the logic reports: {ln[len('JWERROR'):].strip()}")
        if not ln.startswith("JWTRACE"):
            continue
        m = TRACE_RE.match(ln)
        if not m:
            raise CosimError(f"garbled trace line: {ln!r}")
        rows.append(dict(t=float(m[1]), vote=int(m[2]), cls=m[3], band=int(m[4]), fine=int(m[5]),
                         trim=int(m[6]), inj=int(m[7]), gear=int(m[8])))
    return rows
