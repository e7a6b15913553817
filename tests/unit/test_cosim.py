"""benches/cosim.py, benches/tb/jw_loop_top.sv and rtl/jw_track.sv.

Icarus cases drive jw_loop_top as the bridges do (complemented vectors) and hold the parsed trace
to exact answers; one short ngspice case checks the analog nodes through the kit inverters.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
from benches import cosim
from benches import kit

BAND = [f"nb{i}" for i in range(5)]
FINE = [f"nf{i}" for i in range(11)]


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
    logic [16:0] dout;
    jw_loop_top dut (.dig_in_n(din_n), .dig_out(dout));
    localparam int N = {n};
    localparam logic [N-1:0] LATE = {late};
    always @(dout)
        $display("TBOUT t=%0t inj=%b band=%b fine=%b", $time, dout[16], dout[15:11],
                 dout[10:0]);
    initial begin
        for (int i = 0; i < N; i++) begin
            #1000 din_n[0] = 1'b0;                       // clk_ref rises at 1 ns + 4 ns * i
            #1000 din_n[1] = ~LATE[i];                   // bb_late settles 1 ns later
            #1000 if ({xfall}) begin din_n[0] = 1'bx; #1; end
            din_n[0] = 1'b1;                             // clk_ref falls at 3 ns + 4 ns * i
            #1000;
        end
        $finish;
    end
endmodule
"""


def _run_top(tmp_path, votes, preset_band=22, preset_fine=1024, acq_cycles=100, shift_acq=0,
             shift_trk=4, dec_m=1, xfall=False):
    """Run jw_loop_top in Icarus; votes[j] is bb_late at vote j (cycle 0 is the reset cycle)."""
    cfg = cosim.write_config(tmp_path, preset_band, preset_fine, acq_cycles, shift_acq,
                             shift_trk, dec_m)
    late = [0] + list(votes)
    bits = "".join(str(b) for b in reversed(late))          # bit i = cycle i
    tb = tmp_path / "tb.sv"
    tb.write_text(TB.format(n=len(late), late=f"{len(late)}'b{bits}", xfall=int(xfall)))
    vvp = tmp_path / "tb.vvp"
    res = subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(vvp), str(cfg),
                          *map(str, cosim.RTL_FILES), str(tb)],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 0 and not res.stderr.strip(), res.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    trace = cosim.read_trace(run.stdout)
    outs = []
    for m in re.finditer(r"^TBOUT t=(\d+) inj=(\S+) band=(\S+) fine=(\S+)$", run.stdout, re.M):
        outs.append((int(m[1]), m[2], m[3], m[4]))
    return trace, outs, run.stdout


def _code_at(outs, t_ps):
    """The analog-side code (inj, band, fine) holding just after t_ps."""
    cur = None
    for t, inj, band, fine in outs:
        if t <= t_ps:
            cur = (int(inj, 2), int(band, 2), int(fine, 2))
    return cur


# ---------------------------------------------------------------- lines()

def test_lines_set_every_delay(tmp_path):
    ln = cosim.lines(_fake_vvp(tmp_path), "clk", "bb", BAND, FINE, "injen", "vdd", "0")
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
    # every A element uses one of these models
    for a in _elements(ln, "A"):
        assert a.split()[-1] in models


def test_lines_polarity_and_bit_order(tmp_path):
    """One kit inverter into the logic and two out of it, and the vectors' order is MSB first."""
    ln = cosim.lines(_fake_vvp(tmp_path), "clk", "bb", BAND, FINE, "injen", "vdd", "0")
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
    # outputs: d_cosim -> dac_bridge -> INVx1 -> INVx2 -> analog, {inj_en, band[4:0], fine[10:0]}
    assert dac[0] == dut[1]
    assert len(by_in) == len(by_out) == 2 + 2 * 17  # one inverter in, two out, no more
    want = ["injen"] + BAND[::-1] + FINE[::-1]
    first = [by_in[n] for n in dac[1]]
    assert [cell for cell, _ in first] == [cosim.INV_IN] * 17
    assert [by_in[net] for _, net in first] == [(cosim.INV_OUT, w) for w in want]
    # the top inverts the inputs and drives the true code, so that time zero reads all zeros
    top = cosim.RTL_FILES[1].read_text()
    assert "clk_ref = ~dig_in_n[0]" in top and "bb_late = ~dig_in_n[1]" in top
    assert "assign dig_out   = {1'b1, band_o, fine_o};" in top


def test_lines_differential_vss(tmp_path):
    ln = cosim.lines(_fake_vvp(tmp_path), "clk", "bb", BAND, FINE, "injen", "vdd", "vss")
    adc, _, dac = (" ".join(g[0 if i == 0 else 1]) for i, g in
                   enumerate(_brackets(a) for a in _elements(ln, "A")))
    assert adc == "%vd(cs_bb_b vss) %vd(cs_clk_b vss)"
    assert dac.count("%vd(") == 17 and dac.count(" vss)") == 17


def test_lines_refuse_bad_input(tmp_path):
    vvp = _fake_vvp(tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.lines(vvp, "clk", "bb", BAND[:4], FINE, "injen", "vdd", "0")
    with pytest.raises(cosim.CosimError):
        cosim.lines(vvp, "clk", "bb", BAND, FINE + ["x"], "injen", "vdd", "0")
    with pytest.raises(cosim.CosimError):
        cosim.lines(tmp_path / "missing.vvp", "clk", "bb", BAND, FINE, "injen", "vdd", "0")
    upper = tmp_path / "Run"
    upper.mkdir()
    (upper / "jw_loop.vvp").write_text("#! vvp\n")
    with pytest.raises(cosim.CosimError, match="lowercase"):
        cosim.lines(upper / "jw_loop.vvp", "clk", "bb", BAND, FINE, "injen", "vdd", "0")


# ---------------------------------------------------------------- compile()

def test_compile_builds(tmp_path):
    vvp = cosim.compile(tmp_path, 3, 100, 8)
    assert vvp == tmp_path / cosim.VVP_NAME and vvp.stat().st_size > 0
    cfg = (tmp_path / cosim.CFG_NAME).read_text()
    assert "`define JW_PRESET_FINE 100" in cfg and "`define JW_DEC 0" in cfg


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
                                dict(dec_m=0), dict(shift_trk=8), dict(preset_fine=1.5)])
def test_compile_refuses_out_of_range(tmp_path, kw):
    args = dict(preset_band=3, preset_fine=100, acq_cycles=8) | kw
    with pytest.raises(cosim.CosimError):
        cosim.compile(tmp_path, **args)


# ---------------------------------------------------------------- the filter through the top

def test_acquisition_late_down_early_up(tmp_path):
    trace, outs, _ = _run_top(tmp_path, [1, 1, 1, 0, 0, 0, 0, 0])
    assert [r["fine"] for r in trace] == [1023, 1022, 1021, 1022, 1023, 1024, 1025, 1026]
    assert [r["vote"] for r in trace] == [1, 1, 1, 0, 0, 0, 0, 0]
    assert {r["gear"] for r in trace} == {0} and {r["band"] for r in trace} == {22}
    # votes on the falling edges: 7, 11, 15 ... ns
    assert [r["t"] for r in trace] == [7.0 + 4 * j for j in range(8)]
    # the analog side (the vector itself) carries the true code after each vote
    for r in trace:
        assert _code_at(outs, int(r["t"] * 1000)) == (1, 22, r["fine"])


def test_codes_move_only_on_falling_edges_and_never_x(tmp_path):
    _, outs, _ = _run_top(tmp_path, [1, 0, 1, 1, 0, 0])
    assert outs[0][0] == 0 and _code_at(outs, 0) == (1, 22, 1024)   # presets from time 0
    for t, inj, band, fine in outs:
        assert not re.search(r"[xz]", inj + band + fine)
        if t > 0:
            assert t % 4000 == 3000, f"code changed at {t} ps, not on a falling edge"


def test_x_from_the_bridge_is_one_edge(tmp_path):
    """adc_bridge passes x between its thresholds: one falling edge must still be one vote."""
    trace, _, _ = _run_top(tmp_path, [1, 1, 0], xfall=True)
    assert [r["fine"] for r in trace] == [1023, 1022, 1023]


def test_tracking_gear_sixteenth_lsb(tmp_path):
    # From the preset's half LSB: up after 8 early votes (0.5 + 8/16), down after 9 late ones.
    up, _, _ = _run_top(tmp_path, [0] * 20, acq_cycles=0, shift_trk=4)
    assert {r["gear"] for r in up} == {1}
    assert [j for j, r in enumerate(up, 1) if r["fine"] == 1025][0] == 8
    assert [r["fine"] for r in up][-1] == 1025
    dn, _, _ = _run_top(tmp_path, [1] * 20, acq_cycles=0, shift_trk=4)
    assert [j for j, r in enumerate(dn, 1) if r["fine"] == 1023][0] == 9
    assert [r["fine"] for r in dn][-1] == 1023


def test_shift_beyond_frac_bits_is_clamped(tmp_path):
    # k = 7 is clamped to FRAC_W = 6: 1/64 LSB a vote, up after 32 early votes from x.5.
    up, _, _ = _run_top(tmp_path, [0] * 33, acq_cycles=0, shift_trk=7)
    assert [j for j, r in enumerate(up, 1) if r["fine"] == 1025][0] == 32


def test_gear_switch_after_acq_cycles(tmp_path):
    trace, _, _ = _run_top(tmp_path, [1] * 6, acq_cycles=3, shift_trk=2)
    assert [r["gear"] for r in trace] == [0, 0, 0, 1, 1, 1]
    # 3 LSB down, then quarter steps from x.5: x.25, x.0, (x-1).75
    assert [r["fine"] for r in trace] == [1023, 1022, 1021, 1021, 1021, 1020]


@pytest.mark.parametrize("preset,votes,want", [
    (2047, [0, 0, 0, 1], [2047, 2047, 2047, 2046]),
    (0, [1, 1, 1, 0], [0, 0, 0, 1]),
])
def test_rails_saturate(tmp_path, preset, votes, want):
    trace, _, _ = _run_top(tmp_path, votes, preset_fine=preset)
    assert [r["fine"] for r in trace] == want


def test_decimation_sign_of_sum_and_tie(tmp_path):
    votes = [1, 1, 1, 0] + [0, 1, 0, 0] + [1, 0, 0, 1]
    trace, _, _ = _run_top(tmp_path, votes, acq_cycles=0, shift_trk=0, dec_m=4)
    fine = [r["fine"] for r in trace]
    assert fine == [1024] * 3 + [1023] + [1023] * 3 + [1024] + [1024] * 4


def test_acquisition_gear_takes_every_vote(tmp_path):
    trace, _, _ = _run_top(tmp_path, [1, 1, 1, 0, 0], acq_cycles=5, dec_m=4)
    assert [r["fine"] for r in trace] == [1023, 1022, 1021, 1022, 1023]


LOAD_TB = """`timescale 1ps / 1ps
module tbl;
    logic clk = 1'b1, rst_n = 1'b1, en = 1'b1, load = 1'b0, late = 1'b0;
    logic [4:0] band; logic [10:0] fine; logic rail, lv, upd; logic signed [7:0] bal;
    jw_track #(.RESET_BAND(5'd7), .RESET_FINE(11'd500)) u (
        .clk(clk), .rst_n(rst_n), .en(en), .gear(1'b0), .bb_late(late), .load(load),
        .preset_band(5'd9), .preset_fine(11'd2047), .cfg_shift_acq(3'd0), .cfg_shift_trk(3'd4),
        .cfg_dec(4'd0), .band(band), .fine(fine), .fine_rail(rail), .last_vote(lv), .upd(upd),
        .vote_bal(bal));
    always #2000 clk = ~clk;
    task show; $display("TBL band=%0d fine=%0d rail=%0d bal=%0d", band, fine, rail, bal); endtask
    initial begin
        #100 rst_n = 1'b0;                            // asynchronous reset
        #900 show;                                    // in reset
        rst_n = 1'b1; late = 1'b1;
        #4000 show;                                   // one late vote: 499
        load = 1'b1; #4000 show; load = 1'b0;         // presets: 9, 2047, at the rail
        en = 1'b0; #8000 show;                        // held
        en = 1'b1; #4000 show;                        // 2046
        $finish;
    end
endmodule
"""


def test_reset_load_and_hold(tmp_path):
    tb = tmp_path / "tbl.sv"
    tb.write_text(LOAD_TB)
    vvp = tmp_path / "tbl.vvp"
    res = subprocess.run(["iverilog", "-g2012", "-s", "tbl", "-o", str(vvp),
                          str(cosim.RTL_FILES[0]), str(tb)], capture_output=True, text=True)
    assert res.returncode == 0 and not res.stderr.strip(), res.stderr
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True).stdout
    rows = re.findall(r"TBL band=(\d+) fine=(\d+) rail=(\d) bal=(-?\d+)", out)
    assert rows == [("7", "500", "0", "0"), ("7", "499", "0", "1"), ("9", "2047", "1", "0"),
                    ("9", "2047", "1", "0"), ("9", "2046", "0", "1")]


# ---------------------------------------------------------------- read_trace

def test_read_trace_known_and_garbled():
    rows = cosim.read_trace("x\nJWTRACE t=7.023 vote=1 band=16 fine=1023 gear=0\n"
                            "JWCODE t=7.023 band=16 fine=1023\n"
                            "JWTRACE t=11.023 vote=0 band=3 fine=2047 gear=1\n")
    assert rows == [dict(t=7.023, vote=1, band=16, fine=1023, gear=0),
                    dict(t=11.023, vote=0, band=3, fine=2047, gear=1)]
    with pytest.raises(cosim.CosimError):
        cosim.read_trace("JWTRACE t=7.0 vote=2 band=16 fine=1023 gear=0\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_trace("JWTRACE t=7.0 vote=1 band=16 gear=0\n")


# ---------------------------------------------------------------- the bridge in ngspice

def test_ngspice_nodes_carry_the_true_code(tmp_path):
    """14 ns on transistors (tt): two late votes take fine 1024 -> 1022, band 22 is held."""
    pdk = os.environ.get("PDK_ROOT", "")
    assert shutil.which("ngspice"), "ngspice not installed"
    run = tmp_path
    assert str(run) == str(run).lower()
    vvp = cosim.compile(run, 22, 1024, 100)
    (run / "kit.sp").write_text(kit.cells_text([cosim.INV_IN, cosim.INV_OUT]))
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                    f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    body = "\n".join(cosim.lines(vvp, "clk", "bb", BAND, FINE, "injen", "vdd", "0"))
    probes = " ".join(f"v({n})" for n in ["injen"] + BAND + FINE)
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
tran 1p 14n 0 5p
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
    assert [r["fine"] for r in trace] == [1023, 1022]
    rows = [list(map(float, ln.split())) for ln in (run / "v.txt").read_text().splitlines()]
    names = ["injen"] + BAND + FINE

    def code_at(t):
        row = min(rows, key=lambda r: abs(r[0] - t))
        vals = {n: row[2 * i + 1] > 0.35 for i, n in enumerate(names)}
        band = sum(vals[f"nb{i}"] << i for i in range(5))
        fine = sum(vals[f"nf{i}"] << i for i in range(11))
        return vals["injen"], band, fine

    assert code_at(6e-9) == (True, 22, 1024)
    assert code_at(13.5e-9) == (True, 22, 1022)
