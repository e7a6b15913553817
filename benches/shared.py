"""Runs that two benches of one sign-off run need at the same corner, made once.

The blocks and loop benches both start from the null search and the block runs on the same deck. In a
sign-off run every bench's folder lies under one spec folder, which signoff empties when the run
starts; a mailbox there (spec/shared/CORNER/KEY) lets the first of the two benches at a corner make
the runs and the other take their results:

- the bench that creates the mailbox owns it: it makes the runs, then writes its result, its netlist,
  header and time step scale, or writes why it failed;
- the other waits for one of the two while the owner's process lives, and takes the result only when
  its own netlist and header are the owner's (title line aside) and its pass runs at the owner's step.
  An owner that ran at a finer step sends it into its own finer pass (Retry); one that ran coarser
  than this bench's pass, or a netlist that differs, leaves this bench to make the runs itself.

A bench run alone (signoff sim) finds no other bench and makes its runs; so does a second pass of
the owner, which makes them again at its finer step.
"""
import os
import pickle
import time

from . import deck as _deck
from .deck import BenchError, Retry

POLL_S = 5.0  # how often a waiting bench looks at the mailbox (the owner's life bounds the wait)
_OWNED = set()  # the mailboxes this process owns


def _own_text(path):
    """A netlist or header without its first line (signoff's title: the bench's name or the corner)."""
    return path.read_text().split("\n", 1)[-1]


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _write(path, data):
    temporary = path.with_name(path.name + ".part")
    temporary.write_bytes(data)
    os.replace(temporary, path)


def mailbox(corner, key):
    """This corner's mailbox for key, beside the bench folders of the same run."""
    return corner.folder.parent.parent / "shared" / corner.folder.name / key


def once(corner, key, compute, poll_s=POLL_S):
    """compute()'s result, made here or taken from the other bench's mailbox. Returns (result, origin):
    origin is None when this bench made the runs, else the owner's folder and its CPU minutes."""
    box = mailbox(corner, key)
    box.parent.mkdir(parents=True, exist_ok=True)
    if box not in _OWNED:
        try:
            box.mkdir()
        except FileExistsError:
            taken = _take(corner, box, poll_s)
            if taken is not None:
                return taken
            print(f"note: {key}: made here, not taken from {box}")
            return compute(), None
        _OWNED.add(box)
        _write(box / "owner", f"{os.getpid()} {corner.folder}".encode())
    for stale in ("result", "failed"):
        (box / stale).unlink(missing_ok=True)
    before = os.times()
    try:
        result = compute()
    except Retry:
        raise  # the owner's next pass makes the runs again; the other bench keeps waiting
    except BaseException as error:
        _write(box / "failed", f"{type(error).__name__}: {error}".encode())
        raise
    after = os.times()
    minutes = (after.children_user + after.children_system - before.children_user - before.children_system) / 60
    _write(box / "result", pickle.dumps({
        "scale": _deck.PASS.scale, "netlist": _own_text(corner.netlist), "header": _own_text(corner.header),
        "folder": str(corner.folder), "core_minutes": minutes, "result": result}))
    return result, None


def _take(corner, box, poll_s):
    """The owner's result once it is there, None where this bench must make the runs itself."""
    owner = box / "owner"
    while True:
        if (box / "failed").exists():
            raise BenchError(f"the runs in {box.name} failed in the bench that made them "
                             f"({_owner_folder(owner)}): {(box / 'failed').read_text()}")
        if (box / "result").exists():
            break
        if owner.exists() and not _alive(int(owner.read_text().split()[0])):
            raise BenchError(f"the bench that was making the runs in {box.name} ({_owner_folder(owner)}) "
                             f"ended without a result")
        time.sleep(poll_s)
    sent = pickle.loads((box / "result").read_bytes())
    if sent["netlist"] != _own_text(corner.netlist) or sent["header"] != _own_text(corner.header):
        print(f"note: {box.name}: the netlist or header of {sent['folder']} is not this bench's")
        return None
    scale = _deck.PASS.scale
    if sent["scale"] < scale:
        raise Retry(f"the runs in {box.name} ran at {sent['scale']:.3g} of every step in {sent['folder']}")
    if sent["scale"] > scale:
        print(f"note: {box.name}: {sent['folder']} ran at {sent['scale']:.3g} of every step, this pass "
              f"at {scale:.3g}")
        return None
    return sent["result"], {"folder": sent["folder"], "core_minutes": sent["core_minutes"]}


def _owner_folder(owner):
    return owner.read_text().split(maxsplit=1)[-1] if owner.exists() else "unknown"
