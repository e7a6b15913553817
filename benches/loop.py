"""Bench loop: the closed loop at N = 16, 4 GHz, every analog block as transistors, the tracking
filter's RTL in the loop through d_cosim on Icarus. The band and the null fine code come from
free-running runs of the same deck with injection off; the lock run starts from the null + 8 LSB
with a 90 degree output phase error."""
import sys

import numpy as np

from . import cosim, measure
from .deck import (BAND_BITS, BAND_MAX, D1_NODE, FINE_BITS, FINE_MAX, FREF, N_DIV, PHASE_NODES,
                   REF_RISE, T_REF, VDDR_START, BenchError, Corner, Deck, main, parallel)

PRESET_OFFSET_LSB = 8  # the loop starts this far above the null code
PHASE_ERROR_DEG = 90.0  # initial output phase error of the lock run
ACQ_CYCLES, TRACK_CYCLES, MEAS_CYCLES = 12, 8, 16
SHIFT_ACQ, SHIFT_TRK = 0, 2  # acquisition gear: 1 LSB a vote; tracking gear: 1/4 LSB a vote
FREE_STOP = 2.8e-9  # a free run: 1.0 ns of start-up, then the periods measured
FREE_SETTLE = 1.0e-9
REF_START_FREE = 1.0e-9


class Loop(Deck):
    """The loop deck's free runs, its lock run and the loop's figures."""

    def free_run(self, name, band, fine, vddr, stop=FREE_STOP, min_edges=4):
        """Injection off: the free-running ring at one code, with the reference running."""
        lines = (self.common(f"free-running ring, band {band}, fine {fine}") + self.reference(REF_START_FREE)
                 + self.core(False, band, fine, 0) + [self.initial(vddr)])
        vectors = ["v(ph0)", "v(xcore.rp0)", "v(xcore.vddr)", "v(refsrc)", f"v({D1_NODE})"]
        w = self.run(name, lines, stop, self.tstep, vectors)
        rise = measure.edges(w["time"], w["v(ph0)"], self.c.vdd / 2, rising=True)
        rise = rise[rise > FREE_SETTLE]
        if len(rise) < min_edges:
            raise BenchError(f"{name}: the ring did not oscillate ({len(rise)} phase-0 edges after "
                             f"{FREE_SETTLE * 1e9:.1f} ns)")
        freq = (len(rise) - 1) / (rise[-1] - rise[0])
        settled = w["time"] > FREE_SETTLE
        return {"freq": freq, "vddr": float(np.mean(w["v(xcore.vddr)"][settled])), "wave": w,
                "name": name}

    def first_edge_for_error(self, pre, degrees):
        """The first reference edge's time that puts stage 0's fall `degrees` late against d1."""
        w, half = pre["wave"], self.c.vdd / 2
        ref = measure.edges(w["time"], w["v(refsrc)"], half, rising=True)
        d1 = measure.edges(w["time"], w[f"v({D1_NODE})"], w["v(xcore.vddr)"].mean() / 2, rising=True)
        d1 = d1[d1 > ref[0]] if len(ref) else d1  # the start from .ic may make an edge at t = 0
        if len(ref) < 1 or len(d1) < 1:
            raise BenchError("preset run: no reference or d1 edge to time the window by")
        lag = float(d1[0] - ref[0])  # reference source to d1
        if not 10e-12 < lag < 0.5e-9:
            raise BenchError(f"preset run: d1 follows the reference by {lag * 1e12:.1f} ps, not a stage or two")
        fall = measure.edges(w["time"], w["v(xcore.rp0)"], w["v(xcore.vddr)"].mean() / 2, rising=False)
        t_out = 1 / pre["freq"]
        fall = fall[fall > 2.0e-9]
        if not len(fall):
            raise BenchError("preset run: no fall of stage 0 after 2 ns")
        t_d1 = fall[0] - degrees / 360.0 * t_out
        return t_d1 - lag - REF_RISE / 2

    def lock_run(self, band, preset, vddr, t0):
        """The closed loop: RTL filter through d_cosim, acquisition then tracking gear."""
        folder = self.c.folder / "lock"
        folder.mkdir(exist_ok=True)
        try:
            vvp = cosim.compile(folder, band, preset, ACQ_CYCLES, shift_acq=SHIFT_ACQ, shift_trk=SHIFT_TRK)
            logic = cosim.lines(vvp, "clkref", "bblate", [f"b{k}" for k in range(BAND_BITS)],
                                [f"f{k}" for k in range(FINE_BITS)], "injen", "vddd", "0", relative=True)
        except cosim.CosimError as error:
            raise BenchError(f"lock run: {error}") from None
        lines = (self.common(f"closed loop, band {band}, preset fine {preset}") + self.reference(t0)
                 + self.core(cosim_inputs=True) + logic + [self.initial(vddr)])
        cycles = 1 + ACQ_CYCLES + TRACK_CYCLES + MEAS_CYCLES
        stop = t0 + cycles * T_REF + 0.3e-9
        vectors = (["v(refsrc)", "v(clkref)", "v(xcore.up)", "v(xcore.dn)", "v(xcore.vddr)", "v(xcore.vddp)",
                    "v(bblate)", "i(vdd)"] + [f"v({ph})" for ph in PHASE_NODES]
                   + [f"v(f{k})" for k in range(FINE_BITS)])
        wave = self.run("lock", lines, stop, self.tstep, vectors)
        log = (folder / "run.log").read_text()
        try:
            trace = cosim.read_trace(log)
        except cosim.CosimError as error:
            raise BenchError(f"lock run: {error}") from None
        if len(trace) < cycles - 2:
            raise BenchError(f"lock run: the logic traced {len(trace)} reference cycles of {cycles}")
        return {"wave": wave, "trace": trace, "t0": t0}

    def figures(self, run, null, t0):
        """The loop's figures over the last 16 reference cycles of the lock run."""
        w, vdd, half = run["wave"], self.c.vdd, self.c.vdd / 2
        t = w["time"]
        ref = measure.edges(t, w["v(refsrc)"], half, rising=True)
        clk = measure.edges(t, w["v(clkref)"], half, rising=True)
        ph0 = measure.edges(t, w["v(ph0)"], half, rising=True)
        cyc = measure.ref_cycles(ref, ph0, N_DIV)
        k_end = len(ref) - 1  # cycles [ref[k], ref[k+1]) for k < k_end
        k0 = k_end - MEAS_CYCLES
        if k0 < 1:
            raise BenchError(f"lock run: {k_end} whole reference cycles, fewer than {MEAS_CYCLES + 1}")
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
                                       votes[k0:k_end], null, N_DIV)
        # the injection window against each reference edge, from the run's own UP and DN pulses
        up = measure.edges(t, w["v(xcore.up)"], half, rising=True)
        dn = measure.edges(t, w["v(xcore.dn)"], half, rising=False)
        if len(up) < MEAS_CYCLES or len(dn) < MEAS_CYCLES:
            raise BenchError(f"lock run: {len(up)} UP and {len(dn)} DN pulses, fewer than the measured cycles")
        a = float(np.median([u - ref[np.searchsorted(ref, u) - 1] for u in up if u > ref[0]]))
        b = float(np.median([d - ref[np.searchsorted(ref, d) - 1] for d in dn if d > ref[0]]))
        spe, _ = measure.spe_ps(ref[k0:k_end + 1], ph0, N_DIV, a, b)
        spur, _ = measure.spur_dbc(t, w["v(ph0)"], ref[k0], ref[k_end], FREF, N_DIV)
        power = measure.power_mw(t, w["i(vdd)"], np.full_like(t, vdd), ref[k0], ref[k_end])
        # settling: the reference-to-phase-0 delay against its mean over the measured cycles
        final = float(np.mean(cyc["delay_ps"][sl]))
        t_out = T_REF / N_DIV
        start_err = (cyc["delay_ps"][0] - final) * 1e-12 / t_out * 360.0
        start_err = (start_err + 180.0) % 360.0 - 180.0
        try:
            settle = measure.settle_time(cyc["start"], cyc["delay_ps"], final, 2.5) - ref[0]
        except measure.NotSettled:
            settle = float("nan")
        # R11: when the fine code lines move, against the last d0 (clk_ref's rising edge) before them
        moves = []
        for k in range(FINE_BITS):
            for rising in (True, False):
                moves += list(measure.edges(t, w[f"v(f{k})"], half, rising=rising))
        moves = [m for m in moves if m > ref[0]]  # after the first reference edge: not the start-up
        after = [m - clk[np.searchsorted(clk, m) - 1] for m in moves]
        # nominal phase spacing and duty over the measured cycles, at the FO4 loads
        span = (ref[k0], ref[k_end])
        phases = [measure.edges(t, w[f"v({ph})"], half, rising=True) for ph in PHASE_NODES]
        phases = [p[(p >= span[0]) & (p < span[1])] for p in phases]
        spacing = measure.spacing_err_ps(phases, t_out)
        fall0 = measure.edges(t, w["v(ph0)"], half, rising=False)
        duty = measure.duty_err_pct(phases[0], fall0, t_out)
        sel = (t >= span[0]) & (t < span[1])
        for reason in reasons:
            print(f"not locked: {reason}", file=sys.stderr)
        fig = {
            "locked": locked,
            "spe_ps": spe,
            "spur_dbc": spur,
            "power_mw": power,
            "settle_ns": settle * 1e9,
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
            "vddp_drop_mv": float(np.mean(w["v(xcore.vddr)"][sel] - w["v(xcore.vddp)"][sel]) * 1e3),
        }
        if after:
            fig["fine_move_after_d0_ns_min"] = min(after) * 1e9
            fig["fine_move_after_d0_ns_max"] = max(after) * 1e9
        return fig


def loop_mode():
    corner = Corner.from_env()
    bench = Loop(corner)
    target = N_DIV * FREF
    # 1. band: the end bands give f(band) ~ 1/(C0 + k*band); the nearest band to N * fref at the
    #    middle of the fine range is then checked and moved by one until it brackets the target.
    mid_fine = FINE_MAX // 2 + 1
    vddr0 = VDDR_START.get(corner.name, 0.6)
    # the end bands only place the search: one whole period (two edges) is enough there
    ends = parallel([(bench.free_run, f"band{b}", b, mid_fine, vddr0, FREE_STOP, 2) for b in (0, BAND_MAX)])
    f0, f31 = ends[0]["freq"], ends[1]["freq"]
    # beyond an end band at mid fine, that end band with the rest of the fine range
    band = int(round((1 / target - 1 / f0) / (1 / f31 - 1 / f0) * (BAND_MAX)))
    band = min(max(band, 0), BAND_MAX)
    runs = {0: ends[0], BAND_MAX: ends[1]}
    for _ in range(4):
        if band not in runs:
            runs[band] = bench.free_run(f"band{band}", band, mid_fine, vddr0)
        step = 1 if runs[band]["freq"] > target else -1  # too fast: one band slower
        if not 0 <= band + step < 2**BAND_BITS:
            break
        if band + step in runs and (runs[band]["freq"] - target) * (runs[band + step]["freq"] - target) < 0:
            break
        band += step
    near = [b for b in runs if abs(b - band) <= 1]
    band = min(near, key=lambda b: abs(runs[b]["freq"] - target))
    vddr = runs[band]["vddr"]
    # 2. the null fine code: two codes, interpolated (the bank is close to linear over this span),
    #    then one run at the estimate and a last linear correction.
    codes = (FINE_MAX // 4, 3 * FINE_MAX // 4)
    fa, fb = parallel([(bench.free_run, f"fine{code}", band, code, vddr) for code in codes])
    if not fa["freq"] > target > fb["freq"]:  # then the whole fine range
        codes = (0, FINE_MAX)
        fa, fb = parallel([(bench.free_run, f"fine{code}", band, code, vddr) for code in codes])
    if not fa["freq"] > target > fb["freq"]:
        raise BenchError(f"band {band}: fine codes {codes} run {fa['freq'] / 1e9:.4f} and "
                         f"{fb['freq'] / 1e9:.4f} GHz, which do not bracket {target / 1e9:.3f} GHz")
    slope = (fb["freq"] - fa["freq"]) / (codes[1] - codes[0])  # Hz a code (negative: more C)
    guess = int(round(codes[0] + (target - fa["freq"]) / slope))
    check = bench.free_run(f"fine{guess}", band, guess, vddr)
    null = int(round(guess + (target - check["freq"]) / slope))
    preset = null + PRESET_OFFSET_LSB
    if not 0 <= preset <= FINE_MAX:
        raise BenchError(f"the preset fine code {preset} is off the bank (null {null})")
    # 3. the free-running ring at the preset code: where it stands against the window.
    pre = bench.free_run("preset", band, preset, vddr, stop=FREE_STOP + 2e-9)
    t0 = bench.first_edge_for_error(pre, PHASE_ERROR_DEG)
    # 4. the lock run
    lock = bench.lock_run(band, preset, vddr, t0)
    fig = bench.figures(lock, null, t0)
    print(f"band = {band}")
    print(f"fine_null = {null}")
    print(f"fine_preset = {preset}")
    print(f"fine_lsb_ppm = {-slope / target * 1e6:.3f}")
    print(f"free_run_null_ghz = {(check['freq'] + (null - guess) * slope) / 1e9:.5f}")
    print(f"vddr_v = {vddr:.4f}")
    for name, value in fig.items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    sys.exit(main(loop_mode))
