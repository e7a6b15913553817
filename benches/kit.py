"""The kit's standard cells that benches place around the IP (drivers, bridges, loads).

Cells come from the kit's extracted SPICE (asap7sc7p5t_28_SL.sp, with the parasitic subcircuits that each
cell calls), made ready for ngspice: OSDI devices run under the letter N, and BSIM-CMG takes no W.
"""
import os
import pathlib
import re

KIT_FILE = "asap7/netlist/asap7sc7p5t_28_SL.sp"


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's cell netlists can't be found")
    path = pathlib.Path(root) / KIT_FILE
    if not path.is_file():
        raise RuntimeError(f"the kit's cell netlist {path} is missing")
    return path


def cells_text(names, path=None):
    """The .subckt text of each named kit cell and of the parasitic subcircuits it calls."""
    text = (path or kit_path()).read_text()
    blocks = {m[1]: m[0] for m in re.finditer(r"(?ms)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    out = []
    for name in names:
        if name not in blocks:
            raise RuntimeError(f"the kit has no cell {name}")
        out += [body for key, body in blocks.items() if key.startswith(f"PM_{name}%")]
        out.append(blocks[name])
    fixed = []
    for line in "\n".join(out).split("\n"):
        if re.match(r"(?i)^M\w*\s", line):
            line = "N" + re.sub(r"(?i)\s+W=\S+", "", line)
            line = re.sub(r"\s+\$[XY]=\S+", "", line)
        fixed.append(line)
    return "* kit cells, from " + KIT_FILE + "\n" + "\n".join(fixed) + "\n"
