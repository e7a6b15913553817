"""The model imports nothing from the benches, and no module of either package imports itself back."""

import ast
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
PACKAGES = ("model", "benches")


def imports(path):
    """The project modules a file imports, anywhere in it, as dotted names."""
    package = path.parent.name
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = f"{package}.{base}" if base else package
            if base in PACKAGES:
                found.update(f"{base}.{alias.name}" for alias in node.names)
            else:
                found.add(base)
    return found & {f"{p}.{f.stem}" for p in PACKAGES for f in (ROOT / p).glob("*.py")}


def graph():
    return {f"{path.parent.name}.{path.stem}": imports(path) - {f"{path.parent.name}.{path.stem}"}
            for package in PACKAGES for path in sorted((ROOT / package).glob("*.py"))}


def circles(edges):
    """Each import circle once, as the list of its modules."""
    found, state = [], {}

    def visit(node, path):
        state[node] = 1
        for other in sorted(edges.get(node, ())):
            if state.get(other) == 1:
                loop = path[path.index(other):]
                if sorted(loop) not in [sorted(c) for c in found]:
                    found.append(loop)
            elif other not in state:
                visit(other, path + [other])
        state[node] = 2

    for node in sorted(edges):
        if node not in state:
            visit(node, [node])
    return found


def test_no_model_module_imports_the_benches():
    for path in sorted((ROOT / "model").glob("*.py")):
        wrong = sorted(name for name in imports(path) if name.split(".")[0] == "benches")
        assert not wrong, f"{path.name} imports {wrong}"


def test_no_import_circles_in_the_model():
    edges = graph()
    assert circles({name: deps for name, deps in edges.items() if name.startswith("model.")}) == []
    assert not any(any(name.startswith("model.") for name in circle) for circle in circles(edges))


@pytest.mark.xfail(strict=True, reason="benches.blocks and benches.residual import each other: the "
                   "residual run takes window_response and PRC_GUESS_ZERO from blocks, and blocks "
                   "runs residual_run")
def test_no_import_circles_in_the_benches():
    assert circles(graph()) == []


def test_the_circle_finder_sees_a_planted_circle():
    edges = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert [sorted(c) for c in circles(edges)] == [["a", "b", "c"]]
    assert circles({"a": {"b"}, "b": set()}) == []


def test_the_import_reader_sees_relative_and_late_imports(tmp_path):
    package = tmp_path / "model"
    package.mkdir()
    source = package / "probe.py"
    source.write_text("from .window import skip_run\n\ndef f():\n    from benches import measure\n")
    found = imports(source)
    assert "model.window" in found and "benches.measure" in found


@pytest.mark.parametrize("module", ["model.jw_loop", "model.track", "benches.blocks", "benches.residual",
                                    "benches.loop"])
def test_imports_alone(module):
    result = subprocess.run([sys.executable, "-c", f"import {module}"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
