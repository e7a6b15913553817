"""The jitter estimate's runs: the ring's impulse sensitivity from small charge kicks in one
transient, and the drain noise of stage 0's output devices from .noise at the cycle's bias points."""
import math
import os

import numpy as np

from model.common import ModelError
from model.jitter import cell_fit, estimate, ring_noise

from . import measure
from .deck import BAND_BITS, FINE_BITS, FREF, BenchError, Corner, Deck, bank_start, bits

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

RING_VECTORS = ["v(rp0)", "v(rn0)", "v(rp3)", "v(rn3)", "v(vddr)"]
# stage 0's ports against the vectors of the run; the stage takes the twist (INP = N3, INN = P3)
STAGE_PORTS = {"outp": "v(rp0)", "outn": "v(rn0)", "inp": "v(rn3)", "inn": "v(rp3)", "vddr": "v(vddr)"}
STAGE_ORDER = ("vddr", "vss", "inp", "inn", "outp", "outn", "stop", "stopb")

# ---- device noise ----

NOISE_FREQS = (1e3, 1e10, 2)  # start, stop (Hz) and points a decade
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
    return {"isf": isf, "bias": bias, "period": cycle, "phases": phases, "step_shift": step_shift}


def sensitivity(up, down, charge):
    """The delay a charge adds (s/C) from the kicks of +charge (up) and -charge (down), and the
    shift that both runs share (s), which the kick's charge does not cause."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or not charge > 0:
        raise ValueError("the two kick runs' shifts must match in length, be finite, and the charge positive")
    return (up - down) / (2 * charge), (up + down) / 2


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


def cell_noise(deck, name, title, cells):
    """Every cell's sensed current noise in one deck of held sources, a .noise a cell; per-device
    summaries give each device's part. Returns the frequencies and, a cell, its total and its
    devices' parts (A^2/Hz), (devices, f).
    No KLU: it breaks .noise."""
    lines = [line for line in deck.common(title) if not line.startswith(".option")]
    control = [".control", "set wr_vecnames"]
    start, stop, per = NOISE_FREQS
    total = NOISE_VECTOR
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


# ---- the estimate ----

def print_estimate(ring, beta, fref, dither=None):
    """Each source's rms in 10 kHz-125 MHz and its share of the sources measured, with a noiseless
    reference, and the stated reference's figure beside them."""
    try:
        sources = estimate(ring, beta, fref, dither)
    except ModelError as error:
        raise BenchError(f"jitter: {error}") from None
    reference = sources.pop("reference_profile")
    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    print("note: jitter is an estimate from simulated sensitivities and device noise (model); the "
          "pulse path and the sampler are not in it yet, so no jitter_ps is printed")
    for name, value in sources.items():
        measure.print_figure(f"jitter_{name}_ps", value * 1e12)
        measure.print_figure(f"jitter_{name}_share_pct", 100 * value ** 2 / total ** 2)
    measure.print_figure("jitter_measured_ps", total * 1e12)
    measure.print_figure("jitter_reference_profile_ps", reference * 1e12)
    measure.print_figure("jitter_measured_with_reference_ps", math.sqrt(total ** 2 + reference ** 2) * 1e12)
    return sources, reference


def jitter_mode():
    """The ring's runs alone at the codes, ring supply and beta of JEWIL_JITTER_AT
    ("band,fine,vddr,beta", from the blocks bench at this corner); no dither without the model."""
    text = os.environ.get("JEWIL_JITTER_AT", "")
    try:
        band, fine, vddr, beta = text.split(",")
        band, fine, vddr, beta = int(band), int(fine), float(vddr), float(beta)
    except ValueError:
        raise BenchError(f"JEWIL_JITTER_AT = {text!r}: give band,fine,vddr,beta") from None
    deck = Deck(Corner.from_env())
    ring, figures, _ = ring_runs(deck, band, fine, vddr)
    for name, value in figures.items():
        measure.print_figure(f"jitter_{name}", value)
    print_estimate(ring, beta, FREF)
    measure.print_figure("core_minutes_jitter", sum(deck.cpu_seconds.values()) / 60)
