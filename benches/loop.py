"""Bench loop: the closed loop on transistors, the tracking filter's RTL in the loop through d_cosim."""
import os
import sys

import numpy as np

from model import fit, step, window

from . import blocks, cosim, measure
from .deck import (BAND_BITS, D1_NODE, FINE_BITS, FINE_MAX, FREE_SETTLE, FREF, N_DIV, NULL_AGREEMENT_LSB, PHASE_NODES,
                   REF_RISE, T_REF, BenchError, Corner, Deck, bits, find_null, main, parallel)

PRESET_OFFSET_LSB = 8  # the loop starts this far above the null code
PHASE_ERROR_DEG = 90.0  # stage 0's fall this late of d1 at the first window
START_TOLERANCE_DEG = 10.0
# 8 LSB at 1 LSB a vote and the phase's pull-in, a few cycles in the tracking gear, then the
# cycles the lock rule reads
ACQ_CYCLES, TRACK_CYCLES, MEAS_CYCLES = 12, 6, 16
# tracking frozen: windows from a 90 degree start at the null, then after a +4 LSB code step
STEP_PHASE_CYCLES, STEP_FREQ_CYCLES, STEP_LSB = 12, 8, 4
SHIFT_ACQ, SHIFT_TRK, DEC_TRK = 0, 6, 4  # acquisition gear: 1 LSB a vote; tracking: 1/64 LSB a group of 4 votes
LOCK_SETTLE = FREE_SETTLE  # the first window comes no earlier: the supplies have settled
PRESET_STOP = LOCK_SETTLE + 3.0e-9
LOCK_VECTORS = (["v(refsrc)", "v(clkref)", "v(xcore.up)", "v(xcore.dn)", "v(xcore.vddr)", "v(xcore.vddp)",
                 "v(bblate)", "i(vdd)", "v(xcore.rp0)", f"v({D1_NODE})"] + [f"v({ph})" for ph in PHASE_NODES]
                + [f"v(f{k})" for k in range(FINE_BITS)])
STEP_VECTORS = (["v(refsrc)", "v(xcore.rp0)", f"v({D1_NODE})", "v(xcore.vddr)", "v(xcore.vddp)", "v(xcore.up)",
                 "v(xcore.dn)", "i(vdd)"] + [f"v({ph})" for ph in PHASE_NODES])
IN_LOCK_FROM = 8  # the frozen run's cycles from here on count as in lock: the phase step has settled


def division_ratio():
    """N from JEWIL_N_DIV (the make target loop-n12 sets 12); 16 when unset."""
    text = os.environ.get("JEWIL_N_DIV", str(N_DIV))
    try:
        n_div = int(text)
    except ValueError:
        raise BenchError(f"JEWIL_N_DIV = {text!r} is not a whole number") from None
    if not 12 <= n_div <= 16:
        raise BenchError(f"JEWIL_N_DIV = {n_div} is outside 12..16")
    return n_div


class Loop(Deck):
    """The lock deck: the core with the logic through its bridge, and the loop's figures."""

    def __init__(self, corner, n_div):
        super().__init__(corner)
        self.n_div = n_div
        self.t_out = T_REF / n_div

    def lock_deck(self, folder, band, preset, vddr, vddp, t0):
        folder.mkdir(exist_ok=True)
        try:
            vvp = cosim.compile(folder, band, preset, ACQ_CYCLES, shift_acq=SHIFT_ACQ, shift_trk=SHIFT_TRK,
                                dec_m=DEC_TRK)
            logic = cosim.lines(vvp, "clkref", "bblate", [f"b{k}" for k in range(BAND_BITS)],
                                [f"f{k}" for k in range(FINE_BITS)], "injen", "vddd", "0", relative=True)
        except cosim.CosimError as error:
            raise BenchError(f"{folder.name} run: {error}") from None
        return (self.common(f"closed loop, band {band}, preset fine {preset}") + self.reference(t0)
                + self.core(True, n_div=self.n_div) + logic + [self.initial(vddr, vddp, band, preset)])

    def aim(self, band, preset, vddr, vddp, lag, frozen=False):
        """The first reference edge's time that puts stage 0's fall PHASE_ERROR_DEG late of d1 at the
        first window, from a run of the lock deck (or the frozen deck) itself with the reference held low."""
        if not 10e-12 < lag < 0.5e-9:
            raise BenchError(f"d1 follows the reference by {lag * 1e12:.1f} ps, not a stage or two")
        name = "aim_frozen" if frozen else "preset"
        if frozen:
            lines = self.frozen_deck(band, preset, vddr, vddp, 1.0, 1.0)
        else:
            lines = self.lock_deck(self.c.folder / name, band, preset, vddr, vddp, 1.0)
        w = self.run(name, lines, PRESET_STOP, self.tstep, ["v(xcore.rp0)", "v(xcore.vddr)"])
        level = float(np.mean(w["v(xcore.vddr)"])) / 2
        falls = measure.edges(w["time"], w["v(xcore.rp0)"], level, rising=False)
        falls = falls[falls > LOCK_SETTLE]
        if len(falls) < 3:
            raise BenchError(f"preset run: {len(falls)} falls of stage 0 after {LOCK_SETTLE * 1e9:.1f} ns")
        t_d1 = falls[-1] - PHASE_ERROR_DEG / 360 * float(np.mean(np.diff(falls)))
        return t_d1 - lag - REF_RISE / 2

    def lock_run(self, band, preset, vddr, vddp, t0):
        cycles = 1 + ACQ_CYCLES + TRACK_CYCLES + MEAS_CYCLES
        lines = self.lock_deck(self.c.folder / "lock", band, preset, vddr, vddp, t0)
        wave = self.run("lock", lines, t0 + cycles * T_REF + 0.3e-9, self.tstep, LOCK_VECTORS)
        try:
            trace = cosim.read_trace((self.c.folder / "lock" / "run.log").read_text())
        except cosim.CosimError as error:
            raise BenchError(f"lock run: {error}") from None
        if len(trace) < cycles - 2:
            raise BenchError(f"lock run: the logic traced {len(trace)} reference cycles of {cycles}")
        return {"wave": wave, "trace": trace}

    def frozen_deck(self, band, null, vddr, vddp, t0, t_step):
        """Tracking frozen: injection on, the null code from tie cells, and the bits that differ at
        null + STEP_LSB driven from the bench's own sources through kit inverters (real edges), which
        step on clk_ref's falling edge at t_step."""
        stepped = null + STEP_LSB
        if stepped > FINE_MAX:
            raise BenchError(f"the stepped fine code {stepped} is off the bank")
        core = self.core(False, band, null, 1, self.n_div)
        ports = core[0].split()
        before, after = bits(null, FINE_BITS), bits(stepped, FINE_BITS)
        drivers, starts = [], []
        for k in range(FINE_BITS):
            if before[k] == after[k]:
                continue
            low, high = ("{vdd}", 0) if after[k] else (0, "{vdd}")  # the kit inverter turns it over
            drivers += [f"Vstep{k} stepgen{k} 0 pwl(0 {low} {t_step:.6e} {low} {t_step + 20e-12:.6e} {high})",
                        f"xstep{k} 0 vddd stepgen{k} fstep{k} INVx2_ASAP7_75t_SL"]
            ports[13 + k] = f"fstep{k}"  # xcore's ports: supplies, REF, INJEN, ARM, OE, DIVRSTB, B0..B4, F0..
            starts.append(f"v(fstep{k})={self.c.vdd * before[k]:.4f}")
        core[0] = " ".join(ports)
        return (self.common(f"tracking frozen, band {band}, fine {null} then {stepped}") + self.reference(t0)
                + core + drivers + [self.initial(vddr, vddp, band, null) + " " + " ".join(starts)])

    def step_run(self, band, null, vddr, vddp, t0):
        """The frozen deck: phi at every window, STEP_PHASE_CYCLES from the 90 degree start, then
        STEP_FREQ_CYCLES from the window whose falling edge steps the code; the phase-0 count of every
        reference cycle; and the in-lock figures of the cycles from IN_LOCK_FROM to the step."""
        windows = STEP_PHASE_CYCLES + STEP_FREQ_CYCLES
        t_step = t0 + STEP_PHASE_CYCLES * T_REF + T_REF / 2
        lines = self.frozen_deck(band, null, vddr, vddp, t0, t_step)
        w = self.run("frozen", lines, t0 + windows * T_REF + 0.3e-9, self.tstep, STEP_VECTORS)
        t, half = w["time"], self.c.vdd / 2
        level = float(np.mean(w["v(xcore.vddr)"][t > t0 - 2e-9])) / 2
        falls = measure.edges(t, w["v(xcore.rp0)"], level, rising=False)
        d1 = measure.edges(t, w[f"v({D1_NODE})"], half, rising=True)
        d1 = d1[d1 > t0]
        ref = measure.edges(t, w["v(refsrc)"], half, rising=True)
        ref = ref[ref > t0 - REF_RISE]
        if len(d1) < windows + 1 or len(ref) < windows + 1:
            raise BenchError(f"frozen run: {len(d1)} windows and {len(ref)} reference edges, fewer than "
                             f"{windows + 1}")
        phis = []
        for k in range(windows):
            lo = d1[k - 1] + 4.5 * self.t_out if k else t0 - 2e-9
            hi = d1[k + 1] - 0.6 * self.t_out
            if k == STEP_PHASE_CYCLES:
                hi = min(hi, t_step)  # one period before and after this window, so stop at the step
            try:
                phi, _ = blocks.window_response(falls, d1[k], lo, hi, self.t_out)
            except ValueError as error:
                raise BenchError(f"frozen run, window {k}: {error}") from None
            phis.append(phi)
        ph0 = measure.edges(t, w["v(ph0)"], half, rising=True)
        cycles = measure.ref_cycles(ref[:windows + 1], ph0, self.n_div)

        # in lock at the null, before the step
        span = ref[IN_LOCK_FROM:STEP_PHASE_CYCLES + 1]
        t0_lock, t1_lock = span[0], span[-1]
        up = measure.edges(t, w["v(xcore.up)"], half, rising=True)
        dn = measure.edges(t, w["v(xcore.dn)"], half, rising=False)
        a = float(np.median([u - ref[np.searchsorted(ref, u) - 1] for u in up if u > ref[0]]))
        b = float(np.median([d - ref[np.searchsorted(ref, d) - 1] for d in dn if d > ref[0]]))
        rises = [measure.edges(t, w[f"v({ph})"], half, rising=True) for ph in PHASE_NODES]
        falls_ph = [measure.edges(t, w[f"v({ph})"], half, rising=False) for ph in PHASE_NODES]
        rises = [r[(r >= t0_lock) & (r < t1_lock)] for r in rises]
        falls_ph = [f[(f >= t0_lock) & (f < t1_lock)] for f in falls_ph]
        sel = (t >= t0_lock) & (t < t1_lock)
        try:
            locked_figures = {
                "spe_ps": measure.spe_ps(span, ph0, self.n_div, a, b)[0],
                "spe_signed_ps": measure.spe_signed_ps(span, ph0, self.n_div, a, b),
                "spur_dbc": measure.spur_worst_dbc(t, [w[f"v({ph})"] for ph in PHASE_NODES], t0_lock, t1_lock,
                                                   FREF, self.n_div)[0],
                "dj_pp_ps": measure.dj_pp_ps(rises, self.t_out)[0]}
            figures = {
                "free_period_error_ppm": measure.free_period_error_ppm(span, ph0, self.n_div, a, b),
                "power_mw": measure.power_mw(t, w["i(vdd)"], np.full_like(t, self.c.vdd), t0_lock, t1_lock),
                "spacing_err_ps_nominal": measure.spacing_static_ps(rises, self.t_out)[0],
                "duty_err_pct_nominal": measure.duty_static_pct(rises, falls_ph, self.t_out)[0],
                "vddp_drop_mv": float(np.mean(w["v(xcore.vddr)"][sel] - w["v(xcore.vddp)"][sel])) * 1e3}
        except ValueError as error:
            raise BenchError(f"frozen run: {error}") from None
        return {"phis": phis, "counts": np.asarray(cycles["count"]), "locked_figures": locked_figures,
                "figures": figures}

    def start_error_deg(self, w, ref):
        """Stage 0's fall against d1 at the run's first window, in output degrees (late positive). The
        fall is the free ring's, extrapolated from its falls before the first reference edge: the
        window itself already pulls the fall that follows it."""
        t = w["time"]
        level = float(np.mean(w["v(xcore.vddr)"])) / 2
        d1 = measure.edges(t, w[f"v({D1_NODE})"], self.c.vdd / 2, rising=True)
        d1 = d1[(d1 > ref[0]) & (d1 < ref[0] + 0.5e-9)]
        falls = measure.edges(t, w["v(xcore.rp0)"], level, rising=False)
        falls = falls[falls < ref[0]][-5:]
        if not len(d1) or len(falls) < 3:
            raise BenchError("lock run: no d1 edge at the first window, or too few stage 0 falls before it")
        period = float(np.mean(np.diff(falls)))
        fall = falls[-1] + round((d1[0] - falls[-1]) / period) * period
        return (fall - d1[0]) / self.t_out * 360

    def figures(self, run, null, lsb_ppm):
        """The loop's figures over the last MEAS_CYCLES reference cycles of the lock run."""
        w, vdd, half, n = run["wave"], self.c.vdd, self.c.vdd / 2, self.n_div
        t = w["time"]
        ref = measure.edges(t, w["v(refsrc)"], half, rising=True)
        clk = measure.edges(t, w["v(clkref)"], half, rising=True)
        ph0 = measure.edges(t, w["v(ph0)"], half, rising=True)
        cyc = measure.ref_cycles(ref, ph0, n)
        k_end = len(ref) - 1  # cycles [ref[k], ref[k+1]) for k < k_end
        k0 = k_end - MEAS_CYCLES
        if k0 < 1:
            raise BenchError(f"lock run: {k_end} whole reference cycles, fewer than {MEAS_CYCLES + 1}")
        start_err = self.start_error_deg(w, ref)

        # votes and codes: the logic takes cycle k's vote, and sets its codes, on the falling edge inside it
        votes, fines = [], []
        for k in range(k_end):
            inside = [row for row in run["trace"] if ref[k] < row["t"] * 1e-9 < ref[k + 1]]
            if len(inside) != 1 and k >= k0:
                raise BenchError(f"lock run: cycle {k} holds {len(inside)} trace lines, not one")
            votes.append(inside[0]["vote"] if inside else -1)
            fines.append(inside[0]["fine"] if inside else -1)
        sl = slice(k0, k_end)
        locked, reasons = measure.lock(cyc["count"][sl], cyc["delay_ps"][sl], fines[k0:k_end],
                                       votes[k0:k_end], null, n)

        # the injection window against each reference edge, from the run's own UP and DN pulses
        up = measure.edges(t, w["v(xcore.up)"], half, rising=True)
        dn = measure.edges(t, w["v(xcore.dn)"], half, rising=False)
        if len(up) < MEAS_CYCLES or len(dn) < MEAS_CYCLES:
            raise BenchError(f"lock run: {len(up)} UP and {len(dn)} DN pulses, fewer than the measured cycles")
        a = float(np.median([u - ref[np.searchsorted(ref, u) - 1] for u in up if u > ref[0]]))
        b = float(np.median([d - ref[np.searchsorted(ref, d) - 1] for d in dn if d > ref[0]]))
        span = ref[k0:k_end + 1]
        t0, t1 = ref[k0], ref[k_end]
        rises = [measure.edges(t, w[f"v({ph})"], half, rising=True) for ph in PHASE_NODES]
        falls = [measure.edges(t, w[f"v({ph})"], half, rising=False) for ph in PHASE_NODES]
        rises = [r[(r >= t0) & (r < t1)] for r in rises]
        falls = [f[(f >= t0) & (f < t1)] for f in falls]
        # an unlocked ring may slip a cycle, which these measures refuse: its figures are then left out
        locked_figures, agreement = {}, {}
        try:
            spe, _ = measure.spe_ps(span, ph0, n, a, b)
            free_ppm = measure.free_period_error_ppm(span, ph0, n, a, b)
            # the code that would run the ring free at N * fref here; a higher code is slower
            null_in_lock = float(np.mean(fines[k0:k_end])) - free_ppm / lsb_ppm
            agreement = {"free_period_error_ppm": free_ppm, "null_error_lsb": null - null_in_lock}
            locked_figures = {
                "spe_ps": spe,
                "spe_signed_ps": measure.spe_signed_ps(span, ph0, n, a, b),
                "spur_dbc": measure.spur_worst_dbc(t, [w[f"v({ph})"] for ph in PHASE_NODES], t0, t1, FREF, n)[0],
                "dj_pp_ps": measure.dj_pp_ps(rises, self.t_out)[0],
            }
        except ValueError as error:
            if locked:
                raise BenchError(f"lock run: {error}") from None
            reasons.append(f"the locked run's figures cannot be measured: {error}")
        null_error = agreement.get("null_error_lsb", float("nan"))
        if locked and abs(null_error) > NULL_AGREEMENT_LSB:
            locked = 0
            reasons.append(f"the null {null} is {null_error:+.1f} LSB from the code the in-lock free "
                           f"periods give")
        spacing, _ = measure.spacing_static_ps(rises, self.t_out)
        duty, _ = measure.duty_static_pct(rises, falls, self.t_out)
        power = measure.power_mw(t, w["i(vdd)"], np.full_like(t, vdd), t0, t1)
        sel = (t >= t0) & (t < t1)

        # settling: the reference-to-phase-0 delay against its mean over the measured cycles
        final = float(np.mean(cyc["delay_ps"][sl]))
        try:
            settle = measure.settle_time(cyc["start"], cyc["delay_ps"], final, 2.5) - ref[0]
        except measure.NotSettled:
            settle = float("nan")

        # when the fine code lines move, against the last clk_ref rising edge before them
        moves = []
        for k in range(FINE_BITS):
            for rising in (True, False):
                moves += list(measure.edges(t, w[f"v(f{k})"], half, rising=rising))
        after = [m - clk[np.searchsorted(clk, m) - 1] for m in moves if m > ref[0]]

        for reason in reasons:
            print(f"not locked: {reason}", file=sys.stderr)
        # an unlocked run's phase error and spur are not the loop's: they print under other names
        fig = {"locked": locked}
        fig.update({name if locked else f"{name}_unlocked": value for name, value in locked_figures.items()})
        fig.update(agreement)
        fig.update({
            "power_mw": power,
            "phase_error_start_deg": start_err,
            "fine_start": fines[1] if fines[1] >= 0 else fines[2],
            "fine_end": fines[k_end - 1],
            "fine_min_measured": min(fines[k0:k_end]),
            "fine_max_measured": max(fines[k0:k_end]),
            "votes_late_measured": sum(votes[k0:k_end]),
            "delay_span_ps": float(np.ptp(cyc["delay_ps"][sl])),
            "ref_to_ph0_ps": final,
            "spacing_err_ps_nominal": spacing,
            "duty_err_pct_nominal": duty,
            "vddp_drop_mv": float(np.mean(w["v(xcore.vddr)"][sel] - w["v(xcore.vddp)"][sel])) * 1e3,
        })
        if np.isfinite(settle):
            fig["settle_ns"] = settle * 1e9
        if after:
            fig["fine_move_after_d0_ns_min"] = min(after) * 1e9
            fig["fine_move_after_d0_ns_max"] = max(after) * 1e9
        return fig


def loop_form():
    """JEWIL_LOOP_FORM: "two-run" (the default, CI) or "closed" (make loop-closed)."""
    form = os.environ.get("JEWIL_LOOP_FORM", "two-run")
    if form not in ("two-run", "closed"):
        raise BenchError(f"JEWIL_LOOP_FORM = {form!r} is neither two-run nor closed")
    return form


def settling_run(model, preset):
    """The two-run form's behavioural settling: the loop fitted at this corner (phase response,
    tuning, sampler balance) with the filter's twin, from the preset code and a 90 degree error
    against the zero-work point, through the lock run's gears and cycles."""
    r = window.run(preset, model.null, model.prc.zero + PHASE_ERROR_DEG / 360, ACQ_CYCLES, TRACK_CYCLES,
                   shift_acq=SHIFT_ACQ, shift_trk=SHIFT_TRK, dec_m=DEC_TRK, prc=model.prc, lsb=model.lsb,
                   offset=-model.balance_ui, n=model.n, fref=model.fref, band=model.band,
                   extra_cycles=MEAS_CYCLES, f0=model.f_null)
    locked, reasons = window.lock(r, ACQ_CYCLES + TRACK_CYCLES)
    fines = r.fine[-MEAS_CYCLES:]
    return locked, reasons, {"model_fine_min": int(fines.min()), "model_fine_max": int(fines.max()),
                             "model_votes_late": int(r.bb[-MEAS_CYCLES:].sum())}


def in_lock_checks(frozen, model, n):
    """The two-run form's transistor cycles: the frozen run's cycles from IN_LOCK_FROM on, settled at
    the null, through the +4 LSB step. Each must hold n phase-0 periods, and the step must move the
    phase the way the model does, towards a settled shift (the injection's correction)."""
    phis, counts = frozen["phis"], np.asarray(frozen["counts"])[IN_LOCK_FROM:]
    shift = np.array(phis[STEP_PHASE_CYCLES:]) - phis[STEP_PHASE_CYCLES]
    want = step.freq_step_shift_ui(model, STEP_LSB)
    reasons = []
    if len(counts) < 10 or np.any(counts != n):
        reasons.append(f"transistor cycles in lock hold {sorted(set(int(c) for c in counts))} phase-0 periods, "
                       f"not {n} in each of {len(counts)}")
    if np.sign(shift[-1]) != np.sign(want) or abs(shift[-1]) < abs(want) / 2:
        reasons.append(f"the code step moved the phase {shift[-1]:+.4f} UI, the model {want:+.4f} UI")
    if abs(shift[-1] - shift[-2]) > abs(shift[1] - shift[0]):
        reasons.append("after the code step the phase still moves as fast as at first: no correction")
    return reasons


def loop_mode():
    n_div = division_ratio()
    form = loop_form()
    bench = Loop(Corner.from_env(), n_div)
    target = n_div * FREF
    null_search = find_null(bench, n_div)
    band, null, slope = null_search["band"], null_search["null"], null_search["slope_hz_per_code"]
    vddr, vddp = null_search["vddr"], null_search["vddp"]
    lsb_ppm = -slope / target * 1e6
    preset = null + PRESET_OFFSET_LSB
    if not 0 <= preset <= FINE_MAX:
        raise BenchError(f"the preset fine code {preset} is off the bank (null {null})")
    print(f"note: loop form {form}, N = {n_div}")
    print(f"n_div = {n_div}")
    print(f"band = {band}")
    print(f"fine_null = {null}")
    print(f"fine_preset = {preset}")
    measure.print_figure("fine_lsb_ppm", lsb_ppm)
    measure.print_figure("free_run_null_ghz", null_search["f_null_hz"] / 1e9)
    measure.print_figure("free_run_drift_ppm", null_search["drift_ppm"])
    measure.print_figure("vddr_v", vddr)

    # the transistor runs need the null alone, so they go side by side with the block runs
    compare = n_div == N_DIV
    if not compare and form == "two-run":
        raise BenchError(f"the two-run form needs the model, fitted at N = {N_DIV}; run N = {n_div} closed")

    def frozen_run():
        start = bench.aim(band, null, vddr, vddp, null_search["lag"], True)
        return bench.step_run(band, null, vddr, vddp, start)

    def closed_run():
        start = bench.aim(band, preset, vddr, vddp, null_search["lag"])
        return bench.lock_run(band, preset, vddr, vddp, start)

    jobs = []
    if compare:
        jobs += [(blocks.block_runs, bench.c, blocks.WORKERS, bench, null_search), (frozen_run,)]
    if form == "closed":
        jobs.append((closed_run,))
    runs = parallel(jobs)

    if compare:
        params, block_figures = runs[0]
        for name in ("beta", "delta_ps", "code_offset_lsb"):
            measure.print_figure(f"blocks_{name}", block_figures[name])
        try:
            model = fit.Model.fit(params)
        except fit.ModelError as error:
            raise BenchError(f"model: {error}") from None
    else:
        print(f"note: the model comparison runs at N = {N_DIV} only")

    fig = {}
    if form == "closed":
        fig = bench.figures(runs[-1], null, lsb_ppm)
    if compare:
        frozen = runs[1]
        phis = frozen["phis"]
        fig.update({"phase_step_start_deg": (phis[0] - model.prc.zero) * 360,
                    "phase_step_err_pct": step.phase_step_err_pct(model, phis[0], phis[:STEP_PHASE_CYCLES]),
                    "freq_step_err_pct": step.freq_step_err_pct(model, phis[STEP_PHASE_CYCLES], STEP_LSB,
                                                                phis[STEP_PHASE_CYCLES:]),
                    "freq_step_shift_ps": (phis[-1] - phis[STEP_PHASE_CYCLES]) * bench.t_out * 1e12})
    if form == "two-run":
        model_locked, reasons, settled = settling_run(model, preset)
        reasons = [f"settling run (model): {reason}" for reason in reasons]
        reasons += [f"frozen run (schematic): {reason}" for reason in in_lock_checks(frozen, model, n_div)]
        locked = int(not reasons)
        for reason in reasons:
            print(f"not locked: {reason}", file=sys.stderr)
        fig["locked"] = locked
        fig["model_locked"] = model_locked
        fig.update(settled)
        in_lock = {name if locked else f"{name}_unlocked": value for name, value in frozen["locked_figures"].items()}
        fig.update(in_lock)
        fig.update(frozen["figures"])
    for name, value in fig.items():
        measure.print_figure(name, value)
    cpu = bench.cpu_seconds
    measure.print_figure("core_minutes_null", sum(cpu[run] for run in cpu if run.startswith("band")) / 60)
    if compare:
        measure.print_figure("core_minutes_frozen", (cpu["aim_frozen"] + cpu["frozen"]) / 60)
    if form == "closed":
        measure.print_figure("core_minutes_lock", (cpu["preset"] + cpu["lock"]) / 60)
        if abs(fig["phase_error_start_deg"] - PHASE_ERROR_DEG) > START_TOLERANCE_DEG:
            raise BenchError(f"the lock run's first window found stage 0 {fig['phase_error_start_deg']:.1f} "
                             f"degrees late, not {PHASE_ERROR_DEG:.0f} +- {START_TOLERANCE_DEG:.0f}")


if __name__ == "__main__":
    sys.exit(main(loop_mode))
