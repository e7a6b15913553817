"""model/track.py against rtl/jw_track.sv in Icarus, and the filter's known answers.

The RTL cases compile tests/unit/tb/tb_track.sv with iverilog in pytest's tmp folder; a missing
iverilog, vvp or verilator fails them.
"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.jw_loop import ModelError
from model.track import Track, TrackError

REPO = Path(__file__).resolve().parents[2]
RTL = REPO / "rtl" / "jw_track.sv"
TB = REPO / "tests" / "unit" / "tb" / "tb_track.sv"

# stimulus word: (field, lowest bit, width); bit 63 pulses rst_n before the edge
FIELDS = (("bb_late", 0, 1), ("inj_on", 1, 1), ("trk_en", 2, 1), ("ofs_en", 3, 1), ("gear", 4, 1),
          ("load", 5, 1), ("preset_band", 6, 5), ("preset_fine", 11, 11), ("preset_trim", 22, 8),
          ("preset_skip", 30, 8), ("cfg_shift_acq", 38, 3), ("cfg_shift_trk", 41, 3),
          ("cfg_dec", 44, 4), ("cfg_ofs_acq", 48, 3), ("hop_en", 51, 1), ("hop_step", 52, 11),
          ("cfg_skip_end", 64, 8))
OUTPUTS = ("band", "fine", "trim", "inj_en", "fine_rail", "last_late", "last_s", "last_i", "upd",
           "ofs_search", "bal_s", "bal_i", "hopped")
BASE = dict(bb_late=0, inj_on=1, trk_en=1, ofs_en=1, gear=0, load=0, preset_band=0, preset_fine=0,
            preset_trim=128, preset_skip=0, cfg_shift_acq=0, cfg_shift_trk=4, cfg_dec=0,
            cfg_ofs_acq=7, hop_en=0, hop_step=0, cfg_skip_end=None)


def _tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed: the twin cannot be checked against the RTL")


def _word(row, k):
    # cfg_skip_end None is the twin's default, K - 1
    row = dict(row)
    if row["cfg_skip_end"] is None:
        row["cfg_skip_end"] = (k - 1) % 2 ** (k - 1).bit_length()
    word = sum(int(row[name]) << lo for name, lo, _ in FIELDS)
    return word | (1 << 63) if row.get("rst") else word


def _run_rtl(tmp_path, rows, k=8, resets=None):
    _tool("iverilog")
    _tool("vvp")
    resets = resets or {}
    (tmp_path / "stim.hex").write_text("".join(f"{_word(r, k):032x}\n" for r in rows))
    vvp = tmp_path / "tb_track.vvp"
    params = [f"-Ptb_track.K={k}", f"-Ptb_track.EDGES={len(rows)}"]
    params += [f"-Ptb_track.{name.upper()}={value}" for name, value in resets.items()]
    res = subprocess.run(["iverilog", "-g2012", "-s", "tb_track", *params, "-o", str(vvp),
                          str(RTL), str(TB)], capture_output=True, text=True, timeout=120)
    assert res.returncode == 0 and not (res.stdout + res.stderr).strip(), res.stdout + res.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stderr
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    assert len(lines) == len(rows)
    return [tuple(int(x) for x in ln.split()) for ln in lines]


def _run_twin(rows, k=8, resets=None):
    resets = resets or {}
    twin = Track(k=k, **resets)
    got = []
    for row in rows:
        if row.get("rst"):
            twin.reset()
        twin.negedge(**{name: row[name] for name, _, _ in FIELDS})
        got.append(tuple(int(getattr(twin, name)) for name in OUTPUTS))
    return got


def _rows(n, **kw):
    return [dict(BASE, **kw) for _ in range(n)]


def _random_rows(seed, windows, k):
    """Segments of random decisions with random enables, gears, loads and presets."""
    rng = np.random.default_rng(seed)
    skip_max = (k - 1).bit_length()
    rows = [dict(BASE, rst=1)]
    while len(rows) < windows:
        seg = dict(BASE)
        seg.update(inj_on=int(rng.random() > 0.05), trk_en=int(rng.random() > 0.3),
                   ofs_en=int(rng.random() > 0.3), gear=int(rng.integers(2)),
                   cfg_shift_acq=int(rng.integers(8)), cfg_shift_trk=int(rng.integers(8)),
                   cfg_dec=int(rng.integers(16)), cfg_ofs_acq=int(rng.integers(8)),
                   hop_en=int(rng.random() > 0.5),
                   hop_step=int(rng.choice([0, 40, 700, 1990, rng.integers(2048)])))
        if rng.random() < 0.3:
            seg["cfg_skip_end"] = int(rng.integers(2, 2**skip_max))
        late_share = rng.choice([0.1, 0.5, 0.9, 1.0, 0.0])
        length = int(rng.integers(20, 600))
        for j in range(length):
            row = dict(seg, bb_late=int(rng.random() < late_share))
            if j == 0 and rng.random() < 0.5:
                row.update(load=1, preset_band=int(rng.integers(32)),
                           preset_fine=int(rng.choice([0, 1, 2046, 2047, rng.integers(2048)])),
                           preset_trim=int(rng.choice([0, 1, 254, 255, rng.integers(256)])),
                           preset_skip=int(rng.integers(2**skip_max)))
            if rng.random() < 0.0005:
                row["rst"] = 1
            rows.append(row)
    return rows[:windows]


# ---------------------------------------------------------------- twin against the RTL

@pytest.mark.parametrize("k, seed, resets", [
    (8, 20240, dict(reset_band=16, reset_fine=1024, reset_trim=100, reset_skip=3)),
    (5, 77, dict(reset_fine=2040, reset_trim=3, reset_skip=6)),
])
def test_twin_matches_rtl_on_random_decisions(tmp_path, k, seed, resets):
    rows = _random_rows(seed, 12000 if k == 8 else 3000, k)
    rtl = _run_rtl(tmp_path, rows, k, resets)
    twin = _run_twin(rows, k, resets)
    for edge, (a, b) in enumerate(zip(rtl, twin)):
        assert a == b, f"edge {edge}: RTL {a} twin {b} ({' '.join(OUTPUTS)})"
    trims = {r[2] for r in rtl}
    assert len(trims) > 20 and {r[3] for r in rtl} == {0, 1}
    assert sum(r[6] for r in rtl) > len(rows) // (2 * k)
    assert sum(r[12] for r in rtl) >= 3


# ---------------------------------------------------------------- band hop

@pytest.mark.parametrize("late, band, fine, want_band", [(1, 10, 40, 9), (0, 10, 2000, 11)])
def test_band_hop_moves_band_and_fine_on_one_edge(tmp_path, late, band, fine, want_band):
    """Class S votes push fine into the rail's margin: band and fine change on the same edge,
    fine by the band step the other way, and the codes then sit far from both rails."""
    step = 600
    rows = [dict(BASE, rst=1, load=1, preset_band=band, preset_fine=fine, ofs_en=0)]
    rows += _rows(200, bb_late=late, ofs_en=0, hop_en=1, hop_step=step, cfg_shift_acq=0)
    rtl = _run_rtl(tmp_path, rows)
    assert rtl == _run_twin(rows)
    hops = [e for e, r in enumerate(rtl) if r[12]]
    assert len(hops) == 1
    e = hops[0]
    before, after = rtl[e - 1], rtl[e]
    assert before[0] == band and after[0] == want_band
    assert after[1] - before[1] == (step if want_band < band else -step)
    assert 32 <= after[1] <= 2047 - 32
    # no hop without hop_en, hop_step or injection
    for kw in (dict(hop_en=0), dict(hop_step=0), dict(inj_on=0)):
        rows2 = rows[:1] + [dict(r, **kw) for r in rows[1:]]
        assert not any(r[-1] for r in _run_twin(rows2))


def test_band_hop_stays_off_at_the_band_ends():
    twin = Track(k=8, reset_inj=1)
    twin.negedge(0, load=1, preset_band=0, preset_fine=40)
    for _ in range(200):
        twin.negedge(1, ofs_en=0, hop_en=1, hop_step=600)
    assert twin.band == 0 and twin.fine < 32 and not twin.hopped
    twin.negedge(0, load=1, preset_band=31, preset_fine=2000)
    for _ in range(200):
        twin.negedge(0, ofs_en=0, hop_en=1, hop_step=600)
    assert twin.band == 31 and twin.fine > 2047 - 32 and not twin.hopped


# ---------------------------------------------------------------- K below 3 is refused

def test_k2_refused_by_twin():
    with pytest.raises(TrackError, match="k >= 3"):
        Track(k=2)
    assert issubclass(TrackError, ModelError) and issubclass(TrackError, ValueError)
    Track(k=3)


def test_k2_refused_by_icarus_and_verilator(tmp_path):
    _tool("iverilog")
    _tool("verilator")
    res = subprocess.run(["iverilog", "-g2012", "-Pjw_track.K=2", "-o", str(tmp_path / "k2.vvp"),
                          str(RTL)], capture_output=True, text=True, timeout=60)
    assert res.returncode != 0 and "K >= 3" in res.stdout + res.stderr
    res = subprocess.run(["verilator", "--lint-only", "-GK=2", str(RTL)], capture_output=True,
                         text=True, timeout=60)
    assert res.returncode != 0 and "K >= 3" in res.stdout + res.stderr
    for k in (3, 8):
        res = subprocess.run(["verilator", "--lint-only", "-Wall", f"-GK={k}", str(RTL)],
                             capture_output=True, text=True, timeout=60)
        assert res.returncode == 0, res.stdout + res.stderr


# ---------------------------------------------------------------- known answers (twin)

def _drive(twin, rows):
    """Edges of rows; per edge the codes after it and the class of its decision."""
    out = []
    for row in rows:
        twin.negedge(**{name: row[name] for name, _, _ in FIELDS})
        out.append(dict(inj_en=twin.inj_en, cls=twin.cls, band=twin.band, fine=twin.fine,
                        trim=twin.trim))
    return out


def test_skip_every_kth_window_never_two_in_a_row():
    for k in (3, 4, 8, 13):
        twin = Track(k=k, reset_inj=1)
        out = _drive(twin, _rows(20 * k, trk_en=1, ofs_en=0))
        inj = [o["inj_en"] for o in out]
        skips = [i for i, v in enumerate(inj) if v == 0]
        # reset count 0: the edge at count K-1 makes the next window the skip
        assert skips[0] == k - 1 and np.all(np.diff(skips) == k), (k, skips[:5])
        assert len(skips) == 20
        assert all(a or b for a, b in zip(inj, inj[1:]))


def test_skip_phase_preset_places_the_skips():
    twin = Track(k=8, reset_inj=1)
    rows = [dict(BASE, load=1, preset_skip=5, ofs_en=0)] + _rows(30, ofs_en=0)
    inj = [o["inj_en"] for o in _drive(twin, rows)]
    # the load edge injects; counts 5, 6, 7 follow, so edge 3 sets a skip for its next window
    assert [i for i, v in enumerate(inj) if not v] == [3, 11, 19, 27]


def test_no_skip_while_both_loops_are_disabled():
    twin = Track(k=4, reset_inj=1)
    out = _drive(twin, _rows(40, trk_en=0, ofs_en=0))
    assert all(o["inj_en"] == 1 for o in out)
    assert all(o["cls"] == "I" for o in out)
    out = _drive(twin, _rows(12, trk_en=0, ofs_en=0, inj_on=0))
    assert all(o["inj_en"] == 0 for o in out)
    out = _drive(twin, _rows(12, trk_en=0, ofs_en=1))
    assert [o["inj_en"] for o in out].count(0) == 3


def test_class_s_only_after_a_skip():
    twin = Track(k=8, reset_inj=1)
    out = _drive(twin, _rows(200, bb_late=1))
    inj = [1] + [o["inj_en"] for o in out]    # inj[e] is window e's injection
    for e, o in enumerate(out):
        skipped, after_skip = inj[e] == 0, e > 0 and inj[e - 1] == 0
        want = None if skipped else "S" if after_skip else "I"
        assert o["cls"] == want, e
    assert [o["cls"] for o in out].count("S") == 24


def test_class_s_moves_fine_down_class_i_moves_trim_up():
    twin = Track(k=8, reset_fine=1000, reset_inj=1, reset_ofs_acq=0)
    out = _drive(twin, _rows(80, bb_late=1, cfg_ofs_acq=0))
    # skips of windows 8, 16 .. 72: nine class S decisions (1 LSB each) and nine trim steps
    assert out[-1]["fine"] == 991 and out[-1]["trim"] == 137
    twin = Track(k=8, reset_fine=1000, reset_inj=1, reset_ofs_acq=0)
    out = _drive(twin, _rows(80, bb_late=0))
    assert out[-1]["fine"] == 1009 and out[-1]["trim"] == 119


def test_trim_moves_once_a_period_by_the_sign_of_the_class_i_sum():
    twin = Track(k=8, reset_trim=50, reset_ofs_acq=0, reset_inj=1)
    # one period: skip (unused), S, then six class I decisions; the trim moves at the next skip
    periods = [[1, 1, 1, 1, 0, 0], [0, 0, 0, 0, 1, 1], [1, 0, 1, 0, 1, 0], [1, 1, 1, 1, 1, 0]]
    want = [50, 49, 49, 50]
    got = []
    # edges 0..7 are class I (all early) and window 8 is the first skip, whose edge moves the trim
    out = _drive(twin, _rows(9, bb_late=0, trk_en=0))
    assert [o["cls"] for o in out] == ["I"] * 8 + [None]
    assert [o["trim"] for o in out] == [50] * 8 + [49]
    for bbs, trim in zip(periods, want):
        # S decision (late, ignored by the offset loop), six class I, then the skip's edge
        out = _drive(twin, [dict(BASE, bb_late=b, trk_en=0) for b in [1, *bbs, 0]])
        assert [o["cls"] for o in out] == ["S"] + ["I"] * 6 + [None]
        assert all(o["trim"] == out[0]["trim"] for o in out[:-1])
        got.append(out[-1]["trim"])
    assert got == want


@pytest.mark.parametrize("target", [0, 1, 37, 127, 128, 200, 254, 255])
def test_binary_search_reaches_a_target_in_8_periods(target):
    twin = Track(k=8, reset_trim=128, reset_inj=1)
    twin.negedge(0, load=1, preset_trim=128, cfg_ofs_acq=7, trk_en=0)
    periods = edge = 0
    while periods < 8:
        edge += 1
        # class I decisions late while SCLK is early of the balance, half and half on it
        bb = 1 if twin.trim < target else 0 if twin.trim > target else edge % 2
        before = twin.trim
        twin.negedge(bb, trk_en=0)
        if twin.cls is None:
            periods += 1
            assert abs(twin.trim - before) in (0, 1, 2, 4, 8, 16, 32, 64)
    assert twin.trim == target and twin.ofs_search == 0
    for _ in range(8 * 8):
        edge += 1
        twin.negedge(1 if twin.trim < target else 0 if twin.trim > target else edge % 2, trk_en=0)
    assert twin.trim == target


def test_tracking_gear_decimation_counts_class_s():
    twin = Track(k=4, reset_fine=500, reset_inj=1)
    # M = 2, shift 0 in the tracking gear: two class S late decisions a step
    out = _drive(twin, _rows(34, bb_late=1, gear=1, cfg_shift_trk=0, cfg_dec=1, ofs_en=0))
    assert [o["cls"] for o in out].count("S") == 8 and out[-1]["fine"] == 496


def test_load_sets_presets_with_half_lsb_and_holds_skips_on_its_edge():
    twin = Track(k=8, reset_inj=1)
    twin.negedge(1, load=1, preset_band=9, preset_fine=77, preset_trim=200, preset_skip=7)
    assert (twin.band, twin.fine, twin.trim, twin.inj_en) == (9, 77, 200, 1)
    assert twin.acc & 63 == 32
    twin.negedge(1)
    assert twin.inj_en == 0


def test_twin_refuses_bad_inputs():
    twin = Track()
    with pytest.raises(TrackError):
        twin.negedge(2)
    with pytest.raises(TrackError):
        twin.negedge(0, preset_fine=2048)
    with pytest.raises(TrackError):
        twin.negedge(0, cfg_ofs_acq=8)
    with pytest.raises(TrackError):
        twin.negedge(True)
    with pytest.raises(TrackError):
        Track(k=8, reset_skip=8)


@pytest.mark.parametrize("target", [100.0, 100.3, 100.5, 100.8])
def test_trim_limit_cycle_does_not_bias_class_s(target):
    """A fixed sampler offset (the class I balance at a trim of target, white noise of half a
    step): the trim that the class S decisions meet averages within a quarter step of target."""
    rng = np.random.default_rng(5)
    twin = Track(k=8, reset_trim=90, reset_ofs_acq=0, reset_inj=1)
    met = []
    for _ in range(8 * 2000):
        late = int(twin.trim + rng.normal(0.0, 0.5) < target)
        trim = twin.trim
        twin.negedge(late, trk_en=0)
        if twin.cls == "S":
            met.append(trim)
    met = np.array(met[100:])
    assert abs(met.mean() - target) < 0.25, met.mean()
