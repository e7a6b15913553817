"""Bench tuning: the free-running core's bands and fine code at this corner and temperature."""
import sys

import numpy as np

from . import measure
from .deck import (BAND_BITS, BAND_MAX, FINE_BITS, FINE_MAX, ROOT, RING_RUNNING_START, STOP_TIES, VDDP_DROP,
                   BenchError, Corner, Deck, bank_start, bits, main, parallel)

LOW_HZ, HIGH_HZ = 3.0e9, 4.0e9
TEMP_RANGE = (0.0, 100.0)
MID_FINE = FINE_MAX // 2 + 1
WORKERS = 2
RING_PORTS = [f"r{side}{k}" for k in range(4) for side in "pn"]

# Each run starts from the supplies' and banks' settled state and is measured after 1.5 periods,
# 0.6 ns at least. Started so at tt, band 8 runs 0.2 % slow at 0.7 ns and 0.1 % slow at 1.2 ns
# against its period at 4 ns, where it still speeds up by 0.05 % a ns as VDDR creeps up.
SETTLE, SETTLE_PERIODS = 0.6e-9, 1.5
WINDOW, WINDOW_PERIODS = 0.3e-9, 1.6
MIN_SERIES = 6  # of the 16 node crossing series, those holding a whole period
VDDR_BELOW_VDD = 0.02  # first guess of the ring supply; the end-band runs measure it
# The reference's first edge comes after every run, so the replica rests as it does between edges.
# An edge at 0.1 ns, in the ring's start-up, stopped trap with "timestep too small" at tt, 0 C.
REF_START = 10e-9


# ---- measurements ----


def mean_period(t, traces, level, start, min_series=MIN_SERIES):
    """Mean period of several traces after `start`, from every rising and every falling crossing
    series of `level` that holds a whole period. Returns the period and the drift (ppm) from the
    window's first half to its second."""
    spans, counts, halves = [], [], ([], [])
    middle = (start + float(t[-1])) / 2
    for v in traces:
        for rising in (True, False):
            e = measure.edges(t, v, level, rising=rising)
            e = e[e > start]
            if len(e) < 2:
                continue
            spans.append(e[-1] - e[0])
            counts.append(len(e) - 1)
            for a, b in zip(e[:-1], e[1:]):
                halves[int((a + b) / 2 > middle)].append(b - a)
    if len(spans) < min_series:
        raise ValueError(f"{len(spans)} crossing series of {level:.3f} V hold a whole period after "
                         f"{start * 1e9:.2f} ns, fewer than {min_series}")
    period = sum(spans) / sum(counts)
    drift = 0.0
    if halves[0] and halves[1]:
        drift = (np.mean(halves[1]) - np.mean(halves[0])) / period * 1e6
    return period, drift


def _check_ranges(ranges):
    if not ranges:
        raise ValueError("no bands in the tuning table")
    for band, pair in ranges.items():
        if not isinstance(band, (int, np.integer)) or band < 0:
            raise ValueError(f"band {band!r} is not a band code")
        fast, slow = (float(x) for x in pair)
        if not (np.isfinite(fast) and np.isfinite(slow) and fast > 0 and slow > 0):
            raise ValueError(f"band {band}: frequencies {pair} are not positive numbers")
        if not fast > slow:
            raise ValueError(f"band {band}: fine code 0 ({fast:.4g} Hz) is not faster than the last "
                             f"fine code ({slow:.4g} Hz)")


def pair_overlap(slower_max, faster_min):
    """Overlap (%) of two bands ordered by frequency: negative across a gap."""
    return 100 * (slower_max - faster_min) / faster_min


def overlaps(ranges, low=LOW_HZ, high=HIGH_HZ, last_band=BAND_MAX):
    """Overlap (%) of every pair of adjacent band codes whose ranges touch low..high.

    ranges maps a band code to its frequencies at fine code 0 (least C) and at the last fine code.
    A pair is ordered by frequency whatever the code order: 100*(f_max(slower) - f_min(faster))
    / f_min(faster), so a gap is negative. Returns {(slower, faster): pct}."""
    _check_ranges(ranges)

    def touches(band):
        return ranges[band][1] <= high and ranges[band][0] >= low

    found = {}
    for band in sorted(ranges):
        if not touches(band):
            continue
        for other in (band - 1, band + 1):
            if not 0 <= other <= last_band:
                continue
            if other not in ranges:
                raise ValueError(f"band {band} touches {low / 1e9:g}-{high / 1e9:g} GHz but its "
                                 f"neighbour {other} is not in the table")
            slow, fast = sorted((band, other), key=lambda b: sum(ranges[b]))
            found[(slow, fast)] = pair_overlap(ranges[slow][0], ranges[fast][1])
    if not found:
        raise ValueError(f"no pair of bands touches {low / 1e9:g}-{high / 1e9:g} GHz")
    return found


def worst_overlap(found):
    """The pair with the least overlap, and that overlap (%)."""
    if not found:
        raise ValueError("no overlaps to compare")
    pair = min(found, key=found.get)
    return pair, found[pair]


def carry_steps(periods):
    """Steps of the binary fine code in LSB, from periods at codes 0, 2^k - 1, 2^k and the last code.

    Carry k is the step from 2^k - 1 to 2^k, one LSB more C, so +1 is right. The LSB is the mean
    over the whole code range. Returns the carries, the worst carry, the worst |carry - 1| and
    whether every carry and every bit alone steps the right way."""
    codes = {0, FINE_MAX} | {2**k - 1 for k in range(FINE_BITS)} | {2**k for k in range(FINE_BITS)}
    missing = sorted(codes - set(periods))
    if missing:
        raise ValueError(f"fine codes {missing} are missing")
    for code in codes:
        if not (np.isfinite(periods[code]) and periods[code] > 0):
            raise ValueError(f"fine code {code}: period {periods[code]!r} is not a positive number")
    lsb = (periods[FINE_MAX] - periods[0]) / FINE_MAX
    if not lsb > 0:
        raise ValueError("the last fine code does not run slower than code 0")
    carries = {k: (periods[2**k] - periods[2**k - 1]) / lsb for k in range(FINE_BITS)}
    alone = all(periods[2**k] > periods[0] for k in range(FINE_BITS))
    return {"carries": carries, "worst_carry": min(carries.values()),
            "worst_dnl": max((v - 1 for v in carries.values()), key=abs),
            "monotonic": min(carries.values()) > 0 and alone, "lsb_s": lsb}


def fit_periods(points):
    """Least-squares period model T = a + w*band + (r + s*band)*fine/FINE_MAX over measured
    (band, fine): period points; s is held at zero with fewer than four points."""
    keys = sorted(points)
    if len(keys) < 3:
        raise ValueError("a period model needs three points")
    rows = [[1.0, b, f / FINE_MAX, b * f / FINE_MAX] for b, f in keys]
    if len(keys) < 4:
        rows = [row[:3] for row in rows]
    coef, *_ = np.linalg.lstsq(np.array(rows), np.array([points[k] for k in keys]), rcond=None)
    coef = list(coef) + [0.0] * (4 - len(coef))
    return lambda band, fine: coef[0] + coef[1] * band + (coef[2] + coef[3] * band) * fine / FINE_MAX


# ---- runs ----


class TooShort(BenchError):
    """A run held fewer than two periods of the ring after it settled."""


def period_estimate(t, traces, level):
    """A rough period from any trace's crossings over the whole run, for a run that was too short."""
    spans = []
    for v in traces:
        e = measure.edges(t, v, level, rising=True)
        if len(e) > 1:
            spans.append((e[-1] - e[0]) / (len(e) - 1))
    return max(spans) if spans else 2 * float(t[-1])


class Tuning(Deck):
    """Free runs with injection off, one code a run: on the core with all its loads, or on the ring
    with its header, banks and taps alone."""

    def __init__(self, corner):
        super().__init__(corner)
        self.points = {}

    def point(self, band, fine, vddr, period, temp=None, ring=False):
        """One free run: the mean period of the eight ring nodes after the ring has settled."""
        key = (band, fine, temp, ring)
        if key not in self.points:
            try:
                self.points[key] = self.free_run(band, fine, vddr, period, temp, ring)
            except TooShort as short:
                self.points[key] = self.free_run(band, fine, vddr, 1.2 * short.args[1], temp, ring)
        return self.points[key]

    def ring_deck(self, band, fine, vddr):
        """The ring and its header, codes from kit tie cells, started as the core's deck starts it."""
        codes = bits(band, BAND_BITS) + bits(fine, FINE_BITS)
        ports = ["vdd", "0", "vddr", *["tie_hi" if b else "tie_lo" for b in codes],
                 # UP, DN, UPB, DNB: injection off; STOP, STOPB: stage 0 running
                 "tie_lo", "tie_lo", "tie_hi", "tie_hi", "stop", "stopb",
                 *RING_PORTS, *[f"t{n}" for n in RING_PORTS]]
        ring = {f"p{k}": (0.0 if k % 2 == 0 else vddr) for k in range(4)}
        ring |= {f"n{k}": vddr - ring[f"p{k}"] for k in range(4)}
        names = [f"b{k}" for k in range(BAND_BITS)] + [f"f{k}" for k in range(FINE_BITS)]
        start = {"vddr": vddr, "vddp": vddr - VDDP_DROP, "tie_hi": self.c.vdd, "tie_lo": 0.0,
                 "stop": 0.0, "stopb": self.c.vdd,
                 **{f"r{node}": v for node, v in ring.items()},
                 **bank_start(self.cells(), "jw_ring", "xring", ring, dict(zip(names, codes)), running=RING_RUNNING_START)}
        return [f"* ring with its header, banks and taps, band {band}, fine {fine}",
                f".include {self.c.header}", f".include {self.c.netlist}",
                f".include {ROOT}/analog/top/jw_ring.sp", f".include {self.kit}",
                ".option method=trap klu", "Vdd vdd 0 {vdd}", "Vdrv vddd 0 {vdd}",
                "xbias vdd 0 vddr vddp jw_bias",
                "xring " + " ".join(ports) + " jw_ring",
                "xtie_hi 0 vddd tie_hi TIEHIx1_ASAP7_75t_SL",
                "xtie_lo 0 vddd tie_lo TIELOx1_ASAP7_75t_SL",
                *STOP_TIES,
                ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in start.items())]

    def core_deck(self, band, fine, vddr):
        return (self.common(f"free-running core, band {band}, fine {fine}") + self.reference(REF_START)
                + self.core(False, band, fine, 0) + [self.initial(vddr, vddr - VDDP_DROP, band, fine)])

    def free_run(self, band, fine, vddr, period, temp, ring):
        name = f"b{band}_f{fine}" + ("" if temp is None else f"_t{temp:g}") + ("_ring" if ring else "")
        settle = max(SETTLE, SETTLE_PERIODS * period)
        stop = settle + max(WINDOW, WINDOW_PERIODS * period)
        lines = (self.ring_deck if ring else self.core_deck)(band, fine, vddr)
        if temp is not None:
            lines.insert(2, f".temp {temp:g}")  # after the header's own
        prefix = "" if ring else "xcore."
        nodes = [f"v({prefix}{n})" for n in RING_PORTS]
        w = self.run(name, lines, stop, self.tstep, nodes + [f"v({prefix}vddr)"])
        settled = w["time"] > settle
        level = float(np.mean(w[f"v({prefix}vddr)"][settled])) / 2
        traces = [w[n] for n in nodes]
        try:
            found, drift = mean_period(w["time"], traces, level, settle)
        except ValueError as error:
            raise TooShort(f"{name}: {error}", period_estimate(w["time"], traces, level)) from None
        return {"period": found, "vddr": 2 * level, "drift_ppm": drift}

    def batch(self, jobs):
        """Runs side by side; each job is (band, fine, vddr, period guess[, temp[, ring]])."""
        keys = [(job[0], job[1], job[4] if len(job) > 4 else None, len(job) > 5 and job[5]) for job in jobs]
        fresh = [job for job, key in zip(jobs, keys) if key not in self.points]
        if fresh:
            parallel([(self.point, *job) for job in fresh], WORKERS)
        return [self.points[key] for key in keys]


# ---- the bench ----


def search_bands(measured, periods):
    """The bands at 3 and 4 GHz: for each target the band the period model places nearest at mid
    fine, run at both fine ends, and taken once the target lies in the middle half of its range."""
    chosen = {}
    for _ in range(4):
        model = local_model(periods, set(chosen.values()))[0] if chosen else fit_periods(periods)
        for target in (LOW_HZ, HIGH_HZ):
            band = chosen.get(target)
            if band is not None and (band, 0) in periods and (band, FINE_MAX) in periods:
                fast, slow = periods[(band, 0)], periods[(band, FINE_MAX)]
                if abs(1 / target - (fast + slow) / 2) <= (slow - fast) / 4:
                    continue
            chosen[target] = min(range(BAND_MAX + 1), key=lambda b: abs(model(b, MID_FINE) - 1 / target))
        jobs = [(b, f, model(b, f)) for b in sorted(set(chosen.values())) for f in (0, FINE_MAX)
                if (b, f) not in periods]
        if not jobs:
            return chosen
        measured(jobs)
    raise BenchError(f"the band search did not settle: {chosen}")


def local_model(periods, bands):
    """The period model fitted on the runs within two bands of `bands`, and its worst error (%)
    where it has more points than terms."""
    near = {key: p for key, p in periods.items() if min(bands) - 2 <= key[0] <= max(bands) + 2}
    model = fit_periods(near if len(near) >= 4 else periods)
    error = 100 * max(abs(model(*key) / p - 1) for key, p in near.items()) if len(near) > 4 else None
    return model, error


def search_overlap(measured, periods):
    """The worst pair touching 3-4 GHz. A period model fitted near the span gives every pair; its
    worst pair left unrun is run until every pair left to it is better than the worst run by twice
    the model's error."""
    for _ in range(6):
        model = fit_periods(periods)
        bands = {b for pair in overlaps({b: (1 / model(b, 0), 1 / model(b, FINE_MAX))
                                         for b in range(BAND_MAX + 1)}) for b in pair}
        model, error = local_model(periods, bands)
        inferred = overlaps({b: (1 / model(b, 0), 1 / model(b, FINE_MAX)) for b in range(BAND_MAX + 1)})
        runs = {(slow, fast): pair_overlap(1 / periods[(slow, 0)], 1 / periods[(fast, FINE_MAX)])
                for slow, fast in inferred if (slow, 0) in periods and (fast, FINE_MAX) in periods}
        rest = {pair: value for pair, value in inferred.items() if pair not in runs}
        if runs and error and (not rest or worst_overlap(rest)[1] - 2 * error > worst_overlap(runs)[1]):
            return runs, rest, error
        slow, fast = worst_overlap(rest)[0]
        measured([(slow, 0, model(slow, 0)), (fast, FINE_MAX, model(fast, FINE_MAX))])
    raise BenchError("the search did not reach the worst band pair")


def tuning_mode():
    corner = Corner.from_env()
    bench = Tuning(corner)
    periods = {}
    vddr = corner.vdd - VDDR_BELOW_VDD

    def measured(jobs, temp=None, ring=False):
        """Runs on the core at this temperature fill the period table; the others are returned."""
        found = bench.batch([(band, fine, vddr, guess, temp, ring) for band, fine, guess in jobs])
        if temp is None and not ring:
            periods.update({(band, fine): run["period"] for (band, fine, _), run in zip(jobs, found)})
        return [run["period"] for run in found]

    # end bands, and band 0's fine range to place the first model; the slowest code's run is sized
    # from band 0 (4.1 times its period at tt, 4.6 at ss)
    fast = measured([(0, 0, 150e-12), (0, FINE_MAX, 200e-12)])[0]
    measured([(BAND_MAX, FINE_MAX, 4.4 * fast)])
    ends = [bench.points[(b, f, None, False)]["vddr"] for b, f in ((0, 0), (BAND_MAX, FINE_MAX))]
    vddr = float(np.mean(ends))

    chosen = search_bands(measured, periods)
    runs, rest, fit_error = search_overlap(measured, periods)
    pair, worst = worst_overlap(runs)
    model = fit_periods(periods)
    low_band, high_band = chosen[LOW_HZ], chosen[HIGH_HZ]

    # drift: the same codes (fine 0 in the bands at 3 and 4 GHz) at the other end of 0-100 C
    other = TEMP_RANGE[1] if corner.temp < sum(TEMP_RANGE) / 2 else TEMP_RANGE[0]
    jobs = [(b, 0, model(b, 0)) for b in (low_band, high_band)]
    here = measured(jobs)
    away = measured(jobs, temp=other)
    drift = {}
    for band, t_here, t_away in zip((low_band, high_band), here, away):
        cold, hot = (t_here, t_away) if other > corner.temp else (t_away, t_here)
        drift[band] = 100 * (cold / hot - 1)

    # carries of the fine code in the band at 4 GHz, on the ring with its banks and taps: a carry is
    # a property of the banks, and counted in this deck's own LSB
    codes = sorted({0, FINE_MAX} | {2**k - 1 for k in range(FINE_BITS)} | {2**k for k in range(FINE_BITS)})
    ring_periods = measured([(high_band, c, model(high_band, c)) for c in codes], ring=True)
    steps = carry_steps(dict(zip(codes, ring_periods)))

    print(f"vddr_v = {vddr:.4f}")
    print(f"fmax_ghz = {1 / periods[(0, 0)] / 1e9:.4f}")
    print(f"fmin_ghz = {1 / periods[(BAND_MAX, FINE_MAX)] / 1e9:.4f}")
    print(f"overlap_pct = {worst:.3f}")
    print(f"overlap_slower_band = {pair[0]}")
    print("overlap pairs run (slower/faster band, %): "
          + ", ".join(f"{s}/{f} {v:.2f}" for (s, f), v in sorted(runs.items())))
    print(f"overlap_pairs_run = {len(runs)}")
    print(f"overlap_pairs_fitted = {len(rest)}")
    if rest:
        print(f"overlap_fitted_worst_pct = {worst_overlap(rest)[1]:.3f}")
    print(f"tuning_fit_error_pct = {fit_error:.3f}")
    for target, band in ((LOW_HZ, low_band), (HIGH_HZ, high_band)):
        tag = f"{target / 1e9:.0f}ghz"
        t0, t1 = periods[(band, 0)], periods[(band, FINE_MAX)]
        print(f"band_{tag} = {band}")
        print(f"fine_range_pct_{tag} = {100 * (t1 / t0 - 1):.3f}")
        print(f"fine_lsb_ppm_{tag} = {1e6 * (t1 - t0) / FINE_MAX * target:.2f}")
        print(f"drift_pct_{tag} = {drift[band]:.3f}")
    print(f"drift_pct = {max(drift.values(), key=abs):.3f}")
    print(f"drift_other_temp_c = {other:g}")
    print(f"fine_monotonic = {int(steps['monotonic'])}")
    print(f"fine_carry_worst_lsb = {steps['worst_carry']:.3f}")
    print(f"fine_carry_worst_bit = {min(steps['carries'], key=steps['carries'].get)}")
    print(f"fine_dnl_worst_lsb = {steps['worst_dnl']:.3f}")
    print(f"fine carries in band {high_band}, bit: step in LSB (ring deck): "
          + ", ".join(f"{k}: {v:.2f}" for k, v in steps["carries"].items()))
    print(f"settle_drift_worst_ppm = {max(abs(p['drift_ppm']) for p in bench.points.values()):.1f}")
    with open(corner.folder / "tuning_points.csv", "w") as table:  # for the plot in doc/
        table.write("deck,band,fine,temp_c,period_ps,freq_ghz\n")
        for (band, fine, temp, ring), run in sorted(bench.points.items(), key=lambda item: str(item[0])):
            table.write(f"{'ring' if ring else 'core'},{band},{fine},{corner.temp if temp is None else temp:g},"
                        f"{run['period'] * 1e12:.4f},{1e-9 / run['period']:.5f}\n")
    print(f"runs_core = {sum(1 for key in bench.points if not key[3])}")
    print(f"runs_ring = {sum(1 for key in bench.points if key[3])}")


if __name__ == "__main__":
    sys.exit(main(tuning_mode))
