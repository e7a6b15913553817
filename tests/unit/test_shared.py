"""The mailbox by which the blocks and loop benches of one sign-off run share their block runs."""

import pickle
import subprocess
import sys
import threading
import types

import pytest

from benches import deck, shared
from benches.deck import BenchError, Retry

NETLIST = "* The cells of bench {}\n.subckt jw_stage a b\n.ends\n"
HEADER = "* ff\n.param vdd=0.735\n"


def corner(spec, bench, netlist=NETLIST, header=HEADER):
    folder = spec / bench / "ff"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist.format(bench))
    (folder / "header.spice").write_text(header)
    return types.SimpleNamespace(folder=folder, netlist=folder / "cells.spice", header=folder / "header.spice")


def post(box, pid, folder, result, scale=1.0, netlist=NETLIST.format("x"), header=HEADER, failed=None):
    """What an owner in another process leaves in the mailbox."""
    box.mkdir(parents=True)
    (box / "owner").write_text(f"{pid} {folder}")
    if failed:
        (box / "failed").write_text(failed)
    elif result is not None:
        (box / "result").write_bytes(pickle.dumps({
            "scale": scale, "netlist": netlist.split("\n", 1)[1], "header": header.split("\n", 1)[1],
            "folder": str(folder), "core_minutes": 38.5, "result": result}))


def never():
    raise AssertionError("the runs were made again")


def dead_pid():
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait()
    return process.pid


def test_owner_makes_and_posts(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "_OWNED", set())
    c = corner(tmp_path, "loop")
    result, origin = shared.once(c, "null16", lambda: {"null": 911})
    assert result == {"null": 911} and origin is None
    sent = pickle.loads((tmp_path / "shared" / "ff" / "null16" / "result").read_bytes())
    assert sent["result"] == {"null": 911} and sent["scale"] == deck.PASS.scale
    assert sent["netlist"] == ".subckt jw_stage a b\n.ends\n" and sent["folder"] == str(c.folder)


def test_other_bench_takes_the_result(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "_OWNED", set())
    owner = tmp_path / "loop" / "ff"
    post(tmp_path / "shared" / "ff" / "null16", dead_pid(), owner, {"null": 911})
    result, origin = shared.once(corner(tmp_path, "blocks"), "null16", never)
    assert result == {"null": 911}
    assert origin == {"folder": str(owner), "core_minutes": 38.5}


def test_waits_for_a_live_owner(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "_OWNED", set())
    box = tmp_path / "shared" / "ff" / "null16"
    post(box, subprocess.os.getpid(), tmp_path / "loop" / "ff", None)  # alive: this process
    sent = pickle.dumps({"scale": deck.PASS.scale, "netlist": NETLIST.split("\n", 1)[1],
                         "header": HEADER.split("\n", 1)[1], "folder": "loop/ff", "core_minutes": 1.0,
                         "result": {"null": 912}})
    late = threading.Timer(0.3, (box / "result").write_bytes, [sent])
    late.start()
    result, origin = shared.once(corner(tmp_path, "blocks"), "null16", never, poll_s=0.02)
    late.join()
    assert result == {"null": 912} and origin["folder"] == "loop/ff"


def test_owner_failure_fails_the_other(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "_OWNED", set())
    post(tmp_path / "shared" / "ff" / "null16", dead_pid(), tmp_path / "loop" / "ff", None,
         failed="BenchError: residual: no windows")
    with pytest.raises(BenchError, match="residual: no windows"):
        shared.once(corner(tmp_path, "blocks"), "null16", never)


def test_owner_dead_without_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "_OWNED", set())
    post(tmp_path / "shared" / "ff" / "null16", dead_pid(), tmp_path / "loop" / "ff", None)
    with pytest.raises(BenchError, match="ended without a result"):
        shared.once(corner(tmp_path, "blocks"), "null16", never, poll_s=0.01)


def test_another_netlist_or_header_makes_its_own(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "_OWNED", set())
    post(tmp_path / "shared" / "ff" / "null16", dead_pid(), tmp_path / "loop" / "ff", {"null": 911})
    other = corner(tmp_path, "blocks", netlist="* The cells of bench {}\n.subckt jw_stage a b c\n.ends\n")
    assert shared.once(other, "null16", lambda: {"null": 5}) == ({"null": 5}, None)
    post(tmp_path / "s2" / "shared" / "ff" / "null16", dead_pid(), tmp_path / "loop" / "ff", {"null": 911})
    hotter = corner(tmp_path / "s2", "blocks", header="* ff\n.param vdd=0.665\n")
    assert shared.once(hotter, "null16", lambda: {"null": 6}) == ({"null": 6}, None)


def test_step_scales(tmp_path, monkeypatch):
    """A finer owner sends this bench into its finer pass, where it takes the result; a coarser one
    leaves this bench's finer pass to make its own."""
    monkeypatch.setattr(shared, "_OWNED", set())
    post(tmp_path / "shared" / "ff" / "null16", dead_pid(), tmp_path / "loop" / "ff", {"null": 911},
         scale=deck.FINER)
    blocks = corner(tmp_path, "blocks")
    with pytest.raises(Retry, match="0.667 of every step"):
        shared.once(blocks, "null16", never)
    monkeypatch.setattr(deck, "PASS", deck.Pass(deck.FINER))
    assert shared.once(blocks, "null16", never)[0] == {"null": 911}
    post(tmp_path / "s2" / "shared" / "ff" / "null16", dead_pid(), tmp_path / "loop" / "ff", {"null": 911})
    assert shared.once(corner(tmp_path / "s2", "blocks"), "null16", lambda: {"null": 7}) == ({"null": 7}, None)


def test_owner_failure_is_posted(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "_OWNED", set())

    def broken():
        raise BenchError("band 18: no edges")
    with pytest.raises(BenchError):
        shared.once(corner(tmp_path, "loop"), "null16", broken)
    assert "band 18: no edges" in (tmp_path / "shared" / "ff" / "null16" / "failed").read_text()


def test_owner_second_pass_makes_them_again(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "_OWNED", set())
    c = corner(tmp_path, "loop")
    assert shared.once(c, "null16", lambda: {"null": 1})[0] == {"null": 1}
    monkeypatch.setattr(deck, "PASS", deck.Pass(deck.FINER))
    assert shared.once(c, "null16", lambda: {"null": 2})[0] == {"null": 2}
    sent = pickle.loads((tmp_path / "shared" / "ff" / "null16" / "result").read_bytes())
    assert sent["result"] == {"null": 2} and sent["scale"] == pytest.approx(deck.FINER)
