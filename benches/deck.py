"""The core's deck, shared by every bench: corner, kit cells, supplies, reference, loads and runs."""
import concurrent.futures
import dataclasses
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from . import kit, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]

FREF = 250e6
T_REF = 1 / FREF
N_DIV = 16
FINE_BITS, BAND_BITS = 11, 5
FINE_MAX = 2**FINE_BITS - 1
BAND_MAX = 2**BAND_BITS - 1
# trap's maximum step: 83 steps a 4 GHz cycle at tt and ss; at ff the sampler regenerates so fast that
# trap stopped with "timestep too small" at 3 ps and 2.5 ps (it ran at 2 and 1 ps)
TSTEPS = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}
VDDR_START = {"tt": 0.63, "ss": 0.60, "ff": 0.66}  # the ring supply's first guess; each run measures it
KIT_CELLS = ["INVx1_ASAP7_75t_SL", "INVx2_ASAP7_75t_SL", "TIEHIx1_ASAP7_75t_SL", "TIELOx1_ASAP7_75t_SL"]
FO4_CELL = "INVx1_ASAP7_75t_SL"  # four of these on each phase: four times the phase buffer's output stage
PHASE_NODES = [f"ph{k}" for k in range(8)]
REF_RISE = 30e-12  # the reference source's edges, before the two kit inverters sharpen them
D1_NODE = "xcore.xpulse.d1"  # the replica's middle tap: the boundary between the UP and DN halves


class BenchError(RuntimeError):
    """A simulation failed, aborted or gave nothing to measure: the bench fails."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path

    @classmethod
    def from_env(cls):
        try:
            env = os.environ
            return cls(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                       pathlib.Path(env["SIGNOFF_HEADER"]), pathlib.Path(env["SIGNOFF_NETLIST"]),
                       pathlib.Path(env["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


class Deck:
    """The whole core on transistors with its loads, and the runs made of it."""

    def __init__(self, corner):
        self.c = corner
        if corner.name not in TSTEPS:
            raise BenchError(f"no time step is set for corner {corner.name}")
        self.tstep = TSTEPS[corner.name]
        self.kit = corner.folder / "kit_cells.sp"
        # the kit's extracted cells: its schematic ones (no parasitic capacitance on their nodes)
        # stopped trap with "timestep too small" on the reference driver's nodes in the first ns
        self.kit.write_text(kit.cells_text(KIT_CELLS, extracted=True))

    def common(self, title):
        c = self.c
        return [f"* {title} at {c.name}",
                f".include {c.header}",
                f".include {c.netlist}",
                f".include {ROOT}/analog/top/jw_ring.sp",
                f".include {ROOT}/analog/top/jw_core.sp",
                f".include {self.kit}",
                ".option method=trap klu",  # KLU: three times the sparse solver's speed on this deck
                # the IP's supply; the FO4 loads and the bench's drivers each on a supply of their own
                "Vdd vdd 0 {vdd}",
                "Vload vddl 0 {vdd}",
                "Vdrv vddd 0 {vdd}"]

    def reference(self, t0):
        """250 MHz into the core's REF through two kit inverters (real edges, real source impedance)."""
        return [f"Vref refgen 0 pulse(0 {{vdd}} {t0:.6e} {REF_RISE:.3e} {REF_RISE:.3e} "
                f"{T_REF / 2 - REF_RISE:.6e} {T_REF:.6e})",
                "Rref refgen refsrc 200",  # the source's own impedance (the ideal edge alone stopped trap at ff)
                "xrd1 0 vddd refsrc refb INVx1_ASAP7_75t_SL",
                "xrd2 0 vddd refb ref INVx2_ASAP7_75t_SL"]

    def core(self, cosim_inputs, band=None, fine=None, injen=None, n_div=N_DIV):
        """The core with its loads. Static codes (band, fine, injen given) come from one kit tie-high
        and one tie-low cell; otherwise the nodes b0.., f0.., injen are the logic's, through its bridge."""
        if band is None:
            codes = ([f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)], "injen")
        else:
            codes = (["tie_hi" if b else "tie_lo" for b in bits(band, BAND_BITS) + bits(fine, FINE_BITS)],
                     "tie_hi" if injen else "tie_lo")
        ports = ["vdd", "0", "ref", codes[1], "tie_hi", "tie_hi", "tie_hi", *codes[0],
                 *["tie_hi" if b else "tie_lo" for b in bits(n_div, 5)], *PHASE_NODES,
                 "clkref", "bblate", "divout"]  # ARM, OE and DIVRSTB held high
        lines = ["xcore " + " ".join(ports) + " jw_core",
                 "xtie_hi 0 vddd tie_hi TIEHIx1_ASAP7_75t_SL",
                 "xtie_lo 0 vddd tie_lo TIELOx1_ASAP7_75t_SL"]
        for ph in PHASE_NODES:  # fanout of four on each phase, on its own supply
            lines += [f"xfo4_{ph}_{j} 0 vddl {ph} fo4_{ph}_{j} {FO4_CELL}" for j in range(4)]
        # the logic's inputs from the core, each into a kit inverter as the logic's pins would be
        lines += ["xlin_div 0 vddd divout div_logic INVx1_ASAP7_75t_SL"]
        if not cosim_inputs:  # otherwise the bridge's own kit inverters load these two nodes
            lines += ["xlin_bb 0 vddd bblate bb_logic INVx1_ASAP7_75t_SL",
                      "xlin_clk 0 vddd clkref clk_logic INVx1_ASAP7_75t_SL"]
        return lines

    def initial(self, vddr):
        """Ring nodes in one static state of the oscillation, the ring supply near its running level."""
        # the tie cells at their levels, and the pulse block's hold latch released (ARM is high
        # throughout these runs): without these the latch can start set and hold the ring stopped
        ic = {"xcore.vddr": vddr, "xcore.vddp": vddr, "tie_hi": self.c.vdd, "tie_lo": 0.0,
              "xcore.xpulse.rl": 0.0, "xcore.xpulse.rlb": self.c.vdd, "xcore.rel": 0.0}
        for k in range(4):
            p = 0.0 if k % 2 == 0 else vddr
            ic[f"xcore.rp{k}"], ic[f"xcore.rn{k}"] = p, vddr - p
        return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ic.items())

    def run(self, name, lines, stop, step, vectors):
        """Write and run one deck in a folder of its own; return its waveforms. A failed or aborted
        run raises."""
        folder = self.c.folder / name
        folder.mkdir(exist_ok=True)
        data = folder / "wave.txt"
        deck = folder / "deck.sp"
        deck.write_text("\n".join(lines + [
            # uic: the operating point of a ring held in a static state by .ic is fragile (gmin and
            # source stepping fail on some decks); every run starts from its .ic state instead
            f".tran {step:.3e} {stop:.6e} uic",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {data} " + " ".join(vectors),
            ".endc", ".end"]) + "\n")
        # signoff's start-up file (SPICE_USERINIT_DIR) loads the kit's OSDI device and sets one thread
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if done.returncode != 0:
            raise BenchError(f"ngspice exit code {done.returncode} in {folder}")
        try:
            measure.check_log(log)
            return measure.read_wrdata(data, list(vectors))
        except Exception as error:
            raise BenchError(f"{name}: {error}") from None


def parallel(jobs, workers=4):
    """Run independent simulations side by side (one ngspice thread each)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


def main(bench):
    """Run one bench function; print its cost; exit 1 when a simulation failed."""
    code = 0
    try:
        bench()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        code = 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return code
