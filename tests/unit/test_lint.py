"""Tests of benches/lint_netlist.py: a good leaf and parent pass; each rule broken once fails."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
from benches import lint_netlist as lint

LINT = ROOT / "benches" / "lint_netlist.py"

GOOD_LEAF = """\
* jw_good: two inverters with a series R and a decoupling C, as a leaf is written.
*.pininfo VDD:B VSS:B IN:I OUT:O
.subckt jw_good VDD VSS IN OUT
Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0     $ first stage
Nn1 MID IN VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0     $ matched to Np1
Np2 OUT MID2 VDD VDD pmos_lvt l=40n nfin=4
+ delvtrand=0                                             ; second stage, 2x L
Nn2 OUT MID2 VSS VSS nmos_lvt l=40n nfin=4 delvtrand=0
Rs MID MID2 {200*rscale}                                  $ series R
Cd VDD VSS {1p*cscale}                                    $ decoupling
Cw_mid MID VSS {0.15f*wire*cscale}                        $ wire load
Cw_mid2 MID2 VSS {0.15f * wire * cscale}                  $ wire load, spaces allowed
Cw_out OUT 0 {0.15f*wire*cscale}                          $ wire load to global 0
.ends jw_good
"""

GOOD_PARENT = """\
* jw_pair: two leaves in series.
.subckt jw_pair VDD VSS A Z
xa VDD VSS A M jw_good
xb VDD VSS M Z jw_good
.ends jw_pair
"""


def run(tmp_path, leaf=GOOD_LEAF, parent=None, name="jw_good"):
    d = tmp_path / "analog"
    (d / "top").mkdir(parents=True, exist_ok=True)
    (d / f"{name}.sp").write_text(leaf)
    files = [(d / f"{name}.sp", False)]
    if parent is not None:
        (d / "top" / "jw_pair.sp").write_text(parent)
        files.append((d / "top" / "jw_pair.sp", True))
    problems, _ = lint.lint(files)
    return problems


def broken(tmp_path, old, new, **kw):
    assert old in GOOD_LEAF, old
    return run(tmp_path, GOOD_LEAF.replace(old, new), **kw)


def test_good_leaf_and_parent_pass(tmp_path):
    assert run(tmp_path, parent=GOOD_PARENT) == []


def test_case_insensitive(tmp_path):
    assert run(tmp_path, GOOD_LEAF.upper().replace("JW_GOOD", "jw_good")) == []


@pytest.mark.parametrize("old, new, rule", [
    ("*.pininfo VDD:B VSS:B IN:I OUT:O\n", "", "no *.pininfo"),
    ("*.pininfo VDD:B VSS:B IN:I OUT:O", "*.pininfo VDD:B VSS:B IN:I", "lacks port(s) out"),
    ("*.pininfo VDD:B VSS:B IN:I OUT:O", "*.pininfo VDD:B VSS:B IN:I OUT:X", "not PORT:I/O/B"),
    ("*.pininfo VDD:B VSS:B IN:I OUT:O", "*.pininfo VDD:B VSS:B IN:I OUT:O EN:I", "non-port"),
    ("Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0",
     "Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2", "lacks delvtrand="),
    ("Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0",
     "Np1 MID IN VDD VDD pmos_slvt nfin=2 delvtrand=0", "lacks l="),
    ("Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0",
     "Np1 MID IN VDD VDD pmos_slvt l=20n delvtrand=0", "lacks nfin="),
    ("Np1 MID IN VDD VDD pmos_slvt", "Np1 MID IN VDD VDD pfet", "not a kit"),
    ("Np1 MID IN VDD VDD pmos_slvt", "Mp1 MID IN VDD VDD pmos_slvt", "M transistor"),
    ("Np1 MID IN VDD VDD pmos_slvt", "Np1 MID IN VDD pmos_slvt", "cannot parse transistor"),
    ("Cw_mid MID VSS {0.15f*wire*cscale}", "", "net mid has no wire load"),
    ("Cw_out OUT 0 {0.15f*wire*cscale}", "", "net out has no wire load"),
    ("Cw_mid MID VSS {0.15f*wire*cscale}", "Cw_mid MID VSS {0.3f*wire*cscale}",
     "net mid has no wire load"),
    ("Cw_mid MID VSS", "Cw_mid MID VDD", "not from a net to VSS"),
    ("Cw_mid MID VSS {0.15f*wire*cscale}",
     "Cw_mid MID VSS {0.15f*wire*cscale}\nCw_mid_b MID VSS {0.15f*wire*cscale}",
     "second wire load"),
    ("Cw_mid MID VSS {0.15f*wire*cscale}",
     "Cw_mid MID VSS {0.15f*wire*cscale}\nCw_in IN VSS {0.15f*wire*cscale}", "I port in"),
    ("{1p*cscale}", "{1p}", "not {...*cscale}"),
    ("{1p*cscale}", "1p", "not {...*cscale}"),
    ("{1p*cscale}", "{1p+1f*cscale}", "not {...*cscale}"),
    ("{1p*cscale}", "{1p/cscale}", "not {...*cscale}"),
    ("{1p*cscale}", "{1p*rscale}", "not {...*cscale}"),
    ("{200*rscale}", "{200}", "not {...*rscale}"),
    ("{200*rscale}", "200", "not {...*rscale}"),
    ("Cd VDD VSS {1p*cscale}", "Cd VDD VSS", "cannot parse cd"),
    ("Cd VDD VSS {1p*cscale}", "Cd VDD VSS {1p*cscale", "cannot parse"),
    ("Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0     $ first stage",
     "Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2 $ delvtrand=0", "lacks delvtrand="),
    ("+ delvtrand=0                                             ;",
     "; delvtrand=0                                             ;", "lacks delvtrand="),
    (".subckt jw_good", ".model nch nmos level=1\n.subckt jw_good", ".model card"),
    ("Rs MID", ".model nch nmos level=1\nRs MID", ".model card inside a block"),
    ("Rs MID", ".param cscale=1\nRs MID", ".param card"),
    ("Rs MID", ".include other.sp\nRs MID", ".include card"),
    (".ends jw_good\n", "", "no .ends"),
    (".ends jw_good", ".ends", None),
    (".ends jw_good", ".ends jw_other", "closes"),
    (".subckt jw_good VDD VSS IN OUT", ".subckt jw_bad VDD VSS IN OUT", "not named as its file"),
    (".ends jw_good\n", ".ends jw_good\n.subckt jw_two A\n.ends jw_two\n", "one block a file"),
    (".ends jw_good\n", ".ends jw_good\nRx A B {1*rscale}\n", "outside .subckt"),
    ("Rs MID MID2", "Rs MID MID2 {200*rscale}\nRs", "repeats"),
    (".subckt jw_good VDD VSS IN OUT", ".subckt jw_good VDD VSS IN OUT params: wire=1",
     "shadows"),
    ("Np2 OUT", "+ x\nNp2 OUT", "cannot parse transistor nn1"),   # a stray + joins the line above
    ("\n+ delvtrand=0", "\n* a comment between\n+ delvtrand=0", None),
])
def test_each_rule_once(tmp_path, old, new, rule):
    problems = broken(tmp_path, old, new)
    if rule is None:
        assert problems == []
        return
    assert problems, f"no problem found for rule '{rule}'"
    assert any(rule in p for p in problems), problems


@pytest.mark.parametrize("line, what", [
    ("Vx MID VSS 0.7", "voltage source"),
    ("Ix MID VSS 1u", "current source"),
    ("Bx MID VSS v=1", "behavioural"),
    ("Ex MID VSS IN VSS 2", "controlled source (E)"),
    ("Fx MID VSS Vx 2", "controlled source (F)"),
    ("Gx MID VSS IN VSS 1m", "controlled source (G)"),
    ("Hx MID VSS Vx 1k", "controlled source (H)"),
    ("Sx MID VSS IN VSS sw", "switch (S)"),
    ("Wx MID VSS Vx sw", "switch (W)"),
    ("Tx MID VSS OUT VSS z0=50 td=1n", "transmission line (T)"),
    ("Ox MID VSS OUT VSS ltra", "transmission line (O)"),
    ("Ux MID OUT VSS urc l=1u n=2", "transmission line (U)"),
    ("Ax [IN] [MID] inv", "XSPICE"),
    ("Lx MID VSS 1n", "element type 'L'"),
    ("Dx MID VSS dmod", "element type 'D'"),
])
def test_forbidden_elements(tmp_path, line, what):
    problems = broken(tmp_path, "Rs MID", f"{line}\nRs MID")
    assert any(what in p for p in problems), problems


def test_b_port_wire_load_allowed(tmp_path):
    leaf = GOOD_LEAF.replace("VDD:B VSS:B", "VDD:B VSS:B VDDR:B").replace(
        "VDD VSS IN OUT", "VDD VSS VDDR IN OUT").replace(
        "Cd VDD VSS", "Cw_r VDDR VSS {0.15f*wire*cscale}\nCd VDD VSS")
    assert run(tmp_path, leaf) == []


@pytest.mark.parametrize("line, what", [
    ("Nx M VSS VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0", "only X instances"),
    ("Rx M Z {1k*rscale}", "only X instances"),
    ("Cx M VSS {1f*cscale}", "parent's C must be the wire load"),
    ("Vx M VSS 0.7", "voltage source"),
    ("xc VDD VSS A jw_good", "gives 3 nodes, jw_good has 4"),
    ("Cw_a A VSS {0.15f*wire*cscale}", "parent without *.pininfo"),
])
def test_parent_rules(tmp_path, line, what):
    problems = run(tmp_path, parent=GOOD_PARENT.replace(".ends", f"{line}\n.ends"))
    assert any(what in p for p in problems), problems


def test_parent_pininfo_checks_wire_loads(tmp_path):
    par = "*.pininfo VDD:B VSS:B A:I Z:O\n" + GOOD_PARENT
    assert run(tmp_path, parent=par) == []
    bad = par.replace(".ends", "Cw_a A VSS {0.15f*wire*cscale}\n.ends")
    assert any("I port a" in p for p in run(tmp_path, parent=bad))


def test_empty_and_unreadable_files(tmp_path):
    assert any("no .subckt" in p for p in run(tmp_path, ""))
    assert any("no .subckt" in p for p in run(tmp_path, "* only a comment\n"))
    f = tmp_path / "jw_bin.sp"
    f.write_bytes(b"\xff\xfe\x00garbage\x80\n")
    problems, _ = lint.lint([(f, False)])
    assert any("unreadable" in p for p in problems)
    problems, _ = lint.lint([(tmp_path / "jw_absent.sp", False)])
    assert any("no such file" in p for p in problems)


def test_problem_lines_point_at_the_line(tmp_path):
    problems = broken(tmp_path, "Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0",
                      "Np1 MID IN VDD VDD pmos_slvt l=20n nfin=2")
    assert len(problems) == 1
    assert re.fullmatch(r".*jw_good\.sp:4: transistor np1 lacks delvtrand=", problems[0])


def _cli(*args):
    return subprocess.run([sys.executable, str(LINT), *map(str, args)], capture_output=True,
                          text=True)


def test_cli_pass_fail_and_empty(tmp_path):
    run(tmp_path, parent=GOOD_PARENT)
    ok = _cli(tmp_path / "analog")
    assert ok.returncode == 0 and "2 file(s)" in ok.stdout and "no problem" in ok.stdout
    (tmp_path / "analog" / "jw_good.sp").write_text(GOOD_LEAF.replace(" delvtrand=0", "", 1)
                                                  .replace("{200*rscale}", "{200}"))
    bad = _cli(tmp_path / "analog")
    lines = bad.stdout.splitlines()
    assert bad.returncode == 1 and len(lines) == 2
    assert all(re.match(r".+\.sp:\d+: .+", ln) for ln in lines)
    empty = tmp_path / "none"
    empty.mkdir()
    assert _cli(empty).returncode == 1
    assert _cli().returncode != 0


def test_net_driven_by_a_placed_block_is_its_own(tmp_path):
    """A net on a placed block's O port carries that block's wire load: none is added above it,
    and a second one is a problem, in a parent as in a leaf that places another block."""
    assert run(tmp_path, parent=GOOD_PARENT) == []
    doubled = GOOD_PARENT.replace(".ends jw_pair", "Cw_m M VSS {0.15f*wire*cscale}\n.ends jw_pair")
    found = run(tmp_path, parent=doubled)
    assert any("which a placed block drives" in p for p in found), found
