#!/usr/bin/env python3
"""Lint of the JEWIL analog netlists (the conventions of analog/README.md).

    python3 -m benches.lint_netlist analog          lints analog/*.sp (leaves) and analog/top/*.sp
    python3 -m benches.lint_netlist FILE.sp ...      lints the files given (a file under a directory
                                                    named top/ is a parent)

Prints one line per problem, `file:line: rule`, and exits 1; prints one summary line and exits 0
when there is none.  No file to lint, an empty or unreadable file, or a line it cannot parse is a
problem.

Rules, for every file (one block a file, the .subckt named as the file):
  - exactly one .subckt ... .ends, named as the file; nothing but comments and *.pininfo outside it
  - *.pininfo names every port once with I, O or B, and nothing else (required in a leaf; checked
    when present in a parent)
  - no V/I source, no B/E/F/G/H element, no S/W switch, no T/O/U line, no A (XSPICE) element,
    no M (a transistor is an N instance), no other element letter than N, C, R, X
  - no dot card inside or outside the block but .subckt/.ends (no .model, .param, .include, ...)
  - a C is either the wire load, exactly {0.15f*wire*cscale} from a net to VSS (or 0), or a value
    {...*cscale}; an R is {...*rscale}; no wire load on an I port (its driver owns the net)
Leaves (analog/*.sp):
  - a transistor is `Nname d g s b MODEL ...` with MODEL one of the kit's nmos_*/pmos_* and
    l=, nfin= and delvtrand= given
  - every net the leaf owns (internal nets and O ports; not I or B ports, not 0) carries exactly
    one wire load
Parents (analog/top/*.sp):
  - only X instances and wire loads; an X instance of a block defined in the linted set has its
    port count
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_MODELS = {f"{p}mos_{v}" for p in "np" for v in ("slvt", "lvt", "rvt", "sram")}
WIRE_CAP = "{0.15f*wire*cscale}"
CORNER_PARAMS = {"vdd", "wire", "cscale", "rscale", "vt_sigma"}
FORBIDDEN = {
    "v": "voltage source", "i": "current source",
    "b": "behavioural source (B)", "e": "controlled source (E)", "f": "controlled source (F)",
    "g": "controlled source (G)", "h": "controlled source (H)",
    "s": "switch (S)", "w": "switch (W)",
    "t": "transmission line (T)", "o": "transmission line (O)", "u": "transmission line (U)",
    "a": "XSPICE element (A)",
    "m": "M transistor (a transistor is an N instance of the kit's OSDI model)",
}
ALLOWED = {"n", "c", "r", "x"}


@dataclass
class Line:
    no: int          # first physical line
    text: str        # logical line, comments removed, continuations joined, lower case
    tokens: list


@dataclass
class Subckt:
    name: str
    ports: list
    no: int
    pininfo: dict = field(default_factory=dict)   # port -> direction
    pininfo_no: int = 0
    body: list = field(default_factory=list)
    path: str = ""


def _strip_comment(s):
    """Drop an inline `$` or `;` comment (at the line start or after white space)."""
    m = re.search(r"(^|\s)[$;]", s)
    return s[:m.start()] if m else s


def tokenize(s):
    """Split on white space; keep {...} and '...' groups whole; join `a = b` into `a=b`."""
    s = re.sub(r"\s*=\s*", "=", s)
    out, cur, depth, quote = [], "", 0, False
    for ch in s:
        if quote:
            cur += ch
            quote = ch != "'"
        elif ch == "'":
            cur += ch
            quote = True
        elif ch == "{":
            depth += 1
            cur += ch
        elif ch == "}":
            depth -= 1
            cur += ch
        elif ch.isspace() and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if depth != 0 or quote:
        raise ValueError("unbalanced braces or quotes")
    if cur:
        out.append(cur)
    return out


def logical_lines(text, problems, fname):
    """Comment-free logical lines (with `+` continuations joined) and the *.pininfo lines."""
    lines = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s:
            continue
        if s.lower().startswith("*.pininfo"):
            lines.append(Line(no, s.lower(), ["*.pininfo"] + s.lower().split()[1:]))
            continue
        if s.startswith("*"):
            continue
        s = _strip_comment(s).strip()
        if not s:
            continue
        if s.startswith("+"):
            if not lines or lines[-1].tokens[:1] == ["*.pininfo"]:
                problems.append(f"{fname}:{no}: continuation line with nothing to continue")
                continue
            lines[-1].text += " " + s[1:].strip().lower()
            continue
        lines.append(Line(no, s.lower(), []))
    for ln in lines:
        if ln.tokens[:1] == ["*.pininfo"]:
            continue
        try:
            ln.tokens = tokenize(ln.text)
        except ValueError as e:
            problems.append(f"{fname}:{ln.no}: cannot parse: {e}")
            ln.tokens = []
    return [ln for ln in lines if ln.tokens]


def _split_params(tokens):
    pos = [t for t in tokens if "=" not in t]
    par = {}
    for t in tokens:
        if "=" in t:
            k, _, v = t.partition("=")
            par[k] = v
    return pos, par


def _scaled(value, scale):
    """True if value is {expr} whose top level is a product with the factor `scale`."""
    v = value.replace(" ", "")
    if not (v.startswith("{") and v.endswith("}")):
        return False
    e = v[1:-1]
    depth, factors, cur = 0, [], ""
    for k, ch in enumerate(e):
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
        if depth == 0 and ch in "+-" and k > 0 and not (e[k - 1] in "eE" and k > 1
                                                         and e[k - 2].isdigit()):
            return False            # a sum: the scale reaches only part of the value
        if depth == 0 and ch in "*/":
            factors.append((cur, ch))
            cur = ""
        else:
            cur += ch
    factors.append((cur, "*"))
    # the scale must multiply: the factor itself, not divided by (x/scale) nor a divisor
    ops = ["*"] + [op for _, op in factors[:-1]]
    return any(f == scale and op == "*" for (f, _), op in zip(factors, ops))


def parse_file(path, problems):
    """Parse one netlist file into its Subckt records; problems go to `problems`."""
    fname = str(path)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        problems.append(f"{fname}:0: unreadable file ({e.__class__.__name__})")
        return []
    lines = logical_lines(text, problems, fname)
    subs, cur, pend, pend_no = [], None, {}, 0
    for ln in lines:
        tok = ln.tokens
        head = tok[0]
        if head == "*.pininfo":
            for item in tok[1:]:
                pin, sep, d = item.rpartition(":")
                if not sep or not pin or d not in ("i", "o", "b"):
                    problems.append(f"{fname}:{ln.no}: pininfo entry '{item}' is not PORT:I/O/B")
                    continue
                target = cur.pininfo if cur else pend
                if pin in target:
                    problems.append(f"{fname}:{ln.no}: pininfo names '{pin}' twice")
                target[pin] = d
            if cur is not None:
                cur.pininfo_no = cur.pininfo_no or ln.no
            else:
                pend_no = pend_no or ln.no
            continue
        if head == ".subckt":
            if cur is not None:
                problems.append(f"{fname}:{ln.no}: nested .subckt inside '{cur.name}'")
                continue
            if len(tok) < 2:
                problems.append(f"{fname}:{ln.no}: .subckt without a name")
                continue
            pos = []
            for t in tok[2:]:
                if t == "params:" or "=" in t:
                    for k in re.findall(r"([a-z_][a-z0-9_]*)=", " ".join(tok)):
                        if k in CORNER_PARAMS:
                            problems.append(f"{fname}:{ln.no}: .subckt parameter '{k}' shadows "
                                            f"the corner's")
                    break
                pos.append(t)
            cur = Subckt(tok[1], pos, ln.no, dict(pend), pend_no, [], fname)
            pend, pend_no = {}, 0
            continue
        if head == ".ends":
            if cur is None:
                problems.append(f"{fname}:{ln.no}: .ends without .subckt")
                continue
            if len(tok) > 1 and tok[1] != cur.name:
                problems.append(f"{fname}:{ln.no}: .ends {tok[1]} closes .subckt {cur.name}")
            subs.append(cur)
            cur = None
            continue
        if head.startswith("."):
            where = "inside a block" if cur is not None else "in a block file"
            problems.append(f"{fname}:{ln.no}: {head} card {where}")
            continue
        if cur is None:
            problems.append(f"{fname}:{ln.no}: element '{head}' outside .subckt")
            continue
        cur.body.append(ln)
    if cur is not None:
        problems.append(f"{fname}:{cur.no}: .subckt {cur.name} has no .ends")
    if pend:
        problems.append(f"{fname}:{pend_no}: *.pininfo after the last .subckt belongs to none")
    return subs


def lint_subckt(sub, parent, known, problems):
    """Check one block; `known` maps subckt name -> port count for the X instance check."""
    f = sub.path
    ports = sub.ports
    pset = set(ports)
    if len(pset) != len(ports):
        problems.append(f"{f}:{sub.no}: .subckt {sub.name} repeats a port")
    if sub.pininfo:
        missing = [p for p in ports if p not in sub.pininfo]
        extra = [p for p in sub.pininfo if p not in pset]
        if missing:
            problems.append(f"{f}:{sub.pininfo_no}: *.pininfo lacks port(s) {' '.join(missing)}")
        if extra:
            problems.append(f"{f}:{sub.pininfo_no}: *.pininfo names non-port(s) {' '.join(extra)}")
    elif not parent:
        problems.append(f"{f}:{sub.no}: no *.pininfo line for {sub.name}")
    direction = sub.pininfo

    driven = set()     # nets on the O ports of blocks placed inside this one
    nets = {}          # net -> first line using it
    wire = {}          # net -> lines of its wire loads
    names = {}
    for ln in sub.body:
        tok = ln.tokens
        inst = tok[0]
        kind = inst[0]
        if inst in names:
            problems.append(f"{f}:{ln.no}: instance name {inst} repeats line {names[inst]}")
        names.setdefault(inst, ln.no)
        if kind in FORBIDDEN:
            problems.append(f"{f}:{ln.no}: {FORBIDDEN[kind]} not allowed in a block ({inst})")
            continue
        if kind not in ALLOWED:
            problems.append(f"{f}:{ln.no}: element type '{kind.upper()}' not allowed ({inst})")
            continue
        if parent and kind not in ("x", "c"):
            problems.append(f"{f}:{ln.no}: a parent holds only X instances and wire loads ({inst})")
            continue
        pos, par = _split_params(tok[1:])
        if kind in "cr":
            if len(pos) == 2 and kind in par:
                pos.append(par.pop(kind))
            if len(pos) != 3:
                problems.append(f"{f}:{ln.no}: cannot parse {inst}: expected "
                                f"'{inst} n1 n2 value'")
                continue
            n1, n2, val = pos
            for n in (n1, n2):
                nets.setdefault(n, ln.no)
            if kind == "c":
                is_wire = val.replace(" ", "") == WIRE_CAP
                if is_wire:
                    gnd = [n for n in (n1, n2) if n in ("vss", "0")]
                    net = n2 if n1 in ("vss", "0") else n1
                    if not gnd or net in ("vss", "0"):
                        problems.append(f"{f}:{ln.no}: wire load {inst} is not from a net to VSS")
                    else:
                        wire.setdefault(net, []).append(ln.no)
                    if par:
                        problems.append(f"{f}:{ln.no}: wire load {inst} has parameters")
                elif parent:
                    problems.append(f"{f}:{ln.no}: a parent's C must be the wire load {WIRE_CAP}")
                elif not _scaled(val, "cscale"):
                    problems.append(f"{f}:{ln.no}: capacitor {inst} value '{val}' is not "
                                    f"{{...*cscale}}")
            else:
                if not _scaled(val, "rscale"):
                    problems.append(f"{f}:{ln.no}: resistor {inst} value '{val}' is not "
                                    f"{{...*rscale}}")
            continue
        if kind == "n":
            if len(pos) != 5:
                problems.append(f"{f}:{ln.no}: cannot parse transistor {inst}: expected "
                                f"'{inst} d g s b model ...'")
                continue
            model = pos[4]
            if model not in KIT_MODELS:
                problems.append(f"{f}:{ln.no}: transistor {inst} model '{model}' is not a kit "
                                f"nmos_*/pmos_*")
            for p in ("l", "nfin", "delvtrand"):
                if p not in par:
                    problems.append(f"{f}:{ln.no}: transistor {inst} lacks {p}=")
            for n in pos[:4]:
                nets.setdefault(n, ln.no)
            continue
        # x instance: nodes, then the subckt name (the last positional token)
        if len(pos) < 2:
            problems.append(f"{f}:{ln.no}: cannot parse instance {inst}")
            continue
        child, nodes = pos[-1], pos[:-1]
        if child in known and len(known[child][0]) != len(nodes):
            problems.append(f"{f}:{ln.no}: {inst} gives {len(nodes)} nodes, {child} has "
                            f"{len(known[child][0])} ports")
        elif child in known:
            # a net on an O port of a block placed here is that block's, with its wire load
            child_ports, child_dirs = known[child]
            driven.update(n for p, n in zip(child_ports, nodes) if child_dirs.get(p) == "o")
        for n in nodes:
            nets.setdefault(n, ln.no)

    for net, lines in wire.items():
        if net in pset:
            d = direction.get(net)
            if d is None and parent:
                problems.append(f"{f}:{lines[0]}: wire load on port {net} of a parent without "
                                f"*.pininfo")
            elif d == "i":
                problems.append(f"{f}:{lines[0]}: wire load on I port {net}: the block driving "
                                f"it owns it")
        if len(lines) > 1:
            problems.append(f"{f}:{lines[1]}: second wire load on net {net}")
        if net in driven:
            problems.append(f"{f}:{lines[0]}: wire load on net {net}, which a placed block drives "
                            f"and loads itself")
    if parent:
        return
    owned = [n for n in nets if n not in pset and n != "0" and n not in driven]
    owned += [p for p in ports if direction.get(p) == "o" and p not in driven]
    for net in owned:
        if net not in wire:
            line = nets.get(net, sub.no)
            problems.append(f"{f}:{line}: net {net} has no wire load {WIRE_CAP} to VSS")


def collect(args):
    """(path, is_parent) for the command line's arguments."""
    files = []
    for a in args:
        p = Path(a)
        if p.is_dir():
            files += [(q, False) for q in sorted(p.glob("*.sp"))]
            files += [(q, True) for q in sorted((p / "top").glob("*.sp"))]
        else:
            files.append((p, p.parent.name == "top"))
    return files


def lint(files):
    """Lint (path, is_parent) pairs; returns (problems, counts)."""
    problems = []
    parsed = []
    for path, parent in files:
        if not Path(path).is_file():
            problems.append(f"{path}:0: no such file")
            continue
        subs = parse_file(path, problems)
        if not subs:
            problems.append(f"{path}:1: no .subckt in file (empty or not a block)")
        elif len(subs) > 1:
            problems.append(f"{path}:{subs[1].no}: {len(subs)} .subckt in one file (one block a "
                            f"file)")
        for s in subs:
            if s.name != Path(path).stem.lower():
                problems.append(f"{path}:{s.no}: .subckt {s.name} is not named as its file")
        parsed.append((subs, parent))
    known = {s.name: (s.ports, s.pininfo) for subs, _ in parsed for s in subs}
    devices = 0
    for subs, parent in parsed:
        for s in subs:
            lint_subckt(s, parent, known, problems)
            devices += len(s.body)
    return problems, {"files": len(files), "blocks": len(known), "elements": devices}


def main(argv):
    if not argv:
        print("usage: lint_netlist.py DIR|FILE.sp ...", file=sys.stderr)
        return 2
    files = collect(argv)
    if not files:
        print(f"{' '.join(argv)}:0: no netlist (*.sp) to lint")
        return 1
    problems, n = lint(files)
    for p in problems:
        print(p)
    if problems:
        print(f"lint_netlist: {len(problems)} problem(s) in {n['files']} file(s)", file=sys.stderr)
        return 1
    print(f"lint_netlist: {n['files']} file(s), {n['blocks']} block(s), {n['elements']} "
          f"element(s), no problem")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
