"""The kit's standard cells that benches place around the IP (drivers, bridges, loads).

Cells come from the kit's extracted SPICE (asap7sc7p5t_28_SL.sp, with the parasitic subcircuits that each
cell calls) or, with extracted=False, from its schematic netlist (asap7sc7p5t_28_SL.cdl) with the port
order of the extracted one, so that either serves the same instance lines. Both are made ready for
ngspice: OSDI devices run under the letter N, and BSIM-CMG takes no W.
"""
import os
import pathlib
import re

KIT_FILE = "asap7/netlist/asap7sc7p5t_28_SL.sp"
KIT_CDL = "asap7/netlist/asap7sc7p5t_28_SL.cdl"


def kit_path(name=KIT_FILE):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's cell netlists can't be found")
    path = pathlib.Path(root) / name
    if not path.is_file():
        raise RuntimeError(f"the kit's cell netlist {path} is missing")
    return path


def cells_text(names, path=None, extracted=True, cdl_path=None):
    """The .subckt text of each named kit cell (and, extracted, of the parasitic subcircuits it calls)."""
    text = (path or kit_path()).read_text()
    blocks = {m[1]: m[0] for m in re.finditer(r"(?ms)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    plain = {}
    if not extracted:
        cdl = (cdl_path or kit_path(KIT_CDL)).read_text()
        plain = {m[1]: m[2] for m in re.finditer(r"(?msi)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", cdl)}
    out = []
    for name in names:
        if name not in blocks:
            raise RuntimeError(f"the kit has no cell {name}")
        if extracted:
            out += [body for key, body in blocks.items() if key.startswith(f"PM_{name}%")]
            out.append(blocks[name])
        else:
            if name not in plain:
                raise RuntimeError(f"the kit's schematic netlist has no cell {name}")
            header = blocks[name].split("\n", 1)[0]  # the extracted cell's port order
            devices = [line for line in plain[name].split("\n") if line.strip() and not line.startswith("*")]
            out.append("\n".join([header, *devices, f".ends {name}"]))
    fixed = []
    for line in "\n".join(out).split("\n"):
        if re.match(r"(?i)^M\w*\s", line):
            line = "N" + re.sub(r"(?i)\s+W=\S+", "", line)
            line = re.sub(r"\s+\$[XY]=\S+", "", line)
        fixed.append(line)
    source = KIT_FILE if extracted else f"{KIT_CDL}, with the port order of {KIT_FILE}"
    return "* kit cells, from " + source + "\n" + "\n".join(fixed) + "\n"
