"""The jitter estimate's runs: the ring's impulse sensitivity from small charge kicks in one
transient, and the drain noise of stage 0's output devices from .noise at the cycle's bias points."""
import math
import os

import numpy as np

from model.common import ModelError
from model.jitter import EdgeNoise, cell_fit, edge_noise, estimate, ring_noise, sampler_timing_s

from . import measure
from .deck import (BAND_BITS, FINE_BITS, FREF, REF_RISE, TRIM_BITS, BenchError, Corner, Deck, bank_start, bits,
                   parallel, replica_rest)

# ---- impulse sensitivity ----

KICKS = 24
KICK_CHARGE = 0.3e-15  # shifts of up to 0.3 ps at tt; 0.6 fC gave the same sensitivity
KICK_EDGE = 3e-12  # a triangle of 6 ps, 2.4 % of the cycle
KICK_SPACING_UI = 4
FIRST_KICK = 2.5e-9
PRE_STOP = 2.5e-9
PRE_SETTLED = 1.2e-9  # the ring's falls after this place the kicks
TAIL_UI = 3
# falls this near a kick are left out of the fit: the kick's own edge and the amplitude's recovery
SKIP_BEFORE_UI, SKIP_AFTER_UI = 0.3, 1.5
BIAS_POINTS = 24  # .noise bias points in one cycle, and the grid the sensitivity is put on
RING_NODES = 8

RING_VECTORS = ["v(rp0)", "v(rn0)", "v(rp3)", "v(rn3)", "v(vddr)", "v(tp3)", "v(tn3)"]
# stage 0's ports against the vectors of the run; the stage takes the twist (INP = N3, INN = P3)
STAGE_PORTS = {"outp": "v(rp0)", "outn": "v(rn0)", "inp": "v(rn3)", "inn": "v(rp3)", "vddr": "v(vddr)"}
STAGE_ORDER = ("vddr", "vss", "inp", "inn", "outp", "outn", "stop", "stopb")

# ---- device noise ----

NOISE_FREQS = (1e3, 1e10, 2)  # start, stop (Hz) and points a decade
SAMPLER_FREQS = (1e3, 1e12, 2)  # past the comparator's integration bandwidth
NOISE_VECTOR = "onoise_spectrum"


def ring_lines(deck, title, band, fine, vddr, kicks=(), charge=KICK_CHARGE):
    """The ring with its bias and loads alone, injection off: the phase buffers' cross-coupled first
    stages on the eight nodes and the divider's clock gates on TP0. Each kick is a triangle of
    current into P0 centred at its time, of `charge`."""
    from .blocks import BUFFER_LOAD, RING_PAIRS  # blocks imports this module

    c = deck.c
    codes = ["tie_hi" if b else "tie_lo" for b in bits(band, BAND_BITS) + bits(fine, FINE_BITS)]
    lines = deck.common(title) + [
        "xbias vdd 0 vddr vddp jw_bias",
        # UP, DN low and UPB, DNB high: stage 0's injector off, as on the other stages; STOP low
        "xring vdd 0 vddr " + " ".join(codes) + " 0 0 vdd vdd 0 vdd rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3"
        " tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 jw_ring",
        "Nldn 0 tp0 0 0 nmos_slvt l=20n nfin=13 delvtrand=0",
        "Nldp vdd tp0 vdd vdd pmos_slvt l=20n nfin=10 delvtrand=0",
        "xtie_hi 0 vddd tie_hi TIEHIx1_ASAP7_75t_SL",
        "xtie_lo 0 vddd tie_lo TIELOx1_ASAP7_75t_SL"]
    for p, n in RING_PAIRS:
        load = BUFFER_LOAD.format(p=p.lower(), n=n.lower())
        lines += load.replace("VSS", "0").replace("VDD", "vdd").split("\n")
    if kicks:
        peak = charge / KICK_EDGE
        pwl = ["0 0"]
        for t in kicks:
            pwl += [f"{t - KICK_EDGE:.6e} 0", f"{t:.6e} {peak:.4e}", f"{t + KICK_EDGE:.6e} 0"]
        lines.append("Ikick 0 rp0 pwl(" + " ".join(pwl) + ")")
    ic = {"vddr": vddr, "vddp": vddr, "tie_hi": c.vdd, "tie_lo": 0.0}
    ring = {}
    for k in range(4):
        p = 0.0 if k % 2 == 0 else vddr
        ring[f"p{k}"], ring[f"n{k}"] = p, vddr - p
        ic[f"rp{k}"], ic[f"rn{k}"] = p, vddr - p
    named = dict(zip([f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)],
                     bits(band, BAND_BITS) + bits(fine, FINE_BITS)))
    ic.update(bank_start(deck.cells(), "jw_ring", "xring", ring, named))
    lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ic.items()))
    return lines


def stage_falls(t, w):
    """Stage 0's falls: P0 crossing N0 downwards."""
    return measure.edges(t, w["v(rp0)"] - w["v(rn0)"], 0.0, rising=False)


def kick_times(falls, start, count=KICKS, spacing=KICK_SPACING_UI):
    """Kick j at phase j/count of the cycle after a fall of the free ring, spacing cycles apart,
    from a line through the pre-run's falls."""
    falls = np.asarray(falls, float)
    if falls.size < 3:
        raise ValueError(f"{falls.size} falls in the pre-run, needs 3")
    index = np.arange(falls.size)
    period, first = np.polyfit(index, falls, 1)
    n = math.ceil((start - first) / period)
    return [first + (n + j * spacing + j / count) * period for j in range(count)], float(period)


def kick_shifts(falls, kicks, period):
    """Each kick's phase in the cycle (UI after the free ring's fall) and the delay it added (s,
    > 0: the falls after it come later), from one least-squares fit of every fall:

        t[n] = t0 + n T + a n^2 + sum_j d_j [fall n after kick j]

    The falls within SKIP_BEFORE_UI before and SKIP_AFTER_UI after a kick are left out. Falls are
    counted one a cycle, so a kick must not add or remove one."""
    falls = np.asarray(falls, float)
    kicks = np.asarray(kicks, float)
    if falls.ndim != 1 or not np.all(np.isfinite(falls)) or np.any(np.diff(falls) <= 0):
        raise ValueError("the falls must be finite and strictly increasing")
    if not (kicks.size and np.all(np.diff(kicks) > 0) and period > 0):
        raise ValueError("the kicks must rise and the period be positive")
    gaps = np.diff(falls)
    if np.any(np.abs(gaps / period - 1) > 0.3):
        raise ValueError("a cycle between falls is more than 30 % off the period: a fall was added or lost")
    n = np.arange(falls.size, dtype=float)
    keep = np.ones(falls.size, bool)
    for k in kicks:
        keep &= ~((falls > k - SKIP_BEFORE_UI * period) & (falls < k + SKIP_AFTER_UI * period))
    after = falls[:, None] > kicks[None, :]
    for j, k in enumerate(kicks):
        lo = kicks[j - 1] if j else -np.inf
        hi = kicks[j + 1] if j + 1 < kicks.size else np.inf
        before = keep & (falls > lo) & (falls < k)
        later = keep & (falls > k) & (falls < hi)
        if before.sum() < 1 or later.sum() < 1:
            raise ValueError(f"kick {j} at {k * 1e9:.3f} ns has no fall kept on one side")
    scale = n.max() or 1.0
    design = np.column_stack([np.ones(falls.size), n, (n / scale) ** 2, after.astype(float)])[keep]
    solution, *_ = np.linalg.lstsq(design, falls[keep], rcond=None)
    t0, t_cycle = solution[0], solution[1]
    shifts = solution[3:]
    if not 0.5 * period < t_cycle < 1.5 * period:
        raise ValueError(f"the fitted period {t_cycle * 1e12:.1f} ps is far from {period * 1e12:.1f} ps")
    # the free ring's fall before each kick, with the kicks before it
    phases = []
    for j, k in enumerate(kicks):
        m = np.floor((k - t0 - shifts[:j].sum()) / t_cycle)
        fall = t0 + m * t_cycle + solution[2] * (m / scale) ** 2 + shifts[:j].sum()
        phases.append(((k - fall) / t_cycle) % 1.0)
    return np.array(phases), np.asarray(shifts, float), float(t_cycle)


def on_grid(phases, values, points=BIAS_POINTS, max_gap_ui=2.5 / KICKS):
    """Values at measured phases put on phi = j/points, periodic and linear between."""
    x = np.asarray(phases, float) % 1.0
    y = np.asarray(values, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    gaps = np.diff(np.concatenate([x, [x[0] + 1.0]]))
    if gaps.max() > max_gap_ui or gaps.min() <= 0:
        raise ValueError(f"the kicks leave a gap of {gaps.max():.3f} UI or repeat a phase")
    grid = np.arange(points) / points
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


def bias_points(t, w, falls, points=BIAS_POINTS):
    """Stage 0's port voltages at `points` evenly spaced times of the last whole cycle, from its
    first fall: {port: array}."""
    if len(falls) < 2:
        raise ValueError("no whole cycle for the bias points")
    a, b = falls[-2], falls[-1]
    times = a + (b - a) * np.arange(points) / points
    return {port: np.interp(times, t, w[vector]) for port, vector in STAGE_PORTS.items()}


def isf_run(deck, band, fine, vddr):
    """The pre-run places the kicks; the kick run gives each kick's phase and added delay. Returns
    the sensitivity on the bias grid (s/C), the bias points, the period and the raw kicks."""
    pre = deck.run("jitter_isf_pre", ring_lines(deck, "ring alone, pre-run", band, fine, vddr), PRE_STOP,
                   deck.tstep, RING_VECTORS)
    t = pre["time"]
    try:
        falls = stage_falls(t, pre)
        bias = bias_points(t, pre, falls)
        kicks, period = kick_times(falls[falls > PRE_SETTLED], FIRST_KICK)
    except ValueError as error:
        raise BenchError(f"jitter pre-run: {error}") from None
    # Each kick's breakpoints cut trap's step, which alone moves the phase by up to 0.2 ps (tt, 3 ps
    # and 1.25 ps steps alike), more than a 0.3 fC kick does. That shift does not follow the
    # charge, so the kicks run twice, with +q and -q at the same times, and only their difference
    # is kept.
    stop = kicks[-1] + TAIL_UI * period
    runs = []
    for sign, name in ((1, "pos"), (-1, "neg")):
        w = deck.run(f"jitter_isf_{name}", ring_lines(deck, f"ring alone, charge kicks of {sign:+d} q into P0",
                                                      band, fine, vddr, kicks, sign * KICK_CHARGE),
                     stop, deck.tstep, RING_VECTORS)
        try:
            falls = stage_falls(w["time"], w)
            runs.append(kick_shifts(falls[falls > PRE_SETTLED], kicks, period))
        except ValueError as error:
            raise BenchError(f"jitter kicks, {name}: {error}") from None
    (phases, up, cycle), (_, down, _) = runs
    try:
        g, step_shift = sensitivity(up, down, KICK_CHARGE)
        isf = on_grid(phases, g)
    except ValueError as error:
        raise BenchError(f"jitter kicks: {error}") from None
    try:
        tap_slope = crossing_slope(t, pre["v(tn3)"], deck.c.vdd / 2, rising=True)
    except ValueError as error:
        raise BenchError(f"jitter pre-run, TN3: {error}") from None
    return {"isf": isf, "bias": bias, "period": cycle, "phases": phases, "step_shift": step_shift,
            "tap_slope": tap_slope}


def sensitivity(up, down, charge):
    """The delay a charge adds (s/C) from the kicks of +charge (up) and -charge (down), and the
    shift that both runs share (s), which the kick's charge does not cause."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or not charge > 0:
        raise ValueError("the two kick runs' shifts must match in length, be finite, and the charge positive")
    return (up - down) / (2 * charge), (up + down) / 2


def crossing_slope(t, v, level, rising=True):
    """|dv/dt| (V/s) at the last crossing of `level` in that direction, from the samples either side."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    times = measure.edges(t, v, level, rising=rising)
    if len(times) < 1:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    k = int(np.searchsorted(t, times[-1]))
    k = min(max(k, 1), t.size - 1)
    slope = abs((v[k] - v[k - 1]) / (t[k] - t[k - 1]))
    if not slope > 0:
        raise ValueError("the crossing has no slope")
    return float(slope)


def devices_of(cells, cell, nodes=None):
    """A subcircuit's transistors, [(name, model and parameters, (d, g, s, b))], those whose drain is
    one of `nodes` when given."""
    out = []
    for line in cells[cell][1:]:
        words = line.split()
        if words[0].startswith("n") and (nodes is None or words[1] in nodes):
            out.append((words[0], " ".join(words[5:]), tuple(words[1:5])))
    if not out:
        raise BenchError(f"{cell}: no transistor" + (f" drives {', '.join(nodes)}" if nodes else ""))
    return out


def stage_cell(cells, tag, levels, sense):
    """One jw_stage with every port held at `levels` ({port: volts}), its own header and footer
    nodes free, and the current into port `sense` sensed: its noise comes from every device of the
    stage, the header's and footer's through the drivers."""
    devices = [name for name, _, _ in devices_of(cells, "jw_stage")]
    ports = ["0" if port == "vss" else f"{port}_{tag}" for port in STAGE_ORDER]
    held = {f"{port}_{tag}": levels[port] for port in STAGE_ORDER if port != "vss"}
    return {"tag": tag, "lines": [f"Xc{tag} " + " ".join(ports) + " jw_stage"], "held": held,
            "sense": f"{sense}_{tag}", "input": f"{sense}_{tag}",
            "vectors": [f"onoise_n.xc{tag}.{name}" for name in devices]}


def device_cell(devices, tag, levels, sense, input_node=None):
    """Transistors on their own, each terminal held at `levels` ({node: volts}, "vss" at 0), and the
    current into node `sense` sensed; `input_node`'s source is the noise analysis' input (its
    inoise is the noise referred there)."""
    lines, held = [], {}
    for name, model, ports in devices:
        nodes = []
        for port in ports:
            if port in ("vss", "0"):
                nodes.append("0")
                continue
            if port not in levels:
                raise BenchError(f"{name}'s node {port} has no bias")
            held[f"{port}_{tag}"] = levels[port]
            nodes.append(f"{port}_{tag}")
        lines.append(f"N{name}_{tag} " + " ".join(nodes) + f" {model}")
    return {"tag": tag, "lines": lines, "held": held, "sense": f"{sense}_{tag}",
            "input": f"{input_node or sense}_{tag}", "vectors": [f"onoise_n{name}_{tag}" for name, _, _ in devices]}


def cell_noise(deck, name, title, cells, referred=False, freqs=NOISE_FREQS):
    """Every cell's sensed current noise in one deck of held sources, a .noise a cell; per-device
    summaries give each device's part. Returns the frequencies and, a cell, its total (A^2/Hz, or
    V^2/Hz referred to its input when `referred`) and its devices' parts (A^2/Hz), (devices, f).
    No KLU: it breaks .noise."""
    lines = [line for line in deck.common(title) if not line.startswith(".option")]
    control = [".control", "set wr_vecnames"]
    start, stop, per = freqs
    total = "inoise_spectrum" if referred else NOISE_VECTOR
    for run, cell in enumerate(cells):
        tag = cell["tag"]
        for node, level in cell["held"].items():
            ac = " ac 1" if node == cell["input"] else ""
            lines.append(f"V{node} {node} 0 dc {level:.5f}{ac}")
        lines += cell["lines"] + [f"Hs_{tag} sense_{tag} 0 V{cell['sense']} 1"]
        control += [f"noise v(sense_{tag}) V{cell['input']} dec {per} {start:.0e} {stop:.0e} 1",
                    f"setplot noise{2 * run + 1}",
                    f"wrdata noise_{tag}.txt {total} " + " ".join(cell["vectors"])]
    folder = deck.analyse(name, lines + control + [".endc"])
    out = []
    try:
        for cell in cells:
            data = measure.read_wrdata(folder / f"noise_{cell['tag']}.txt", [total] + cell["vectors"])
            f = data["time"]  # the scale column
            parts = np.array([data[vector] ** 2 for vector in cell["vectors"]])
            out.append((data[total] ** 2, parts))
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    return f, out


def device_noise(deck, bias):
    """Stage 0's devices' parts of the noise into OUTP, white (A^2/Hz) and flicker (A^2), at each
    bias point: arrays (devices, points), and the devices' names."""
    cells = deck.cells()
    names = [name for name, _, _ in devices_of(cells, "jw_stage")]
    stage = []
    for m in range(BIAS_POINTS):
        levels = {port: float(bias[port][m]) for port in STAGE_PORTS if port in bias}
        missing = [port for port in STAGE_PORTS if port not in levels]
        if missing:
            raise BenchError(f"jw_stage: no bias for {', '.join(missing)}")
        stage.append(stage_cell(cells, f"s{m:02d}", levels | {"stop": 0.0, "stopb": deck.c.vdd}, "outp"))
    f, spectra = cell_noise(deck, "jitter_noise", "stage 0 at the cycle's bias points", stage)
    white = np.zeros((len(names), BIAS_POINTS))
    flicker = np.zeros_like(white)
    try:
        for m, (total, parts) in enumerate(spectra):
            white[:, m], flicker[:, m] = cell_fit(f, parts, total)
    except ModelError as error:
        raise BenchError(f"jitter noise: {error}") from None
    return white, flicker, names


def ring_runs(deck, band, fine, vddr):
    """The free ring's timing noise at these codes: RingNoise and the figures of its runs."""
    isf = isf_run(deck, band, fine, vddr)
    white, flicker, names = device_noise(deck, isf["bias"])
    try:
        ring = ring_noise(isf["isf"], white, flicker, RING_NODES)
    except ModelError as error:
        raise BenchError(f"jitter: {error}") from None
    g = isf["isf"]
    figures = {"ring_period_ps": isf["period"] * 1e12, "isf_peak_ps_per_fc": float(np.max(np.abs(g))) * 1e-3,
               "isf_rms_ps_per_fc": float(np.sqrt(np.mean(g ** 2))) * 1e-3,
               "isf_mean_ps_per_fc": float(np.mean(g)) * 1e-3,
               "isf_step_shift_max_fs": float(np.max(np.abs(isf["step_shift"]))) * 1e15,
               "ring_cycle_jitter_fs": ring.cycle_jitter_s(isf["period"]) * 1e15,
               "ring_white_s2hz": ring.white, "ring_flicker_s2hz2": ring.flicker}
    for d, name in enumerate(names):
        figures[f"noise_{name}_white_a2hz"] = float(np.mean(white[d]))
    return ring, figures, isf


# ---- the pulse path: the reference buffer, the shaping stage and the replica up to d1 ----

# the path's nodes in the order REF's rising edge reaches them, and the cell that drives each
PATH_NODES = ("inb", "clkref", "rb", "rx", "rt", "shp", "shn", "r0p", "r0n", "r1p", "r1n", "d1")
PULSE_PROBES = ("rb", "rx", "rt", "shp", "shn", "r0p", "r0n", "r1p", "r1n", "d1")
INVERTER_NODES = {"inb": ("jw_refbuf", "inb", {"in": "ref", "out": "clkref"}),
                  "clkref": ("jw_refbuf", "out", {"in": "ref", "out": "clkref"}),
                  "rb": ("jw_pulse", "rb", {"ref": "clkref"}),
                  "rx": ("jw_pulse", "rx", {"ref": "clkref"}),
                  "rt": ("jw_pulse", "rt", {"ref": "clkref"}),
                  "d1": ("jw_tap", "out", {"in": "r1n", "out": "d1"})}
PULSE_FIRST = 0.15e-9
# one edge a node; at tt a kick on INB, R0N or D1 moved the next edge's d1 by under 0.001 fs
PULSE_PERIOD = 0.4e-9
PULSE_HIGH = 0.2e-9
PULSE_TAIL = 0.25e-9
PULSE_KICK_EDGE = 2e-12  # the reference buffer's output switches in a few ps
PULSE_KICK_CHARGE = 0.1e-15  # the path's inverter nodes hold 1-2 fF
# Trap at the ring's step stopped at a reference edge with "timestep too small" on the reference
# buffer's node INB (tt, 3 ps), so this deck alone runs at half of it. At tt its sensitivities and
# edge noise came within 1 % of a run at a third.
PULSE_STEP_SCALE = 1 / 2
EDGE_POINTS = 4  # .noise bias points in each node's switching window
PULSE_VECTORS = [f"v({node})" for node in ("ref",) + PATH_NODES]


def probe_cells(cells):
    """jw_pulse and jw_refbuf as they are, with the path's inner nodes brought out as ports, so
    that a kick can reach them and the run can save them."""
    out = []
    for cell, name, probes in (("jw_pulse", "jw_pulse_probe", PULSE_PROBES), ("jw_refbuf", "jw_refbuf_probe", ("inb",))):
        head = cells[cell][0].split()
        out += [" ".join([".subckt", name] + head[2:] + list(probes))] + cells[cell][1:] + [".ends"]
    return out


def pulse_lines(deck, title, band, fine, vddp, edges=1, kicks=(), charge=PULSE_KICK_CHARGE):
    """The reference buffer and the pulse block alone on the replica supply, REF rising every
    PULSE_PERIOD from PULSE_FIRST; each kick is (node, time), a triangle of `charge` into the node."""
    c = deck.c
    pwl = ["0 0"]
    for k in range(edges):
        r = PULSE_FIRST + k * PULSE_PERIOD
        pwl += [f"{r:.6e} 0", f"{r + REF_RISE:.6e} {c.vdd}", f"{r + PULSE_HIGH:.6e} {c.vdd}",
                f"{r + PULSE_HIGH + REF_RISE:.6e} 0"]
    codes = ["tie_hi" if b else "tie_lo"
             for b in bits(band, BAND_BITS) + bits(fine, FINE_BITS) + bits(deck.trim, TRIM_BITS)]
    cells = deck.cells()
    replica = replica_rest(cells["jw_pulse"], vddp)
    named = dict(zip([f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)],
                     bits(band, BAND_BITS) + bits(fine, FINE_BITS)))
    ic = {"vddp": vddp, "tie_hi": c.vdd, "tie_lo": 0.0, "xpulse.rl": 0.0, "xpulse.rlb": c.vdd, "rel": 0.0,
          "relb": c.vdd, "clkref": 0.0, "inb": c.vdd}
    ic.update({(node if node in PULSE_PROBES else f"xpulse.{node}"): value for node, value in replica.items()})
    ic.update(bank_start(cells, "jw_pulse", "xpulse", replica, named))
    lines = deck.common(title) + probe_cells(cells) + [
        f"Vddp vddp 0 {vddp:.4f}",  # the replica's supply at its settled level
        "Vref refgen 0 pwl(" + " ".join(pwl) + ")",
        "Rref refgen refsrc 200",
        "xrd1 0 vddd refsrc refb INVx1_ASAP7_75t_SL",
        "xrd2 0 vddd refb ref INVx2_ASAP7_75t_SL",
        "xrefbuf vdd 0 ref clkref inb jw_refbuf_probe",
        "xlin_clk 0 vddd clkref clk_logic INVx1_ASAP7_75t_SL",
        "xpulse vdd 0 vddp clkref tie_hi tie_hi " + " ".join(codes) + " up dn upb dnb sclk rel relb "
        + " ".join(PULSE_PROBES) + " jw_pulse_probe",
        "xsamp vdd 0 sclk tie_hi tie_lo bblate jw_sampler",
        "xlin_bb 0 vddd bblate bb_logic INVx1_ASAP7_75t_SL",
        "xtie_hi 0 vddd tie_hi TIEHIx1_ASAP7_75t_SL",
        "xtie_lo 0 vddd tie_lo TIELOx1_ASAP7_75t_SL"]
    for j, (node, t) in enumerate(kicks):
        peak = charge / PULSE_KICK_EDGE
        lines.append(f"Ikick{j} 0 {node} pwl(0 0 {t - PULSE_KICK_EDGE:.6e} 0 {t:.6e} {peak:.4e} "
                     f"{t + PULSE_KICK_EDGE:.6e} 0)")
    lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ic.items()))
    return lines


def switching_windows(t, w, nodes=PATH_NODES, start=PULSE_FIRST, stop=None):
    """Each node's first switching after `start`: (t10, t50), from 10 % of its swing off its
    starting level to its half swing, the part of its edge in which a charge moves its crossing."""
    windows = {}
    t = np.asarray(t, float)
    inside = (t >= start) & (t <= (stop if stop is not None else t[-1]))
    for node in nodes:
        if f"v({node})" not in w:
            raise ValueError(f"no waveform of {node}")
        v = np.asarray(w[f"v({node})"], float)[inside]
        lo, hi = float(np.min(v)), float(np.max(v))
        if hi - lo < 0.2:
            raise ValueError(f"{node} does not switch ({lo:.3f}-{hi:.3f} V)")
        rising = v[0] < (lo + hi) / 2
        t10 = measure.edges(t[inside], v, lo + 0.1 * (hi - lo) if rising else hi - 0.1 * (hi - lo), rising=rising)
        t50 = measure.edges(t[inside], v, (lo + hi) / 2, rising=rising)
        if not (len(t10) and len(t50)) or not t50[0] > t10[0]:
            raise ValueError(f"{node}: no whole edge after {start * 1e9:.3f} ns")
        windows[node] = (float(t10[0]), float(t50[0]), rising)
    return windows


def d1_times(t, w, vdd, edges):
    """d1 of each reference edge: D1 rising through VDD/2, one an edge."""
    rises = measure.edges(t, w["v(d1)"], vdd / 2, rising=True)
    if len(rises) != edges:
        raise ValueError(f"{len(rises)} rises of D1 for {edges} reference edges")
    return np.asarray(rises, float)


def edge_sensitivity(up, down, charge):
    """Each kicked edge's delay a charge adds (s/C) from the D1 times of the +charge and -charge
    runs, both with an unkicked first edge, which must agree in both."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or up.size < 2 or not charge > 0:
        raise ValueError("the two runs' d1 times must match and hold an unkicked edge before the kicked ones")
    if abs(up[0] - down[0]) > 10e-15:
        raise ValueError(f"the unkicked edges differ by {abs(up[0] - down[0]) * 1e15:.1f} fs")
    return (up[1:] - down[1:]) / (2 * charge)


def path_cells(cells, window, t, w, vdd, vddp, node):
    """The cells that drive `node`, at EDGE_POINTS bias points evenly spaced in its window."""
    t10, t50, _ = window
    times = t10 + (t50 - t10) * (np.arange(EDGE_POINTS) + 0.5) / EDGE_POINTS
    levels = [{name: float(np.interp(x, t, w[f"v({name})"])) for name in ("ref",) + PATH_NODES} for x in times]
    out = []
    for m, level in enumerate(levels):
        level |= {"vdd": vdd, "vddp": vddp}
        tag = f"{node}{m}"
        if node in INVERTER_NODES:
            cell, local, names = INVERTER_NODES[node]
            devices = [(name, model, tuple(names.get(p, p) for p in ports))
                       for name, model, ports in devices_of(cells, cell, [local])]
            out.append(device_cell(devices, tag, level, node))
            continue
        stage = next(line.split() for line in cells["jw_pulse"][1:]
                     if line.split()[-1] == "jw_stage" and node in line.split()[5:7])
        ports = dict(zip(STAGE_ORDER, stage[1:9]))
        held = {"vddr": vddp, "inp": level[ports["inp"]], "inn": level[ports["inn"]],
                "outp": level[ports["outp"]], "outn": level[ports["outn"]], "stop": 0.0, "stopb": vdd}
        out.append(stage_cell(cells, tag, held, "outp" if ports["outp"] == node else "outn"))
    return out


def pulse_runs(deck, band, fine, vddp):
    """The injected edge's timing noise: EdgeNoise and the figures of its runs."""
    vdd = deck.c.vdd
    stop = PULSE_FIRST + PULSE_PERIOD
    step = deck.tstep * PULSE_STEP_SCALE
    pre = deck.run("jitter_pulse_pre", pulse_lines(deck, "pulse path, one edge", band, fine, vddp), stop,
                   step, PULSE_VECTORS)
    try:
        windows = switching_windows(pre["time"], pre, stop=PULSE_FIRST + PULSE_HIGH)
        d1_times(pre["time"], pre, vdd, 1)
    except ValueError as error:
        raise BenchError(f"jitter pulse pre-run: {error}") from None
    # node j is kicked halfway through its window on edge j + 1; edge 0 is the runs' common reference
    kicks = [(node, (windows[node][0] + windows[node][1]) / 2 + (j + 1) * PULSE_PERIOD)
             for j, node in enumerate(PATH_NODES)]
    edges = len(PATH_NODES) + 1
    runs = []
    for sign, name in ((1, "pos"), (-1, "neg")):
        w = deck.run(f"jitter_pulse_{name}", pulse_lines(deck, f"pulse path, kicks of {sign:+d} q", band, fine,
                                                         vddp, edges, kicks, sign * PULSE_KICK_CHARGE),
                     PULSE_FIRST + (edges - 1) * PULSE_PERIOD + PULSE_TAIL, step, PULSE_VECTORS)
        try:
            runs.append(d1_times(w["time"], w, vdd, edges))
        except ValueError as error:
            raise BenchError(f"jitter pulse kicks, {name}: {error}") from None
    try:
        g = edge_sensitivity(runs[0], runs[1], PULSE_KICK_CHARGE)
    except ValueError as error:
        raise BenchError(f"jitter pulse kicks: {error}") from None

    cells = deck.cells()
    noise_cells = []
    for node in PATH_NODES:
        noise_cells += path_cells(cells, windows[node], pre["time"], pre, vdd, vddp, node)
    f, spectra = cell_noise(deck, "jitter_pulse_noise", "the pulse path's cells in each node's edge", noise_cells)
    white, flicker = [], []
    try:
        for j in range(len(PATH_NODES)):
            fits = [cell_fit(f, parts, total) for total, parts in spectra[j * EDGE_POINTS:(j + 1) * EDGE_POINTS]]
            white.append(np.array([fit[0] for fit in fits]).T)
            flicker.append(np.array([fit[1] for fit in fits]).T)
        lengths = [windows[node][1] - windows[node][0] for node in PATH_NODES]
        edge = edge_noise(g, lengths, white, flicker)
    except ModelError as error:
        raise BenchError(f"jitter pulse noise: {error}") from None
    figures = {"pulse_edge_white_fs": math.sqrt(edge.white_var) * 1e15, "pulse_edge_flicker_s2": edge.flicker,
               "pulse_d1_after_clkref_ps": (runs[0][0] - windows["clkref"][1]) * 1e12}
    for j, node in enumerate(PATH_NODES):
        figures[f"pulse_g_{node}_ps_per_fc"] = g[j] * 1e-3
        figures[f"pulse_window_{node}_ps"] = lengths[j] * 1e12
        figures[f"pulse_white_{node}_fs"] = math.sqrt(g[j] ** 2 / 2 * float(np.sum(np.mean(white[j], axis=1)))
                                                      * lengths[j]) * 1e15
    return edge, figures


# ---- the sampler ----

# the data's path to the comparator on each side: (device, gate node) in the order the data passes
SAMPLER_PATH = {"p": (("inp", ("nbpn", "nbpp"), "bp"), ("bp", ("napn", "napp"), "ap"), ("ap", ("ninp",), "xp")),
                "n": (("inn", ("nbnn", "nbnp"), "bn"), ("bn", ("nann", "nanp"), "an"), ("an", ("ninn",), "xn"))}
SAMPLER_NODES = ("bp", "bn", "ap", "an", "tail", "xp", "xn", "ol", "or")
# INP rises and INN falls in the run; each buffer inverts
DATA_RISES = {"inp": True, "bp": False, "ap": True, "inn": False, "bn": True, "an": False}
SAMPLER_AT = 0.2e-9
SAMPLER_STOP = 0.35e-9


def sampler_lines(deck, slope_clk, slope_data):
    """The sampler alone: CLK and the two data inputs as ramps of the taps' slope, the data crossing
    at CLK's half swing, INP rising as TN3 does when the ring is late."""
    vdd = deck.c.vdd
    def ramp(t_mid, slope, rising):
        half = vdd / 2 / slope
        a, b = (0.0, vdd) if rising else (vdd, 0.0)
        return f"pwl(0 {a} {t_mid - half:.6e} {a} {t_mid + half:.6e} {b})"
    return deck.common("sampler alone, data crossing at CLK") + [
        f"Vclk clk 0 {ramp(SAMPLER_AT, slope_clk, True)}",
        f"Vinp inp 0 {ramp(SAMPLER_AT, slope_data, True)}",
        f"Vinn inn 0 {ramp(SAMPLER_AT, slope_data, False)}",
        "xsamp vdd 0 clk inp inn q jw_sampler",
        "xlin_bb 0 vddd q q_logic INVx1_ASAP7_75t_SL"]


def integration_time(t, clk, xp, xn, vdd):
    """The comparator's integration (s): CLK rising through VDD/2 to the X nodes' mean falling
    through VDD/2 after it."""
    rises = measure.edges(t, clk, vdd / 2, rising=True)
    if not len(rises):
        raise ValueError("CLK does not rise")
    low = [x for x in measure.edges(t, (np.asarray(xp) + np.asarray(xn)) / 2, vdd / 2, rising=False)
           if x > rises[0]]
    if not low:
        raise ValueError("the X nodes never fall to VDD/2 after CLK rises")
    return float(low[0] - rises[0])


def sampler_runs(deck, tap_slope):
    """The sampler's timing noise, rms: each device in the data's path referred to its gate at the
    moment the data crosses there, over the data's slope there, in the bandwidth of the comparator's
    integration (CLK's half swing to the X nodes' mean at VDD/2). The figure and its parts."""
    vdd = deck.c.vdd
    vectors = ["v(clk)", "v(inp)", "v(inn)"] + [f"v(xsamp.{node})" for node in SAMPLER_NODES]
    w = deck.run("jitter_sampler", sampler_lines(deck, tap_slope, tap_slope), SAMPLER_STOP, deck.tstep / 3, vectors)
    t = w["time"]
    node = {"inp": w["v(inp)"], "inn": w["v(inn)"], "clk": w["v(clk)"]}
    node.update({name: w[f"v(xsamp.{name})"] for name in SAMPLER_NODES})
    try:
        integration = integration_time(t, node["clk"], node["xp"], node["xn"], vdd)
        cells, slopes = [], []
        for side, path in SAMPLER_PATH.items():
            for gate, names, out in path:
                rising = DATA_RISES[gate]
                crossing = measure.edges(t, node[gate], vdd / 2, rising=rising)
                if not len(crossing):
                    raise ValueError(f"{gate} does not cross VDD/2")
                x = crossing[0]
                slopes.append(crossing_slope(t[t <= x + 5e-12], node[gate][t <= x + 5e-12], vdd / 2, rising))
                level = {name: float(np.interp(x, t, value)) for name, value in node.items()} | {"vdd": vdd}
                devices = [d for d in devices_of(deck.cells(), "jw_sampler") if d[0] in names]
                cells.append(device_cell(devices, f"{side}{gate}", level, out, input_node=gate))
    except (ValueError, IndexError) as error:
        raise BenchError(f"jitter sampler run: {error}") from None
    f, spectra = cell_noise(deck, "jitter_sampler_noise", "the sampler's data path at the data's crossings",
                            cells, referred=True, freqs=SAMPLER_FREQS)
    try:
        sigma = sampler_timing_s(f, [total for total, _ in spectra], slopes, integration)
    except ModelError as error:
        raise BenchError(f"jitter sampler: {error}") from None
    figures = {"sampler_timing_fs": sigma * 1e15, "sampler_integration_ps": integration * 1e12,
               "sampler_data_slope_v_per_ps": tap_slope * 1e-12}
    return sigma, figures


# ---- the estimate ----

def ring_sampler_runs(deck, band, fine, vddr):
    """The ring's runs, then the sampler's with the slope of the ring's own taps: (RingNoise, the
    sampler's timing noise in s, the figures of both)."""
    ring, figures, isf = ring_runs(deck, band, fine, vddr)
    sigma, sampler = sampler_runs(deck, isf["tap_slope"])
    return ring, sigma, figures | sampler


def print_estimate(ring, beta, fref, pulse=None, dither=None, dither_noisy=None):
    """Each source's rms in 10 kHz-125 MHz and its share of their sum, with a noiseless reference,
    and the sum with the stated reference beside it. jitter_ps is printed only with every source
    in; otherwise the sum of those measured is printed as jitter_measured_ps."""
    try:
        sources = estimate(ring, beta, fref, pulse, dither, dither_noisy)
    except ModelError as error:
        raise BenchError(f"jitter: {error}") from None
    reference = sources.pop("reference_profile")
    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    missing = [name for name in ("pulse_path", "dither", "sampler") if name not in sources]
    print("note: jitter is an estimate from simulated sensitivities and device noise (model), not a "
          "noise transient; the supply noise on VDDR and VDDP is not in it"
          + (f"; without {', '.join(missing)} no jitter_ps is printed" if missing else ""))
    for name, value in sources.items():
        measure.print_figure(f"jitter_{name}_ps", value * 1e12)
        measure.print_figure(f"jitter_{name}_share_pct", 100 * value ** 2 / total ** 2)
    with_reference = math.sqrt(total ** 2 + reference ** 2)
    measure.print_figure("jitter_reference_profile_ps", reference * 1e12)
    if missing:
        measure.print_figure("jitter_measured_ps", total * 1e12)
        measure.print_figure("jitter_measured_with_reference_ps", with_reference * 1e12)
    else:
        measure.print_figure("jitter_ps", total * 1e12)
        measure.print_figure("jitter_ref_ps", with_reference * 1e12)
    return sources, reference


# the jitter runs' cost groups, by the start of the run's name
COST_GROUPS = {"jitter_ring": ("jitter_isf", "jitter_noise"), "jitter_pulse": ("jitter_pulse",),
               "jitter_sampler": ("jitter_sampler",)}


def jitter_runs(deck, band, fine, vddr, vddp, workers=2):
    """Every run of the estimate at these codes and supplies, the ring and the sampler beside the
    pulse path: (RingNoise, the sampler's timing noise in s, EdgeNoise, the figures of all)."""
    (ring, sigma, figures), (pulse, pulse_figures) = parallel([
        (ring_sampler_runs, deck, band, fine, vddr), (pulse_runs, deck, band, fine, vddp)], workers)
    figures = figures | pulse_figures | {"vddr_v": vddr, "vddp_v": vddp}
    for group, starts in COST_GROUPS.items():
        figures[f"core_minutes_{group}"] = sum(seconds for name, seconds in deck.cpu_seconds.items()
                                               if name.startswith(starts)) / 60
    return ring, sigma, pulse, figures


def jitter_mode():
    """The jitter runs alone at the codes, supplies and beta of JEWIL_JITTER_AT
    ("band,fine,vddr,vddp,beta", from the blocks bench at this corner). Without the model there is
    no dither, so the sampler's timing noise is printed but not passed through the votes."""
    text = os.environ.get("JEWIL_JITTER_AT", "")
    try:
        band, fine, vddr, vddp, beta = text.split(",")
        band, fine, vddr, vddp, beta = int(band), int(fine), float(vddr), float(vddp), float(beta)
    except ValueError:
        raise BenchError(f"JEWIL_JITTER_AT = {text!r}: give band,fine,vddr,vddp,beta") from None
    deck = Deck(Corner.from_env())
    ring, _, pulse, figures = jitter_runs(deck, band, fine, vddr, vddp)
    for name, value in figures.items():
        measure.print_figure(name if name.startswith("core_minutes") else f"jitter_{name}", value)
    print_estimate(ring, beta, FREF, pulse)
    measure.print_figure("core_minutes_jitter", sum(deck.cpu_seconds.values()) / 60)
