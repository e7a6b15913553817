"""The loop model fitted from block parameters: relock, tracking bandwidth, step figures."""

import copy
import math

import numpy as np
import pytest

from model import jw_loop as m

NULL = 1024
QUIET = [(0.0, 0.0)]


def sine(beta):
    return [beta / (2 * math.pi) * math.sin(2 * math.pi * j / 24) for j in range(24)]


def triangle(beta):
    """Linear with slope beta out to +-1/4 UI, back to zero at +-1/2: exact on the 24 points."""
    out = []
    for j in range(24):
        x = (j / 24 + 0.5) % 1 - 0.5
        out.append(beta * x if abs(x) <= 0.25 else beta * math.copysign(0.5 - abs(x), x))
    return out


def params(beta=0.95, lsb_ppm=103.0, table=None, course=QUIET, offset=0.0):
    return {
        "n_div": 16, "fref_hz": 250e6, "band": 5, "null_fine": NULL, "f_null_hz": 4e9,
        "prc_ui": sine(beta) if table is None else table, "beta": beta, "lsb_ppm": lsb_ppm,
        "band_step_lsb": 180.0, "sampler_offset_ui": offset, "divider": {}, "edges": {},
        "wake": {"first_edge_error_ui": 0.08, "freq_error_ppm": list(course),
                 "vddr_after_release_v": 0.63, "standby_power_mw": 0.1},
    }


# ---------------------------------------------------------------- fit

def test_fit_reads_the_parameters():
    model = m.Model.fit(params(offset=0.004))
    assert (model.n, model.band, model.null) == (16, 5, NULL)
    assert model.lsb == pytest.approx(103e-6) and model.beta == 0.95
    assert model.ui_s == pytest.approx(250e-12) and model.t_ref_s == pytest.approx(4e-9)
    assert model.prc.zero == pytest.approx(0.0, abs=1e-12)
    assert model.balance_ui == pytest.approx(0.004)
    assert model.tuning.slip_ui(NULL + 1) == pytest.approx(16 * 103e-6 / (1 - 103e-6))


def test_fitted_prc_slope_zero_and_table():
    # the table's zero moved to +0.01 UI, with a fitted slope 10 % above the table's chord
    table = [0.1 * ((j / 24 + 0.5) % 1 - 0.5 - 0.01) for j in range(24)]
    table = [v if abs(v) < 0.04 else math.copysign(0.04, v) for v in table]
    prc = m.FittedPrc(table, 0.11)
    assert prc.zero == pytest.approx(0.01)
    assert prc(0.01) == pytest.approx(0.0, abs=1e-15)
    assert (prc(0.012) - prc(0.008)) / 0.004 == pytest.approx(0.11)
    assert prc(0.25) == pytest.approx(0.024) and prc(-0.25) == pytest.approx(-0.026)
    assert prc(0.25 + 3.0) == pytest.approx(prc(0.25))
    assert prc.fixed_point(0.11 * 0.005) == pytest.approx(0.015)
    with pytest.raises(m.ModelError):
        prc.fixed_point(0.05)                                           # beyond the hold range


def test_fit_refuses_missing_and_garbled_params():
    for key in m.PARAM_KEYS:
        bad = params()
        del bad[key]
        with pytest.raises(m.ModelError, match=key):
            m.Model.fit(bad)
    for key in m.WAKE_KEYS:
        bad = params()
        del bad["wake"][key]
        with pytest.raises(m.ModelError, match=key):
            m.Model.fit(bad)
    garbled = [
        ("n_div", 16.0), ("n_div", True), ("n_div", 20), ("fref_hz", float("nan")),
        ("fref_hz", "250e6x"),
        ("band", 32), ("null_fine", -1), ("f_null_hz", 4.1e9), ("f_null_hz", float("inf")),
        ("prc_ui", sine(0.95)[:23]), ("prc_ui", sine(0.95)[:23] + [float("nan")]),
        ("prc_ui", "abc"),
        ("prc_ui", [1.0] * 24), ("beta", -0.95), ("beta", 4.5), ("beta", 0.2), ("beta", 2 * math.pi * 0.95), ("beta", None),
        ("lsb_ppm", 0.0), ("lsb_ppm", -103.0), ("lsb_ppm", "103"), ("band_step_lsb", 0.0),
        ("sampler_offset_ui", 0.3),
        ("divider", [1, 2]), ("edges", None), ("wake", [0.0]),
    ]
    for key, value in garbled:
        bad = params()
        bad[key] = value
        with pytest.raises(m.ModelError):
            m.Model.fit(bad)
    courses = [[], [(0.0,)], [(1.0, 2.0, 3.0)], [(0.0, 0.0), (0.0, 1.0)], [(5.0, 0.0), (2.0, 0.0)],
               [(-1.0, 0.0)], [(0.0, float("nan"))], "0 0", [("a", 1.0)], [(0.0, 2e5)]]
    for course in courses:
        with pytest.raises(m.ModelError):
            m.Model.fit(params(course=course))
    for key, value in (("first_edge_error_ui", 0.7), ("vddr_after_release_v", "x"),
                       ("standby_power_mw", -1.0)):
        bad = params()
        bad["wake"][key] = value
        with pytest.raises(m.ModelError):
            m.Model.fit(bad)
    bad = params()
    bad["lsb"] = 103.0                                   # a key the fit does not read
    with pytest.raises(m.ModelError, match="unknown"):
        m.Model.fit(bad)
    with pytest.raises(m.ModelError):
        m.Model.fit([("n_div", 16)])
    more = params()
    more["wake"]["first_edge_error_deg"] = 28.8                         # the wake run's other figures
    assert m.Model.fit(more).wake.first_edge_error_ui == 0.08


def test_wake_course_mean():
    course = m.WakeCourse.fit({"first_edge_error_ui": 0.0,
                               "freq_error_ppm": [(2.0, 100.0), (6.0, 300.0)],
                               "vddr_after_release_v": 0.6, "standby_power_mw": 0.0})
    assert course.mean_error(0.0, 2.0) == pytest.approx(100e-6)        # held before the first point
    assert course.mean_error(2.0, 6.0) == pytest.approx(200e-6)
    assert course.mean_error(0.0, 4.0) == pytest.approx(125e-6)     # 2 ns at 100, 2 ns at 150
    assert course.mean_error(6.0, 10.0) == pytest.approx(300e-6)       # held after the last
    assert list(course.cycle_errors(2, 4.0) * 1e6) == pytest.approx([125.0, 275.0])


# ---------------------------------------------------------------- relock

@pytest.mark.parametrize("beta", [0.05, 0.1, 0.2])
def test_relock_agrees_with_adler(beta):
    """A sine response, no frequency error, against Adler's closed form to 5 ps. The map decays by
    (1 - beta) a cycle where the flow decays by exp(-beta), and escapes the unstable root by
    (1 + beta) against exp(beta): each differs by beta/2 of the rate. The relock also counts
    whole cycles and ends at a window's corrected phase. So the map may part from the closed form
    by one cycle plus beta/2 of it."""
    model = m.Model.fit(params(beta))
    tol = m.SETTLE_TOL_S / model.ui_s
    for deg in (30.0, 90.0, 150.0, 170.0, -170.0):
        adler = m.adler_cycles(beta, deg / 360, tol)
        cycles = m.relock_cycles(model, [deg / 360])[0]
        assert abs(cycles - adler) <= 1 + beta / 2 * adler, (deg, cycles, adler)
    worst, at = m.relock_sweep(model).worst
    assert abs(at) == 170.0 and worst == m.relock_cycles(model, [170 / 360])[0] * 4.0
    assert m.relock_ns(model) == worst
    # the slow escape from near the unstable root: 170 degrees takes about twice 90
    assert worst > 1.8 * m.relock_cycles(model, [0.25])[0] * 4.0


def test_relock_grid():
    sweep = m.relock_sweep(m.Model.fit(params(0.95)))
    errors = np.sort(sweep.errors_deg)
    assert errors[0] == -170.0 and errors[-1] == 170.0
    assert np.allclose(np.diff(errors), 0.05)
    by_error = dict(zip(np.round(sweep.errors_deg, 6), sweep.ns))
    assert by_error[0.0] == 0.0
    for e in (10.0, 90.0, 170.0):                                       # an odd response: symmetric
        assert by_error[e] == by_error[-e]


def test_relock_wrong_sign_never_locks():
    """The response inverted (beta and table): the ring runs to the other zero, half a UI away."""
    model = m.Model.fit(params(-0.95, table=[-v for v in sine(0.95)]))
    assert np.all(np.isinf(m.relock_cycles(model, [0.0, 0.1, -0.3, 0.45])))
    with pytest.raises(m.NotSettled):
        m.relock_ns(model)


@pytest.mark.parametrize("beta,quiet_ns,recovery_ns", [(1.0, 16.0, 200.0), (0.5, 36.0, 208.0)])
def test_relock_supply_recovery_known_answer(beta, quiet_ns, recovery_ns):
    """The ring 2000 ppm slow for 200 ns, back to its settled frequency by 204 ns, on a response
    that is linear near lock. Slip s = 16 * 0.002 / 0.998 = 0.0321 UI a cycle holds the phase at
    s / beta from lock until the recovery ends; interval 50 runs at half the error. At beta = 1
    the phase follows the slip one cycle behind: s before window 50, s/2 = 4 ps before window 51,
    so 50 cycles. At beta = 0.5 it decays by half a window from 0.064 UI and takes the half slip
    in interval 50 (0.032, 0.048, 0.024, 0.024, 0.012): 52 cycles."""
    quiet = m.Model.fit(params(beta, table=triangle(beta)))
    assert m.relock_ns(quiet) == pytest.approx(quiet_ns)
    course = [(0.0, -2000.0), (200.0, -2000.0), (204.0, 0.0)]
    slow = m.Model.fit(params(beta, table=triangle(beta), course=course))
    assert m.relock_ns(slow) == pytest.approx(recovery_ns)
    assert m.relock_cycles(slow, [0.0])[0] * 4.0 == pytest.approx(recovery_ns)
    # the same error the other way (a fast ring) takes exactly as long
    fast = m.Model.fit(params(beta, table=triangle(beta), course=[(t, -p) for t, p in course]))
    assert m.relock_ns(fast) == pytest.approx(recovery_ns)


def test_relock_recovery_moves_the_unstable_root_inside():
    """A slow ring holds the unstable root at 1/2 - s/beta = 168.5 degrees while it lasts, so a
    short recovery (20 ns) makes the slowest start sit just inside the span, not at its end."""
    course = [(0.0, -2000.0), (20.0, -2000.0), (24.0, 0.0)]
    model = m.Model.fit(params(1.0, table=triangle(1.0), course=course))
    worst, at = m.relock_sweep(model).worst
    assert 167.5 < at < 169.5 and worst > 2 * 16.0


@pytest.mark.parametrize("sign", [1, -1])
def test_relock_root_inside_known_answer(sign):
    """A ring 2000 ppm slow for good, on the triangle: slip s = 0.0321 UI a cycle, settled phase
    s/beta, unstable root 1/2 - s/beta, so the root sits 1/2 - 2 s/beta = 156.9 degrees late of
    the settled phase (157.0 early for a ring as fast). The slowest start is a grid step off it."""
    error = -0.002 * sign
    model = m.Model.fit(params(1.0, table=triangle(1.0), course=[(0.0, error * 1e6)]))
    sweep = m.relock_sweep(model)
    slip = -16 * error / (1 + error)
    root = sign * (0.5 - 2 * abs(slip)) * 360
    assert sweep.roots_deg == pytest.approx([root], abs=0.01)
    worst, _ = sweep.worst
    beside = np.abs(np.abs(sweep.errors_deg - root) - m.RELOCK_STEP_DEG) < 1e-6
    assert np.count_nonzero(beside) == 2 and worst == np.max(sweep.ns[beside]) > 40.0
    assert not np.any(np.abs(sweep.errors_deg - root) < m.RELOCK_STEP_DEG - 1e-9)


def test_relock_from_wake():
    model = m.Model.fit(params(0.95))
    cycles = m.relock_cycles(model, [0.08])[0]
    assert m.relock_from_wake_ns(model) == pytest.approx(cycles * 4.0)


# ---------------------------------------------------------------- tracking bandwidth

def test_group_gain_known_answers():
    sigma = 0.01
    one = math.sqrt(2 / math.pi) / sigma
    assert m.group_gain(1, 0.0, sigma) == pytest.approx(one)
    # a tie moves nothing, so an even group gains as the odd one below it
    for dec_m, g in ((2, 1.0), (3, 1.5), (4, 1.5), (5, 1.875), (8, 2.1875)):
        assert m.group_gain(dec_m, 0.0, sigma) == pytest.approx(g * one)
    assert m.group_gain(16, 0.0, sigma) == pytest.approx(math.sqrt(32 / math.pi) * one, rel=0.02)
    # the votes of a group agree on the dither
    for dec_m in (1, 4, 16):
        assert m.group_gain(dec_m, sigma, 0.0) == pytest.approx(one)
    assert m.group_gain(1, 0.01, 0.02) == pytest.approx(math.sqrt(2 / math.pi) / math.sqrt(5e-4))
    # in a group of four, white noise gains more than dither of the same rms
    assert m.group_gain(4, 0.001, 0.1) * 0.1 == pytest.approx(1.5 * math.sqrt(2 / math.pi),
                                                              rel=0.01)
    assert m.group_gain(4, 0.1, 0.001) * 0.1 == pytest.approx(math.sqrt(2 / math.pi), rel=0.01)
    assert m.group_gain(4, 0.01, 0.02) > 1.1 * m.group_gain(4, 0.02, 0.01)
    for args in ((0, 0.0, sigma), (17, 0.0, sigma), (4.0, 0.0, sigma), (4, 0.0, 0.0),
                 (4, -0.01, sigma), (4, float("nan"), sigma), (4, 0.0, "0.01")):
        with pytest.raises(m.ModelError):
            m.group_gain(*args)


# ---------------------------------------------------------------- phase and frequency steps

def _traces(model):
    phase = m.step_trace(model, 0.25, 12)
    freq = m.step_trace(model, phase[-1], 8, 4)
    return phase, freq


def test_step_traces_known_answer():
    model = m.Model.fit(params(0.5, table=triangle(0.5)))
    phase, freq = _traces(model)
    assert list(phase[:4]) == pytest.approx([0.25, 0.125, 0.0625, 0.03125])
    shift = m.freq_step_shift_ui(model, 4)
    assert shift == pytest.approx(4 * 16 * 103e-6 / 0.5)
    slip = model.tuning.slip_ui(NULL + 4)
    # half of interval 0 runs on the new code
    assert freq[1] - 0.5 * freq[0] == pytest.approx(0.5 * slip)
    assert freq[-1] == pytest.approx(slip / 0.5, rel=0.02)


def test_step_figures_see_beta_and_lsb_off_by_two():
    """The "transistor" traces come from the right model; a model with beta (table and slope) or
    the LSB off by 2x misses by more than 20 %. The phase step runs at the null code, so it cannot
    see the LSB; the frequency step sees both."""
    right = m.Model.fit(params(0.95))
    phase, freq = _traces(right)
    assert m.phase_step_err_pct(right, 0.25, phase) == 0.0
    assert m.freq_step_err_pct(right, phase[-1], 4, freq) == pytest.approx(0.0, abs=1e-6)
    for scale in (2.0, 0.5):
        wrong_beta = m.Model.fit(params(0.95 * scale, table=[scale * v for v in sine(0.95)]))
        assert m.phase_step_err_pct(wrong_beta, 0.25, phase) > 20.0
        assert m.freq_step_err_pct(wrong_beta, phase[-1], 4, freq) > 20.0
        wrong_lsb = m.Model.fit(params(0.95, lsb_ppm=103.0 * scale))
        assert m.phase_step_err_pct(wrong_lsb, 0.25, phase) < 1e-9
        assert m.freq_step_err_pct(wrong_lsb, phase[-1], 4, freq) > 20.0


def test_step_figures_see_a_late_cycle_and_a_wrong_sign():
    right = m.Model.fit(params(0.95))
    phase, freq = _traces(right)
    late_phase = np.r_[phase[0], phase[:-1]]
    late_freq = np.r_[freq[0], freq[:-1]]
    assert m.phase_step_err_pct(right, 0.25, late_phase) > 20.0
    assert m.freq_step_err_pct(right, phase[-1], 4, late_freq) > 20.0
    assert m.freq_step_err_pct(right, phase[-1], -4, freq) > 150.0
    assert m.phase_step_err_pct(right, -0.25, -phase) == pytest.approx(0.0, abs=1e-9)
    # a start of the other sign is not the same response
    assert m.phase_step_err_pct(right, 0.25, -phase) > 100.0


def test_freq_step_judges_the_response_not_the_settled_phase():
    """Transistors settled 0.7 ps off the model's settled phase (the phase step's error) and then
    moving exactly as the model does: the frequency step matches. A ring still drifting at the step,
    or one that moves half as far, does not."""
    model = m.Model.fit(params(0.9, lsb_ppm=217.0))
    settled = model.prc.fixed_point(model.tuning.slip_ui(NULL))
    response = m.step_trace(model, settled, 8, 4) - settled
    offset = -0.7e-12 * 4e9
    start = settled + offset
    assert m.freq_step_err_pct(model, start, 4, start + response) == pytest.approx(0.0, abs=1e-6)
    shift = m.freq_step_shift_ui(model, 4)
    assert shift * 250 == pytest.approx(3.86, rel=0.01)  # ps: the ss run's shift
    drifting = start + response + 0.1 * shift * np.arange(8)
    assert m.freq_step_err_pct(model, start, 4, drifting) > 20.0
    assert m.freq_step_err_pct(model, start, 4, start + response / 2) > 20.0
    assert m.freq_step_err_pct(model, start, 4, start - response) > 150.0


def test_step_figures_refuse_garbled_input():
    model = m.Model.fit(params(0.95))
    phase, freq = _traces(model)
    for trace in (phase[:11], [], list(phase[:11]) + [float("nan")], "0.1,0.2", [[0.1] * 12],
                  [None] * 12):
        with pytest.raises(m.ModelError):
            m.phase_step_err_pct(model, 0.25, trace)
    for trace in (freq[:7], list(freq[:7]) + [float("inf")]):
        with pytest.raises(m.ModelError):
            m.freq_step_err_pct(model, phase[-1], 4, trace)
    with pytest.raises(m.ModelError):
        m.phase_step_err_pct(model, 0.02, phase)                # too small a step to judge by
    with pytest.raises(m.ModelError):
        m.phase_step_err_pct(model, float("nan"), phase)
    with pytest.raises(m.ModelError):
        m.freq_step_err_pct(model, phase[-1], 0, freq)
    with pytest.raises(m.ModelError):
        m.freq_step_err_pct(model, phase[-1], 4.0, freq)


def test_params_are_not_changed_by_the_fit():
    given = params(0.95)
    kept = copy.deepcopy(given)
    m.Model.fit(given)
    assert given == kept


# ---------------------------------------------------------------- the skip-referenced filter's bandwidth

def skip_model(beta=0.95, **changes):
    p = params(beta, **changes)
    p.update(trim_step_ps=0.1, trim_ref_code=128, residual_ps=0.0)
    return m.Model.fit(p)

def test_skip_track_bw_known_answer():
    """With noise far above the dither, at low frequency the code moves step g phi_S a skip period,
    and a code held still puts the class S phase at N lsb c (1/beta + 1/(1 - (1 - beta)^(K-1))),
    so f = step g N lsb fref (1/beta + 1/(1 - (1 - beta)^(K-1))) / (2 pi K). At 5 ps (0.02 UI),
    shift 2, 103 ppm, beta 0.95 and K = 8 that is 0.168 MHz, a seventh of a vote every cycle."""
    model = skip_model()
    static = 1 / 0.95 + 1 / (1 - 0.05 ** 7)
    expect = 0.25 * math.sqrt(2 / math.pi) / 0.02 * 16 * 103e-6 * 250.0 * static / (2 * math.pi * 8)
    assert expect == pytest.approx(0.168, abs=0.001)
    bw = m.skip_track_bw_mhz(model, 2, 1, noise_ps=5.0)
    assert bw == pytest.approx(expect, rel=0.03)
    half = pytest.approx(bw / 2, rel=0.03)
    assert m.skip_track_bw_mhz(model, 2, 1, noise_ps=10.0) == half
    assert m.skip_track_bw_mhz(model, 3, 1, noise_ps=5.0) == half
    assert m.skip_track_bw_mhz(model, 2, 1, noise_ps=5.0, k=16) == half


def test_skip_track_bw_unchanged_on_fixed_models():
    """The tracking gear's floor (shift 3, M = 1) on three fixed models, as the figure stood before
    the first filter's twin was taken out: 103 ppm at beta 0.95, a tt-like detector (beta 0.9,
    3.65 ps late, 0.07 ps trim step, r = 0.23 ps), and 150 ppm at beta 0.7."""
    cases = (({}, 1.1066852423675941, 0.0015193598192095514),
             ({"beta": 0.9, "offset": 3.65 / 250, "trim_step_ps": 0.07, "residual_ps": 0.23},
              0.8747746910659217, 0.001975387357179507),
             ({"beta": 0.7, "lsb_ppm": 150.0}, 1.0328989771625339, 0.002804406171963382))
    for change, bw, dither in cases:
        detector = {key: change.pop(key) for key in ("trim_step_ps", "residual_ps") if key in change}
        beta = change.pop("beta", 0.95)
        p = params(beta, **change)
        p.update(trim_step_ps=0.1, trim_ref_code=128, residual_ps=0.0)
        p.update(detector)
        model = m.Model.fit(p)
        assert m.skip_dither_ui(model, 3) == pytest.approx(dither, rel=1e-9)
        assert m.skip_track_bw_mhz(model, 3, 1) == pytest.approx(bw, rel=1e-9)


def test_skip_track_bw_floor_is_the_dither():
    model = skip_model()
    dither = m.skip_dither_ui(model, 3)
    per_lsb = 16 * 103e-6 / 0.95
    assert 0.05 * per_lsb < dither < 2 * per_lsb
    floor = m.skip_track_bw_mhz(model, 3, 1)
    assert floor == m.skip_track_bw_mhz(model, 3, 1, noise_ps=0.0)
    assert floor > m.skip_track_bw_mhz(model, 3, 1, noise_ps=2.0)


def test_skip_track_bw_refuses():
    inverted = skip_model(-0.95, table=[-v for v in sine(0.95)])
    with pytest.raises(m.ModelError):
        m.skip_track_bw_mhz(inverted, 3, 1, noise_ps=2.0)
    model = skip_model()
    for args, kwargs in (((8, 1), {}), ((3, 0), {}), ((3, 17), {}), ((3.0, 1), {}),
                         ((3, 1), {"k": 2}), ((3, 1), {"noise_ps": float("nan")}),
                         ((3, 1), {"noise_ps": "2"})):
        with pytest.raises(m.ModelError):
            m.skip_track_bw_mhz(model, *args, **kwargs)
