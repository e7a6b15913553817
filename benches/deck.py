"""The core's deck, shared by every bench: corner, kit cells, supplies, reference, loads and runs."""
import concurrent.futures
import contextlib
import dataclasses
import io
import os
import pathlib
import re
import resource
import signal
import subprocess
import sys
import threading

import numpy as np

from . import kit, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]

FREF = 250e6
T_REF = 1 / FREF
N_DIV = 16
FINE_BITS, BAND_BITS = 11, 5
TRIM_BITS = 8
TRIM_MID = 2**(TRIM_BITS - 1)  # SCLK's trim code in every run whose codes are static
FINE_MAX = 2**FINE_BITS - 1
BAND_MAX = 2**BAND_BITS - 1
# trap's maximum step: 83 steps a 4 GHz cycle at tt and ss. At ff and 3 ps, runs still stop with
# "timestep too small" at a sampler decision, as SCLK rises, with every step cut after it
# refused as a singular matrix. Loading the ringing tap outputs did not remove the stop, and every
# such run went through at 2 ps, so ff takes 2 ps from the start and no run pays for a 3 ps attempt.
TSTEPS = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}
VDDR_START = {"tt": 0.68, "ss": 0.64, "ff": 0.71}  # the ring supply's first guess; each run measures it
VDDP_DROP = 4e-3  # the replica's supply under the ring's, first guess
KIT_CELLS = ["INVx1_ASAP7_75t_SL", "INVx2_ASAP7_75t_SL", "TIEHIx1_ASAP7_75t_SL", "TIELOx1_ASAP7_75t_SL"]
FO4_CELL = "INVx1_ASAP7_75t_SL"  # four of these on each phase: four times the phase buffer's output stage
PHASE_NODES = [f"ph{k}" for k in range(8)]
REF_RISE = 30e-12  # the reference source's edges, before the two kit inverters sharpen them
D1_NODE = "xcore.xpulse.d1"  # the replica's middle tap: the boundary between the UP and DN halves
# The ring decks hold stage 0's header and footer on with tie cells of their own. On the code bits'
# tie cells, the virtual rails' swing coupled through the footer's gate into the fine bits' switch
# gates, and bit 10's carry read 3.1 LSB at ff, 100 C, against 1.5 LSB with the gates on the rails.
STOP_TIES = ["xtie_stop 0 vddd stop TIELOx1_ASAP7_75t_SL", "xtie_stopb 0 vddd stopb TIEHIx1_ASAP7_75t_SL"]


TOO_SMALL = re.compile(r"timestep too small", re.I)
FINER = 2 / 3  # every step of a bench's second pass, against its own
RETRIED = []  # the runs that stopped with "timestep too small", as (name, step)


class BenchError(RuntimeError):
    """A simulation failed, aborted or gave nothing to measure: the bench fails."""


class Retry(RuntimeError):
    """A run stopped with "timestep too small": the pass ends and the bench starts again."""


class Pass:
    """One pass of a bench: the scale on every run's step, the steps taken, and the runs still
    going, which a run that stops the pass ends."""

    def __init__(self, scale=1.0):
        self.scale = scale
        self.steps = []  # (name, step) of every run started
        self.stopped = None  # why the pass ended
        self.live = set()
        self.lock = threading.Lock()

    def stop(self, reason):
        with self.lock:
            self.stopped = self.stopped or reason
            live = list(self.live)
        for process in live:
            with contextlib.suppress(ProcessLookupError):
                os.kill(process.pid, signal.SIGTERM)
        return Retry(self.stopped)

    def check(self):
        if self.stopped:
            raise Retry(self.stopped)


PASS = Pass()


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
        self.trim = TRIM_MID
        self.cpu_seconds = {}  # each run's ngspice CPU time, by run name
        self.steps = {}  # each run's time step, by run name (a retry's finer one)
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

    def core(self, cosim_inputs, band=None, fine=None, injen=None, n_div=N_DIV, arm="tie_hi", trim=None,
             rstb="tie_hi"):
        """The core with its loads. Static codes (band, fine, injen given) come from one kit tie-high
        and one tie-low cell, with the trim code `trim` (the deck's own when None); otherwise the nodes
        b0.., f0.., t0.., injen are the logic's, through its bridge."""
        if band is None:
            codes = ([f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)]
                     + [f"t{k}" for k in range(TRIM_BITS)], "injen")
        else:
            trim = self.trim if trim is None else trim
            codes = (["tie_hi" if b else "tie_lo"
                      for b in bits(band, BAND_BITS) + bits(fine, FINE_BITS) + bits(trim, TRIM_BITS)],
                     "tie_hi" if injen else "tie_lo")
        ports = ["vdd", "0", "ref", codes[1], arm, "tie_hi", rstb, *codes[0],
                 *["tie_hi" if b else "tie_lo" for b in bits(n_div, 5)], *PHASE_NODES,
                 "clkref", "bblate", "divout"]  # OE held high; ARM and DIVRSTB too unless a node is given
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

    def initial(self, vddr, vddp=None, band=None, fine=None):
        """Ring nodes in one static state of the oscillation, the supplies at their running levels.
        With the codes given, the replica rests as it does between reference edges, its off bank
        bits' mid nodes where their leakers hold them, and the ring's at their running levels."""
        # the tie cells at their levels, and the pulse block's hold latch released (ARM is high
        # throughout these runs): without these the latch can start set and hold the ring stopped
        vddp = vddr if vddp is None else vddp
        ic = {"xcore.vddr": vddr, "xcore.vddp": vddp, "tie_hi": self.c.vdd, "tie_lo": 0.0,
              "xcore.xpulse.rl": 0.0, "xcore.xpulse.rlb": self.c.vdd, "xcore.rel": 0.0,
              "xcore.relb": self.c.vdd}
        ring = {}
        for k in range(4):
            p = 0.0 if k % 2 == 0 else vddr
            ring[f"p{k}"], ring[f"n{k}"] = p, vddr - p
            ic[f"xcore.rp{k}"], ic[f"xcore.rn{k}"] = p, vddr - p
        if band is not None:
            cells = self.cells()
            replica = replica_rest(cells["jw_pulse"], vddp)
            ic.update({f"xcore.xpulse.{node}": value for node, value in replica.items()})
            codes = dict(zip([f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)],
                             bits(band, BAND_BITS) + bits(fine, FINE_BITS)))
            ic.update(bank_start(cells, "jw_ring", "xcore.xring", ring, codes, running=RING_RUNNING_START))
            ic.update(bank_start(cells, "jw_pulse", "xcore.xpulse", replica, codes))
        return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ic.items())

    def cells(self):
        """Each subcircuit's element lines, by name, from the corner's netlist and the parents."""
        text = self.c.netlist.read_text() + "\n" + (ROOT / "analog/top/jw_ring.sp").read_text()
        return subcircuits(text)

    def run(self, name, lines, stop, step, vectors):
        """Write and run one deck in a folder of its own at `step` times the pass's scale; return its
        waveforms. A failed or aborted run raises.

        Trap at 3 ps loses the sampler's regeneration now and then (the stop comes at a decision,
        where ngspice names the reference source's node), and the same deck runs through at a finer
        step. A run that stops with "timestep too small" ends the pass (Retry), and main() runs the
        whole bench again with every step at FINER of its own, so no figure mixes runs of two steps."""
        PASS.check()
        step = step * PASS.scale
        self.steps[name] = step
        with PASS.lock:
            PASS.steps.append((name, step))
        log = self._simulate(name, lines, stop, step, vectors)
        PASS.check()
        if TOO_SMALL.search(log):
            RETRIED.append((name, step))
            raise PASS.stop(f"run {name} stopped with timestep too small at {step * 1e12:.3f} ps")
        try:
            measure.check_log(log)
            return measure.read_wrdata(self.c.folder / name / "wave.txt", list(vectors))
        except Exception as error:
            raise BenchError(f"{name}: {error}") from None

    def _simulate(self, name, lines, stop, step, vectors):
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
        return self._ngspice(name, folder, deck)

    def analyse(self, name, lines):
        """Run a deck that carries its own .control block (an analysis other than the transient);
        return its folder once the log is clean."""
        PASS.check()
        folder = self.c.folder / name
        folder.mkdir(exist_ok=True)
        deck = folder / "deck.sp"
        deck.write_text("\n".join(lines + [".end"]) + "\n")
        log = self._ngspice(name, folder, deck)
        try:
            measure.check_log(log, min_rows=1)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
        return folder

    def _ngspice(self, name, folder, deck):
        # signoff's start-up file (SPICE_USERINIT_DIR) loads the kit's OSDI device and sets one thread
        with open(folder / "run.log", "w") as log_file:
            with PASS.lock:
                PASS.check()
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                           stderr=subprocess.STDOUT)
                PASS.live.add(process)
            try:
                _, status, usage = os.wait4(process.pid, 0)
                # reaped here for its CPU time: Popen is told, or it reports a live child when freed
                process.returncode = os.waitstatus_to_exitcode(status)
            finally:
                with PASS.lock:
                    PASS.live.discard(process)
        self.cpu_seconds[name] = self.cpu_seconds.get(name, 0.0) + usage.ru_utime + usage.ru_stime
        log = (folder / "run.log").read_text(errors="replace")
        code = os.waitstatus_to_exitcode(status)
        if code != 0 and not TOO_SMALL.search(log):
            PASS.check()
            raise BenchError(f"ngspice exit code {code} in {folder}")
        return log


def subcircuits(text):
    """{name: [element lines, lower case, comments and continuations folded]} of a SPICE text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    out, name = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            name, out[words[1]] = words[1], [" ".join(words)]
        elif words[0] == ".ends":
            name = None
        elif name:
            out[name].append(" ".join(words))
    return out


def bank_mids(cells, bank):
    """A bank cell's switched mid nodes: {mid: port index of the bit that switches it}. The
    switch is the device whose gate is a bit; the leaker's gate is on VDD."""
    ports = cells[bank][0].split()[2:]
    mids = {}
    for line in cells[bank][1:]:
        words = line.split()
        if words[0].startswith("n") and words[2] in ports and words[2] not in ("vdd", "vss", "node"):
            mids[words[1]] = ports.index(words[2])
    if not mids or "node" not in ports:
        raise BenchError(f"{bank}: no switched mid nodes or no NODE port")
    return mids


# The ring's off mid nodes start held (at their bank node's level). The running start cuts the kick
# at a fine code change twelvefold, but with it the ff residual run stopped at 2 ps, and the retry at
# 4/3 ps with its null took the ff blocks and loop benches past their time-outs (CI run of commit
# 8da4a86), so it stays off until that run is mended.
RING_RUNNING_START = False


def bank_start(cells, parent, path, nodes, codes, running=False):
    """.ic values of the switched-off bits' mid nodes in one parent.

    Held (running=False): each at its bank node's start, where its leaker holds it through a long
    standby. Started at 0 V under a node that starts high, the off switch conducts backwards once
    the node falls, and the ring runs fast while the mid node is pumped up.

    Running: each at its level in the running ring, whose top the leaker holds at the node's high
    level (the highest of `nodes`), so a mid node under a node that starts low starts (1 - r) of
    that level up, r = Cs / (Cs + the mid node's caps to VSS). Started at 0 V there instead, the
    mid node's swing sits on the off switch, and the leaker takes microseconds to lift it: the
    banks then differ around the ring and every change of the fine code kicks the ring's phase."""
    ic = {}
    banks = {bank: (bank_mids(cells, bank), cells[bank][0].split()[2:].index("node"))
             for bank in ("jw_cband", "jw_cfine")}
    ratios = {bank: mid_ratios(cells, bank) for bank in banks} if running else {}
    top = max(nodes.values()) if nodes else 0.0
    for line in cells[parent][1:]:
        words = line.split()
        if words[-1] not in banks:
            continue
        pins = words[1:-1]
        mids, node = banks[words[-1]]
        if pins[node] not in nodes:
            continue
        for mid, port in mids.items():
            pin = pins[port]
            if pin == "vss" or not codes.get(pin, 1):
                level = nodes[pins[node]]
                if running:
                    level = top - ratios[words[-1]][mid] * (top - level)
                ic[f"{path}.{words[0]}.{mid}"] = level
    return ic


def mid_ratios(cells, bank):
    """{mid: Cs / (Cs + caps from the mid node to VSS)} of a bank cell, from its capacitors
    (wire = cscale = 1; the switch's and leaker's junctions are left out)."""
    series, shunt = {}, {}
    for line in cells[bank][1:]:
        words = line.split()
        if not words[0].startswith("c"):
            continue
        value = re.fullmatch(r"\{?([0-9.]+)f(\*wire)?\*cscale\}?", words[3])
        if not value:
            raise BenchError(f"{bank}: can't read the capacitor {words[0]} = {words[3]}")
        ends = {words[1], words[2]}
        if "node" in ends and "vss" not in ends:
            series[(ends - {"node"}).pop()] = float(value[1])
        elif "vss" in ends and "node" not in ends:
            mid = (ends - {"vss"}).pop()
            shunt[mid] = shunt.get(mid, 0.0) + float(value[1])
    mids = bank_mids(cells, bank)
    if set(mids) - set(series):
        raise BenchError(f"{bank}: no series capacitor on {sorted(set(mids) - set(series))}")
    return {mid: series[mid] / (series[mid] + shunt.get(mid, 0.0)) for mid in mids}


def replica_rest(pulse, vddp):
    """The replica's stage nodes between reference edges (REF low): {node: volts}. The shaping
    stage takes RT low and RB high; each stage inverts both of its inputs."""
    level = {"rt": 0.0, "rb": vddp}
    for line in pulse[1:]:
        words = line.split()
        if words[-1] == "jw_stage" and words[1] == "vddp" and words[3] in level and words[4] in level:
            level[words[5]], level[words[6]] = vddp - level[words[3]], vddp - level[words[4]]
    if len(level) < 4:
        raise BenchError("the replica's stages were not found in jw_pulse")
    return {node: value for node, value in level.items() if node not in ("rt", "rb")}


REF_START_FREE = 1.0e-9
# Under uic the kit's devices start with no charge, so the first time step kicks the bias mirror's
# gate to about 0.9 V: the header turns off and VDDR sags 25 mV for 0.3 ns, which leaves VDDP about
# 2.5 mV low to recover with its 2 ns time constant. By 8 ns that has fallen to about 20 ppm of the
# ring's frequency, so the null's fine runs measure the reference cycle from 8 ns.
FREE_SETTLE = 8.0e-9
FREE_REF_START = 0.2e-9  # so that a reference edge falls just after FREE_SETTLE
FREE_STOP = FREE_REF_START + 3 * T_REF + REF_RISE + 0.3e-9
BAND_SETTLE, BAND_STOP = 1.5e-9, 3.5e-9  # the band runs only place the search
FREE_VECTORS = ["v(ph0)", "v(xcore.rp0)", "v(xcore.vddr)", "v(xcore.vddp)", "v(refsrc)", f"v({D1_NODE})"]


def free_run(deck, name, band, fine, vddr=None, stop=FREE_STOP, settle=FREE_SETTLE, min_edges=4,
             n_div=N_DIV, vddp=None):
    """Injection off: the free-running ring at one code, with the reference running, started from
    the supplies' and the banks' settled state. The frequency is the slope of phase 0's rising
    edges over whole reference cycles after `settle`; drift_ppm is the frequency of the window's
    second half against its first."""
    if vddr is None:
        vddr = VDDR_START.get(deck.c.name, 0.6)
    lines = (deck.common(f"free-running ring, band {band}, fine {fine}") + deck.reference(FREE_REF_START)
             + deck.core(False, band, fine, 0, n_div) + [deck.initial(vddr, vddp, band, fine)])
    w = deck.run(name, lines, stop, deck.tstep, FREE_VECTORS)
    t, half = w["time"], deck.c.vdd / 2
    ref = measure.edges(t, w["v(refsrc)"], half, rising=True)
    ref = ref[ref >= settle]
    rise = measure.edges(t, w["v(ph0)"], half, rising=True)
    start, end = (ref[0], ref[-1]) if len(ref) >= 2 else (settle, t[-1])
    rise = rise[(rise >= start) & (rise < end)]
    if len(rise) < min_edges:
        raise BenchError(f"{name}: the ring did not oscillate ({len(rise)} phase-0 edges after "
                         f"{start * 1e9:.2f} ns)")
    index = np.arange(len(rise))
    freq = 1 / np.polyfit(index, rise, 1)[0]
    drift = 0.0
    if len(rise) >= 8:
        first, second = (np.polyfit(index[part], rise[part], 1)[0]
                         for part in (slice(0, len(rise) // 2), slice(len(rise) // 2, None)))
        drift = (first / second - 1) * 1e6
    window = (t >= start) & (t < end)
    # the reference source to d1, the window's middle (the replica runs with injection off too)
    d1 = measure.edges(t, w[f"v({D1_NODE})"], half, rising=True)
    lags = [d - ref[np.searchsorted(ref, d) - 1] for d in d1 if len(ref) and d > ref[0]]
    return {"freq": freq, "lag": float(np.median(lags)) if lags else float("nan"),
            "vddr": float(np.mean(w["v(xcore.vddr)"][window])),
            "vddp": float(np.mean(w["v(xcore.vddp)"][window])), "drift_ppm": drift, "wave": w,
            "name": name, "band": band, "fine": fine}


def find_null(deck, n_div=N_DIV):
    """The band whose mid fine code runs nearest N * fref, then the fine code whose free run is on
    N * fref. Returns band, null, slope_hz_per_code (the bank's slope at the null), f_null_hz, vddr,
    vddp, lag (reference source to d1), drift_ppm (the worst of the fine runs) and every free run's
    frequency by (band, fine).

    The period is close to linear in both codes, so short runs place everything: the end bands at
    mid fine give the band's share of the period, the chosen band's end fine codes the fine code's
    share, and from these the band and a first fine code. Full runs then measure a pair of codes
    SLOPE_SPAN apart about that code, and the code their line gives, until that code has been run."""
    target = n_div * FREF
    freqs, done = {}, []

    def runs(jobs, stop=FREE_STOP, settle=FREE_SETTLE, min_edges=8):
        results = parallel([(free_run, deck, f"band{band}_fine{fine}", band, fine, vddr, stop, settle,
                             min_edges, n_div, vddp) for band, fine, vddr, vddp in jobs])
        for run in results:
            freqs[(run["band"], run["fine"])] = run["freq"]
        if settle == FREE_SETTLE:
            done.extend(results)
        return results

    # band's and fine code's share of the period, from short runs
    mid_fine = FINE_MAX // 2 + 1
    vddr0 = VDDR_START.get(deck.c.name, 0.6)
    ends = runs([(b, mid_fine, vddr0, vddr0 - VDDP_DROP) for b in (0, BAND_MAX)], BAND_STOP, BAND_SETTLE, 2)
    band_share = (1 / ends[1]["freq"] - 1 / ends[0]["freq"]) / BAND_MAX
    if not band_share > 0:
        raise BenchError(f"band {BAND_MAX} runs no slower than band 0 at fine {mid_fine}")
    band = int(round((1 / target - 1 / ends[0]["freq"]) / band_share))
    band = min(max(band, 0), BAND_MAX)
    # the band runs are too short for VDDP to settle: it starts from VDDR and the usual drop
    start = (ends[0]["vddr"], ends[0]["vddr"] - VDDP_DROP) if band < BAND_MAX / 2 else \
        (ends[1]["vddr"], ends[1]["vddr"] - VDDP_DROP)
    lo, hi = runs([(band, code, *start) for code in (0, FINE_MAX)], BAND_STOP, BAND_SETTLE, 2)
    try:
        estimate, band_step = first_estimate(lo["freq"], hi["freq"], band_share, target)
    except ValueError as error:
        raise BenchError(f"band {band}: {error}") from None
    # the band nearest at mid fine: a band step moves the null by band_step codes
    move = int(round((estimate - mid_fine) / band_step))
    moved = min(max(band + move, 0), BAND_MAX)
    estimate -= (moved - band) * band_step
    band = moved

    fine_runs = {}

    def measure_codes(codes, supplies):
        for run in runs([(band, code, *supplies) for code in codes if code not in fine_runs]):
            fine_runs[run["fine"]] = run

    def by_code():
        return {code: run["freq"] for code, run in fine_runs.items()}

    # a pair about the first estimate, then the code their line gives until it has been run. A check
    # whose neighbours within 2 SLOPE_SPAN span less than SLOPE_SPAN runs beside a companion that far
    # away, so the LSB is the bank's local slope rather than a chord over half of it.
    centre = min(max(int(round(estimate)), SLOPE_SPAN // 2), FINE_MAX - SLOPE_SPAN // 2)
    measure_codes((centre - SLOPE_SPAN // 2, centre + SLOPE_SPAN // 2), start)
    null = None
    for check in range(NULL_CHECKS + 1):
        try:
            estimate, slope = fine_estimate(by_code(), target, bracket=False)
        except ValueError as error:
            raise BenchError(f"band {band}: {error}") from None
        code = int(round(estimate))
        if not 0 <= code <= FINE_MAX:
            raise BenchError(f"band {band}: the null is at fine {estimate:.1f}, off the bank")
        if code in fine_runs:
            null = code
            break
        if check == NULL_CHECKS:
            break
        near = sorted(fine_runs.values(), key=lambda run: abs(run["freq"] - target))[:2]
        supplies = (np.mean([run["vddr"] for run in near]), np.mean([run["vddp"] for run in near]))
        codes = [code]
        local = [other for other in fine_runs if abs(other - code) <= 2 * SLOPE_SPAN] + [code]
        if max(local) - min(local) < SLOPE_SPAN:
            codes.append(code + SLOPE_SPAN if code + SLOPE_SPAN <= FINE_MAX else code - SLOPE_SPAN)
        measure_codes(codes, supplies)
    if null is None:
        raise BenchError(f"band {band}: the null search did not settle on one fine code in {NULL_CHECKS} checks")
    off_lsb = (fine_runs[null]["freq"] - target) / -slope
    if abs(off_lsb) > NULL_AGREEMENT_LSB:
        raise BenchError(f"band {band}: the free run at the null {null} is {off_lsb:+.1f} LSB off "
                         f"{target / 1e9:.3f} GHz")
    check = fine_runs[null]
    return {"band": band, "null": null, "slope_hz_per_code": slope,
            "f_null_hz": target + slope * (null - estimate), "vddr": check["vddr"], "vddp": check["vddp"],
            "lag": check["lag"], "drift_ppm": max((run["drift_ppm"] for run in done), key=abs), "freqs": freqs}


def first_estimate(f_low, f_high, band_share, target):
    """The fine code on target and a band step in fine codes, from one band's runs at fine 0 and
    FINE_MAX and the period a band adds (s), with the period linear in the code. Raises ValueError
    when the period does not rise with the code."""
    values = np.array([f_low, f_high, band_share], float)
    if not np.all(np.isfinite(values)) or not (f_low > 0 and f_high > 0 and band_share > 0):
        raise ValueError("the first estimate needs finite, positive frequencies and band share")
    fine_share = (1 / f_high - 1 / f_low) / FINE_MAX
    if not fine_share > 0:
        raise ValueError(f"fine {FINE_MAX} runs no slower than fine 0")
    return float((1 / target - 1 / f_low) / fine_share), float(band_share / fine_share)


NULL_CHECKS = 4
NULL_AGREEMENT_LSB = 2.0
SLOPE_SPAN = 24  # codes: a free run's frequency is good to a fraction of an LSB, not to one


def fine_estimate(freqs, target, span=SLOPE_SPAN, bracket=True):
    """The fine code whose free run sits on target, from {code: Hz} on one band, and the bank's
    slope there (Hz a code). A line is fitted to the runs within 2 span codes of the run nearest
    target, with the nearest run at least span codes off added when they span less. Raises
    ValueError when the frequency does not fall with the code, or when the runs do not bracket
    target and bracket is set (without it the line is extended past the runs)."""
    codes = sorted(freqs)
    values = np.array([freqs[code] for code in codes], float)
    if len(codes) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("the null needs two or more finite free-run frequencies")
    faster = [code for code in codes if freqs[code] > target]
    slower = [code for code in codes if freqs[code] <= target]
    if bracket and (not faster or not slower):
        raise ValueError(f"fine codes {codes[0]}..{codes[-1]} run {values.max() / 1e9:.4f} to "
                         f"{values.min() / 1e9:.4f} GHz, which do not bracket {target / 1e9:.3f} GHz")
    nearest = min(codes, key=lambda code: abs(freqs[code] - target))
    local = [code for code in codes if abs(code - nearest) <= 2 * span]
    if max(local) - min(local) < span:
        far = [code for code in codes if abs(code - nearest) >= span]
        if not far:
            raise ValueError(f"no free run {span} or more codes from fine {nearest}")
        local.append(min(far, key=lambda code: abs(code - nearest)))
    x = np.array(local, float) - nearest
    slope, at_nearest = np.polyfit(x, [freqs[code] for code in local], 1)
    if not slope < 0:
        raise ValueError("the free-run frequency does not fall with a higher fine code")
    estimate = nearest + (target - at_nearest) / slope
    if faster and slower:
        lo, hi = max(faster), min(slower)
        if lo < hi:
            estimate = min(max(estimate, lo), hi)
    return float(estimate), float(slope)


def cores(workers):
    """The runs a bench puts side by side: its own number, capped by JEWIL_CORES where that is set."""
    text = os.environ.get("JEWIL_CORES", "")
    if not text:
        return workers
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"JEWIL_CORES = {text!r}: give a whole number of cores, 1 or more")
    return min(workers, int(text))


def parallel(jobs, workers=4):
    """Run independent simulations side by side (one ngspice thread each)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(cores(workers), len(jobs))) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


def main(bench):
    """Run one bench function, and once more from the top with every step at FINER when a run of
    the first pass stops with "timestep too small"; print the last pass's output, its steps and the
    bench's cost. Exit 1 when a simulation failed or a run of the finer pass stopped too."""
    global PASS
    code, attempt, out, err = 0, 0, io.StringIO(), io.StringIO()
    try:
        for attempt in range(2):
            PASS = Pass(FINER ** attempt)
            out, err = io.StringIO(), io.StringIO()
            try:
                with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                    bench()
                break
            except Retry as stop:
                if attempt:
                    raise BenchError(f"{stop}, in the pass at {PASS.scale:.3g} of every step") from None
                print(f"note: {stop}; the bench starts again from the top with every step at "
                      f"{FINER:.3g} of its own")
    except BenchError as error:
        err.write(f"bench failed: {error}\n")
        code = 1
    finally:
        sys.stdout.write(out.getvalue())
        sys.stderr.write(err.getvalue())
        for name, step in RETRIED:
            print(f"note: run {name} stopped with timestep too small at {step * 1e12:.3f} ps")
        by_step = {}
        for name, step in PASS.steps:
            by_step.setdefault(round(step * 1e12, 4), []).append(name)
        for step, names in sorted(by_step.items()):
            print(f"note: {len(names)} runs at a {step:.3f} ps step: {', '.join(names)}")
        print(f"runs_retried = {len(RETRIED)}")
        print(f"bench_passes = {attempt + 1}")
        print(f"tstep_scale = {PASS.scale:.4f}")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return code
