"""A run that stops with "timestep too small" reruns the whole bench at the finer step: a fake
ngspice on PATH stands in for the simulator."""

import os
import pathlib
import re
import sys

import pytest

from benches import deck

FAKE = '''#!PYTHON
import os, pathlib, re, sys
text = pathlib.Path(sys.argv[-1]).read_text()
step, stop = (float(v) for v in re.search(r"^\\.tran (\\S+) (\\S+)", text, re.M).groups())
wave, *vectors = re.search(r"^wrdata (.*)$", text, re.M)[1].split()
name = pathlib.Path.cwd().name
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(f"{name} {step * 1e12:.4f}\\n")
stops = os.environ.get("FAKE_STOPS", "")
if any(name == run and step * 1e12 > float(above) - 1e-6
       for run, above in (entry.split("@") for entry in stops.split(",") if entry)):
    # a loaded machine can start the slow run after this one stops: wait for it to start
    import time
    slow = os.environ.get("FAKE_SLOW")
    for _ in range(100):
        if not slow or slow + " " in pathlib.Path(os.environ["FAKE_CALLS"]).read_text():
            break
        time.sleep(0.1)
    print("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-17: trouble with node refsrc")
    print("tran simulation(s) aborted")
    sys.exit(1)
if name == os.environ.get("FAKE_SLOW") and step * 1e12 > 2.5:
    import time
    time.sleep(20)
    with open(os.environ["FAKE_CALLS"], "a") as calls:
        calls.write(f"{name}-finished {step * 1e12:.4f}\\n")
with open(wave, "w") as out:
    out.write("time " + " ".join(vectors) + "\\n")
    for k in range(5):
        out.write(f"{k * stop / 4:.6e} " + " ".join("0.35" for _ in vectors) + "\\n")
print("No. of Data Rows : 5")
'''


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.replace("PYTHON", sys.executable))
    fake.chmod(0o755)
    calls = tmp_path / "calls.txt"
    calls.write_text("")
    folder = tmp_path / "runs"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_CALLS", str(calls))
    monkeypatch.setenv("JEWIL_CORES", "1")
    monkeypatch.setattr(deck.kit, "cells_text", lambda names, extracted=True: "* kit cells\n")
    monkeypatch.setattr(deck, "RETRIED", [])
    monkeypatch.setattr(deck, "PASS", deck.Pass())
    corner = deck.Corner("tt", 0.7, 27.0, tmp_path / "header.sp", tmp_path / "netlist.sp", folder)

    def bench():
        d = deck.Deck(corner)
        print("note: a pass starts")
        results = deck.parallel([(d.run, name, ["* deck"], 1e-9, d.tstep, ["v(a)"]) for name in
                                 ("first", "second", "third")])
        d.run("last", ["* deck"], 1e-9, 1e-12, ["v(a)"])
        for name, step in sorted(d.steps.items()):
            print(f"step_{name}_ps = {step * 1e12:.4f}")
        assert all(len(w["time"]) == 5 for w in results)

    def calls_made():
        return [(line.split()[0], float(line.split()[1])) for line in calls.read_text().splitlines()]

    return bench, calls_made, monkeypatch


def test_no_stop_runs_once(bench_env, capsys):
    bench, calls, _ = bench_env
    assert deck.main(bench) == 0
    out = capsys.readouterr().out
    assert sorted(calls()) == [("first", 3.0), ("last", 1.0), ("second", 3.0), ("third", 3.0)]
    assert "runs_retried = 0" in out and "bench_passes = 1" in out
    assert "step_second_ps = 3.0000" in out and "step_last_ps = 1.0000" in out
    assert "note: 3 runs at a 3.000 ps step: first, second, third" in out


def test_a_stop_reruns_every_run_at_the_finer_step(bench_env, capsys):
    bench, calls, monkeypatch = bench_env
    monkeypatch.setenv("FAKE_STOPS", "second@3")          # stops at 3 ps, runs through at 2 ps
    assert deck.main(bench) == 0
    out = capsys.readouterr().out
    made = calls()
    first_pass = made[:made.index(("second", 3.0)) + 1]
    second_pass = made[len(first_pass):]
    assert first_pass == [("first", 3.0), ("second", 3.0)]
    # every run of the second pass, those the first pass ran through too, at 2/3 of its step
    assert sorted(second_pass) == [("first", 2.0), ("last", pytest.approx(2 / 3, abs=1e-4)),
                                   ("second", 2.0), ("third", 2.0)]
    # only the second pass's output is printed, once
    assert out.count("note: a pass starts") == 1
    assert re.findall(r"step_(\w+)_ps = (\S+)", out) == [("first", "2.0000"), ("last", "0.6667"),
                                                        ("second", "2.0000"), ("third", "2.0000")]
    assert "runs_retried = 1" in out and "bench_passes = 2" in out and "tstep_scale = 0.6667" in out
    assert "note: run second stopped with timestep too small at 3.000 ps" in out
    assert "starts again from the top" in out


def test_a_stop_in_the_finer_pass_fails_the_bench(bench_env, capsys):
    bench, calls, monkeypatch = bench_env
    monkeypatch.setenv("FAKE_STOPS", "third@1")
    assert deck.main(bench) == 1
    captured = capsys.readouterr()
    assert "bench failed: run third stopped with timestep too small at 2.000 ps" in captured.err
    assert "runs_retried = 2" in captured.out and "bench_passes = 2" in captured.out
    assert ("third", 3.0) in calls() and ("third", 2.0) in calls()


def test_a_failed_run_is_not_retried(bench_env, capsys, tmp_path):
    bench, calls, monkeypatch = bench_env
    fake = pathlib.Path(os.environ["PATH"].split(os.pathsep)[0]) / "ngspice"
    fake.write_text(fake.read_text().replace('print("No. of Data Rows : 5")', 'print("Error: no such vector")'))
    assert deck.main(bench) == 1
    captured = capsys.readouterr()
    assert "bench failed" in captured.err and "bench_passes = 1" in captured.out
    assert all(step == 3.0 or name == "last" for name, step in calls())


def test_a_stop_ends_the_runs_beside_it(bench_env, capsys):
    bench, calls, monkeypatch = bench_env
    monkeypatch.setenv("JEWIL_CORES", "3")
    monkeypatch.setenv("FAKE_SLOW", "first")               # still running when second stops
    monkeypatch.setenv("FAKE_STOPS", "second@3")
    assert deck.main(bench) == 0
    made = calls()
    assert ("first", 3.0) in made and ("first-finished", 3.0) not in made
    assert ("first", 2.0) in made and "bench_passes = 2" in capsys.readouterr().out
