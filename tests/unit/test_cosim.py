"""benches/cosim.py, benches/tb/jw_loop_top.sv and rtl/jw_track.sv.

Icarus cases drive jw_loop_top as the bridges do (complemented vectors) and hold the parsed trace
to exact answers and to the top's twin; one short ngspice case checks the analog nodes through the
kit inverters.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[2]
from benches import cosim
from benches import kit
from model.track import LoopTop

BAND = [f"nb{i}" for i in range(5)]
FINE = [f"nf{i}" for i in range(11)]
TRIM = [f"nt{i}" for i in range(8)]
OUT_BITS = 1 + 8 + 5 + 11


# ---------------------------------------------------------------- helpers

def _models(lines):
    """.model name -> (type, {param: value}) from lines()."""
    out = {}
    for ln in lines:
        if ln.lower().startswith(".model"):
            tok = ln.split(None, 3)
            params = dict(re.findall(r"(\w+)=(\{[^}]*\}|\"[^\"]*\"|\[[^\]]*\]|\S+)", tok[3]))
            out[tok[1]] = (tok[2], params)
    return out


def _elements(lines, letter):
    return [ln for ln in lines if ln[:1] == letter]


def _brackets(line):
    return [grp.split() for grp in re.findall(r"\[([^\]]*)\]", line)]


def _fake_vvp(tmp_path):
    vvp = tmp_path / "jw_loop.vvp"
    vvp.write_text("#! vvp\n")
    return vvp


TB = """`timescale 1ps / 1ps
module tb;
    // Bridge view: dig_in_n = ~{{bb_late, clk_ref}}, analog code = dig_out.
    logic [1:0]  din_n = 2'b11;
    logic [24:0] dout;
    jw_loop_top dut (.dig_in_n(din_n), .dig_out(dout));
    localparam int N = {n};
    localparam logic [N-1:0] LATE = {late};
    always @(dout)
        $display("TBOUT t=%0t inj=%b trim=%b band=%b fine=%b", $time, dout[24], dout[23:16],
                 dout[15:11], dout[10:0]);
    initial begin
        for (int i = 0; i < N; i++) begin
            #1000 din_n[0] = 1'b0;                       // clk_ref rises at 1 ns + 4 ns * i
            #1000 din_n[1] = (i == {bbx}) ? 1'bx : ~LATE[i];  // bb_late settles 1 ns later
            #1000 if ({xfall}) begin din_n[0] = 1'bx; #1; end
            din_n[0] = 1'b1;                             // clk_ref falls at 3 ns + 4 ns * i
            #1000;
        end
        $finish;
    end
endmodule
"""

TOP = dict(preset_band=22, preset_fine=1024, acq_s=100, shift_acq=0, shift_trk=4, dec_m=1,
           preset_trim=128, skip_phase=0, k=4, ofs_acq=0)


def _run_top(tmp_path, votes, xfall=False, bbx=-1, **kw):
    """Run jw_loop_top in Icarus; votes[j] is bb_late at decision j (cycle 0 is the reset cycle)."""
    cfg = cosim.write_config(tmp_path, **(TOP | kw))
    late = [0] + list(votes)
    bits = "".join(str(b) for b in reversed(late))          # bit i = cycle i
    tb = tmp_path / "tb.sv"
    tb.write_text(TB.format(n=len(late), late=f"{len(late)}'b{bits}", xfall=int(xfall), bbx=bbx))
    vvp = tmp_path / "tb.vvp"
    res = subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(vvp), str(cfg),
                          *map(str, cosim.RTL_FILES), str(tb)],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0 and not res.stderr.strip(), res.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    trace = cosim.read_trace(run.stdout) if bbx < 0 else []
    outs = []
    for m in re.finditer(r"^TBOUT t=(\d+) inj=(\S+) trim=(\S+) band=(\S+) fine=(\S+)$",
                         run.stdout, re.M):
        outs.append((int(m[1]), m[2], m[3], m[4], m[5]))
    return trace, outs, run.stdout


def _code_at(outs, t_ps):
    """The analog-side code (inj, trim, band, fine) holding just after t_ps."""
    cur = None
    for t, inj, trim, band, fine in outs:
        if t <= t_ps:
            cur = (int(inj, 2), int(trim, 2), int(band, 2), int(fine, 2))
    return cur


# ---------------------------------------------------------------- lines()

def _lines(tmp_path, vss="0", **kw):
    return cosim.lines(_fake_vvp(tmp_path), "clk", "bb", BAND, FINE, "injen", "vdd", vss,
                       **({"trim_nodes": TRIM} | kw))


def test_lines_set_every_delay(tmp_path):
    ln = _lines(tmp_path)
    models = _models(ln)
    kinds = sorted(kind for kind, _ in models.values())
    assert kinds == ["adc_bridge", "d_cosim", "dac_bridge"]
    for name, (kind, p) in models.items():
        need = {"adc_bridge": ("rise_delay", "fall_delay"),
                "dac_bridge": ("t_rise", "t_fall"),
                "d_cosim": ("delay",)}[kind]
        for key in need:
            assert key in p, f"{name}: {key} left at XSPICE's default"
            assert 1e-12 <= float(p[key]) <= 10e-12, f"{name}: {key} = {p[key]}"
    adc = next(p for k, p in models.values() if k == "adc_bridge")
    assert adc["in_low"] == "{0.3*vdd}" and adc["in_high"] == "{0.7*vdd}"
    dac = next(p for k, p in models.values() if k == "dac_bridge")
    assert dac["out_low"] == "0" and dac["out_high"] == "{vdd}"
    cs = next(p for k, p in models.values() if k == "d_cosim")
    assert cs["simulation"] == '"ivlng"'
    assert str((tmp_path / "jw_loop.vvp").resolve()) in cs["sim_args"]
    for a in _elements(ln, "A"):
        assert a.split()[-1] in models


def test_lines_polarity_and_bit_order(tmp_path):
    """One kit inverter into the logic and two out of it, and the vectors' order is MSB first."""
    ln = _lines(tmp_path)
    by_out, by_in = {}, {}      # Y net -> (cell, A net); A net -> (cell, Y net)
    for x in _elements(ln, "X"):
        tok = x.split("$")[0].split()
        assert tok[1:3] == ["0", "vdd"]            # kit pin order VSS VDD A Y
        by_out[tok[4]] = (tok[5], tok[3])
        by_in[tok[3]] = (tok[5], tok[4])
    adc, dut, dac = (_brackets(a) for a in _elements(ln, "A"))
    # inputs: analog -> INVx1 -> adc_bridge -> d_cosim, in the order {bb_late, clk_ref}
    assert [by_out[n] for n in adc[0]] == [(cosim.INV_IN, "bb"), (cosim.INV_IN, "clk")]
    assert dut[0] == adc[1]
    # outputs: d_cosim -> dac_bridge -> INVx1 -> INVx2 -> analog,
    # {inj_en, trim[7:0], band[4:0], fine[10:0]}
    assert dac[0] == dut[1]
    assert len(by_in) == len(by_out) == 2 + 2 * OUT_BITS
    want = ["injen"] + TRIM[::-1] + BAND[::-1] + FINE[::-1]
    first = [by_in[n] for n in dac[1]]
    assert [cell for cell, _ in first] == [cosim.INV_IN] * OUT_BITS
    assert [by_in[net] for _, net in first] == [(cosim.INV_OUT, w) for w in want]
    # the top inverts the inputs and drives the true code, so that time zero reads all zeros
    top = cosim.RTL_FILES[1].read_text()
    assert "clk_ref = ~dig_in_n[0]" in top and "bb_late = ~dig_in_n[1]" in top
    assert "assign dig_out = {inj_o, trim_o, band_o, fine_o};" in top


def test_lines_trim_on_own_nodes_when_not_given(tmp_path):
    ln = _lines(tmp_path, trim_nodes=None)
    outs = [x.split("$")[0].split()[4] for x in _elements(ln, "X") if "_o" in x.split()[0]]
    assert outs[1:9] == [f"cs_t{i}" for i in reversed(range(8))]


def test_lines_differential_vss(tmp_path):
    ln = _lines(tmp_path, vss="vss")
    adc, _, dac = (" ".join(g[0 if i == 0 else 1]) for i, g in
                   enumerate(_brackets(a) for a in _elements(ln, "A")))
    assert adc == "%vd(cs_bb_b vss) %vd(cs_clk_b vss)"
    assert dac.count("%vd(") == OUT_BITS and dac.count(" vss)") == OUT_BITS


def test_lines_refuse_bad_input(tmp_path):
    vvp = _fake_vvp(tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.lines(vvp, "clk", "bb", BAND[:4], FINE, "injen", "vdd", "0", trim_nodes=TRIM)
    with pytest.raises(cosim.CosimError):
        cosim.lines(vvp, "clk", "bb", BAND, FINE + ["x"], "injen", "vdd", "0", trim_nodes=TRIM)
    with pytest.raises(cosim.CosimError, match="trim"):
        cosim.lines(vvp, "clk", "bb", BAND, FINE, "injen", "vdd", "0", trim_nodes=TRIM[:7])
    with pytest.raises(cosim.CosimError):
        cosim.lines(tmp_path / "missing.vvp", "clk", "bb", BAND, FINE, "injen", "vdd", "0")
    upper = tmp_path / "Run"
    upper.mkdir()
    (upper / "jw_loop.vvp").write_text("#! vvp\n")
    with pytest.raises(cosim.CosimError, match="lowercase"):
        cosim.lines(upper / "jw_loop.vvp", "clk", "bb", BAND, FINE, "injen", "vdd", "0")


# ---------------------------------------------------------------- compile()

def test_compile_builds(tmp_path):
    vvp = cosim.compile(tmp_path, 3, 100, 8, preset_trim=77, skip_phase=5, k=6, ofs_acq=3)
    assert vvp == tmp_path / cosim.VVP_NAME and vvp.stat().st_size > 0
    cfg = (tmp_path / cosim.CFG_NAME).read_text()
    for line in ("JW_PRESET_FINE 100", "JW_DEC 0", "JW_PRESET_TRIM 77", "JW_SKIP_PHASE 5",
                 "JW_K 6", "JW_OFS_ACQ 3", "JW_ACQ_S 8"):
        assert f"`define {line}\n" in cfg


def test_compile_fails_on_broken_source(tmp_path):
    bad = tmp_path / "jw_track.sv"
    bad.write_text(cosim.RTL_FILES[0].read_text().replace("assign fine ", "assign fine = = ", 1))
    with pytest.raises(cosim.CosimError, match="iverilog failed"):
        cosim.compile(tmp_path, 3, 100, 8, sources=(bad, cosim.RTL_FILES[1]))
    assert not (tmp_path / cosim.VVP_NAME).exists()


def test_compile_fails_on_missing_source_and_tool(tmp_path):
    with pytest.raises(cosim.CosimError, match="missing source"):
        cosim.compile(tmp_path, 3, 100, 8, sources=(tmp_path / "nope.sv", cosim.RTL_FILES[1]))
    with pytest.raises(cosim.CosimError, match="did not run"):
        cosim.compile(tmp_path, 3, 100, 8, iverilog=str(tmp_path / "no-iverilog"))


@pytest.mark.parametrize("kw", [dict(preset_band=32), dict(preset_fine=-1), dict(preset_fine=2048),
                                dict(dec_m=0), dict(shift_trk=8), dict(preset_fine=1.5),
                                dict(k=2), dict(k=8, skip_phase=8), dict(ofs_acq=8),
                                dict(preset_trim=256)])
def test_compile_refuses_out_of_range(tmp_path, kw):
    args = dict(preset_band=3, preset_fine=100, acq_s=8) | kw
    with pytest.raises(cosim.CosimError):
        cosim.compile(tmp_path, **args)


# ---------------------------------------------------------------- the filter through the top

def test_classes_skips_fine_and_trim_known_answer(tmp_path):
    """K = 4 from count 0, every decision late, no search: window e + 1 is skipped for edges
    e = 3, 7, 11; the unused decision's edge moves the trim by the period's class I sum (+4 from
    the first four, +2 after), each class S decision moves fine down one LSB."""
    trace, outs, _ = _run_top(tmp_path, [1] * 12)
    assert "".join(r["cls"] for r in trace) == "IIII-SII-SII"
    assert [r["inj"] for r in trace] == [1, 1, 1, 0] * 3
    assert [r["trim"] for r in trace] == [128] * 4 + [129] * 4 + [130] * 4
    assert [r["fine"] for r in trace] == [1024] * 5 + [1023] * 4 + [1022] * 3
    assert [r["t"] for r in trace] == [7.0 + 4 * j for j in range(12)]
    assert {r["band"] for r in trace} == {22} and {r["gear"] for r in trace} == {0}
    for r in trace:
        assert _code_at(outs, int(r["t"] * 1000)) == (r["inj"], r["trim"], 22, r["fine"])


def test_early_decisions_move_the_other_way(tmp_path):
    trace, _, _ = _run_top(tmp_path, [0] * 12)
    assert trace[-1]["trim"] == 128 - 2 and trace[-1]["fine"] == 1026


def test_skip_phase_places_the_first_skip(tmp_path):
    trace, _, _ = _run_top(tmp_path, [0] * 8, skip_phase=2)
    assert [r["inj"] for r in trace] == [1, 0, 1, 1, 1, 0, 1, 1]
    assert "".join(r["cls"] for r in trace) == "II-SII-S"


def test_codes_move_only_on_falling_edges_and_never_x(tmp_path):
    _, outs, _ = _run_top(tmp_path, [1, 0, 1, 1, 0, 0, 1, 1, 1, 0])
    assert outs[0][0] == 0 and _code_at(outs, 0) == (1, 128, 22, 1024)   # presets from time 0
    for t, *code in outs:
        assert not re.search(r"[xz]", "".join(code))
        if t > 0:
            assert t % 4000 == 3000, f"code changed at {t} ps, not on a falling edge"


def test_x_from_the_bridge_is_one_edge(tmp_path):
    """adc_bridge passes x between its thresholds: one falling edge must still be one decision."""
    trace, _, _ = _run_top(tmp_path, [1] * 12, xfall=True)
    assert "".join(r["cls"] for r in trace) == "IIII-SII-SII"
    assert trace[-1]["fine"] == 1022


def test_unknown_decision_from_the_bridge_fails(tmp_path):
    _, _, stdout = _run_top(tmp_path, [1] * 6, bbx=4)
    assert re.search(r"^JWERROR t=19\.000 ", stdout, re.M)
    with pytest.raises(cosim.CosimError, match="unknown"):
        cosim.read_trace(stdout)
    _, _, stdout = _run_top(tmp_path, [1] * 6, bbx=-1)
    assert "JWERROR" not in stdout


def test_fine_write_keeps_trim_band_and_skips(tmp_path):
    # K = 4 from count 0, skips after edges 3, 7, 11, 15; edge 9 writes fine 1000 and count 2
    trace, _, _ = _run_top(tmp_path, [1] * 16, k=4, ofs_acq=0, load_edge=9, load_fine=1000, load_skip=2)
    assert "".join(r["cls"] for r in trace) == "IIII-SII-SII-SII"
    assert [r["fine"] for r in trace[8:11]] == [1023, 1000, 1000]
    assert trace[9]["trim"] == trace[8]["trim"] == 130 and {r["band"] for r in trace} == {22}
    assert trace[13]["fine"] == 999


def test_gear_switch_after_acq_s_class_s_decisions(tmp_path):
    # K = 3: class S at edges 4, 7, 10 ..; two whole LSB from 1024.5, then quarters from 1022.5
    trace, _, _ = _run_top(tmp_path, [1] * 17, k=3, acq_s=2, shift_trk=2)
    assert "".join(r["cls"] for r in trace) == "III-SI-SI-SI-SI-S"
    s_rows = [r for r in trace if r["cls"] == "S"]
    assert [r["gear"] for r in s_rows] == [0, 0, 1, 1, 1]
    assert [r["fine"] for r in s_rows] == [1023, 1022, 1022, 1022, 1021]


def test_offset_search_runs_before_tracking(tmp_path):
    # two search periods (steps 2, 1) on late class I decisions, then the tracking loop joins
    trace, _, _ = _run_top(tmp_path, [1] * 16, ofs_acq=2)
    assert [r["trim"] for r in trace[3:6]] == [128, 130, 130]
    assert [r["trim"] for r in trace[7:10]] == [130, 131, 131]
    # class S at edges 5, 9, 13: the first comes during the search and is not used
    assert [r["fine"] for r in trace[:9]] == [1024] * 9
    assert [(trace[e]["cls"], trace[e]["fine"]) for e in (5, 9, 13)] == [
        ("S", 1024), ("S", 1023), ("S", 1022)]


@pytest.mark.parametrize("seed, kw", [
    (11, dict(k=8, ofs_acq=7, acq_s=6, shift_trk=3, dec_m=2, preset_trim=40, skip_phase=5)),
    (12, dict(k=5, ofs_acq=1, acq_s=3, shift_acq=1, shift_trk=7, dec_m=4, preset_fine=2045)),
])
def test_twin_matches_loop_top(tmp_path, seed, kw):
    """Seeded random decisions through jw_loop_top in Icarus give the twin's trace, row by row,
    and the analog side holds the twin's codes through every window."""
    rng = np.random.default_rng(seed)
    votes = [int(v) for v in (rng.random(300) < np.repeat(rng.random(10), 30))]
    trace, outs, _ = _run_top(tmp_path, votes, **kw)
    cfg = TOP | kw
    twin = LoopTop(cfg["preset_band"], cfg["preset_fine"], cfg["acq_s"], cfg["shift_acq"],
                   cfg["shift_trk"], cfg["dec_m"], cfg["preset_trim"], cfg["skip_phase"],
                   cfg["k"], cfg["ofs_acq"])
    rows = [twin.cycle(b) for b in [0] + votes]
    assert rows[0] is None and len(trace) == len(votes)
    for j, (got, want) in enumerate(zip(trace, rows[1:])):
        assert {key: got[key] for key in want} == want, j
        t_window = int(got["t"] * 1000) + 2100                 # the next window's UP edge
        assert _code_at(outs, t_window) == (want["inj"], want["trim"], want["band"], want["fine"])
    assert len({r["trim"] for r in trace}) > 3 and {r["cls"] for r in trace} == {"S", "I", "-"}


# ---------------------------------------------------------------- read_trace

def test_read_trace_known_and_garbled():
    rows = cosim.read_trace(
        "x\nJWTRACE t=7.023 vote=1 cls=I band=16 fine=1023 trim=128 inj=1 gear=0\n"
        "JWCODE t=7.023 band=16 fine=1023 trim=128 inj=1\n"
        "JWTRACE t=11.023 vote=0 cls=- band=3 fine=2047 trim=0 inj=0 gear=1\n")
    assert rows == [dict(t=7.023, vote=1, cls="I", band=16, fine=1023, trim=128, inj=1, gear=0),
                    dict(t=11.023, vote=0, cls="-", band=3, fine=2047, trim=0, inj=0, gear=1)]
    for bad in ("JWTRACE t=7.0 vote=2 cls=I band=16 fine=1023 trim=1 inj=1 gear=0\n",
                "JWTRACE t=7.0 vote=1 cls=I band=16 trim=1 inj=1 gear=0\n",
                "JWTRACE t=7.0 vote=1 cls=X band=16 fine=1023 trim=1 inj=1 gear=0\n",
                "JWTRACE t=7.0 vote=1 band=16 fine=1023 gear=0\n"):
        with pytest.raises(cosim.CosimError):
            cosim.read_trace(bad)


# ---------------------------------------------------------------- the bridge in ngspice

def test_ngspice_nodes_carry_the_true_code(tmp_path):
    """18 ns on transistors (tt), K = 3 from count 2, no search: the first decision (late, class I)
    sets a skip for the next window, whose edge moves the trim 128 -> 129; the class S decision
    after it takes fine 1024 -> 1023; band 22 is held."""
    pdk = os.environ.get("PDK_ROOT", "")
    assert shutil.which("ngspice"), "ngspice not installed"
    run = tmp_path
    assert str(run) == str(run).lower()
    vvp = cosim.compile(run, 22, 1024, 100, k=3, skip_phase=2, ofs_acq=0)
    (run / "kit.sp").write_text(kit.cells_text([cosim.INV_IN, cosim.INV_OUT]))
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                    f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    body = "\n".join(cosim.lines(vvp, "clk", "bb", BAND, FINE, "injen", "vdd", "0",
                                 trim_nodes=TRIM))
    names = ["injen"] + TRIM + BAND + FINE
    probes = " ".join(f"v({n})" for n in names)
    (run / "t.cir").write_text(f"""* cosim bridge check
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.include {run}/kit.sp
.param vdd=0.7
Vdd vdd 0 {{vdd}}
Vck cks 0 PULSE(0 {{vdd}} 1n 20p 20p 1.98n 4n)
Xc1 0 vdd cks ckb INVx2_ASAP7_75t_SL
Xc2 0 vdd ckb clk INVx2_ASAP7_75t_SL
Vbb bbs 0 PULSE(0 {{vdd}} 4n 20p 20p 20n 40n)
Xb1 0 vdd bbs bbb INVx2_ASAP7_75t_SL
Xb2 0 vdd bbb bb INVx2_ASAP7_75t_SL
{body}
.control
tran 1p 18n 0 5p
wrdata {run}/v.txt {probes}
quit
.endc
.end
""")
    res = subprocess.run(["ngspice", "-b", "t.cir"], cwd=run, capture_output=True, text=True,
                         timeout=300)
    log = res.stdout + res.stderr
    assert res.returncode == 0 and "error" not in log.lower(), log[-2000:]
    trace = cosim.read_trace(log)
    assert [(r["cls"], r["fine"], r["trim"], r["inj"]) for r in trace] == [
        ("I", 1024, 128, 0), ("-", 1024, 129, 1), ("S", 1023, 129, 1)]
    rows = [list(map(float, ln.split())) for ln in (run / "v.txt").read_text().splitlines()]

    def code_at(t):
        row = min(rows, key=lambda r: abs(r[0] - t))
        vals = {n: row[2 * i + 1] > 0.35 for i, n in enumerate(names)}
        trim = sum(vals[f"nt{i}"] << i for i in range(8))
        band = sum(vals[f"nb{i}"] << i for i in range(5))
        fine = sum(vals[f"nf{i}"] << i for i in range(11))
        return vals["injen"], trim, band, fine

    assert code_at(6e-9) == (True, 128, 22, 1024)
    assert code_at(9.5e-9) == (False, 128, 22, 1024)
    assert code_at(13.5e-9) == (True, 129, 22, 1024)
    assert code_at(17.5e-9) == (True, 129, 22, 1023)
