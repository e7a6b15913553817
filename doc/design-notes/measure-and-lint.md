# Measurement code and netlist lint: failures met and fixed

## The lint flagged a supply that a block makes (wire load on a B port)

- Failed: the first cut of `benches/lint_netlist.py`, run as `python3 benches/lint_netlist.py analog`,
  reported `analog/jw_bias.sp:15` and `:16`: a wire load on the B ports VDDR and VDDP.
- Cause: the lint treated every I and B port as a net that the block does not own. jw_bias makes
  VDDR and VDDP. They are B ports because they are supplies, but jw_bias drives them, so their
  wire loads belong in jw_bias.
- Fix: only a wire load on an I port is a problem, because the block that drives an input owns
  it. A B port may carry one, and does not have to. After the fix the same command reported no
  problem on the six files then in analog/. test_lint.py covers both cases (a B port with a wire
  load passes; an I port with one fails).

## read_wrdata was too slow for a loop run's output

- Failed: a synthetic wrdata file of 500 000 rows and 10 columns (the size of a long lock transient
  at a 1 ps step) took 5.8 s to read when each token was converted in Python.
- Cause: about 5 million `float()` calls in Python.
- Fix: the data rows go through `numpy.loadtxt`, which also rejects a row with a changed column
  count and a garbled number. The header line is still read and checked by hand. The same file
  now reads in 0.8 s. All the bad-input tests still raise.

## A synthetic SPE signal was wrong in its last cycle (test fault)

- Failed: `test_spe_most_overlap_wins` got 0.133 ps where 0.2 ps was expected.
- Cause: the test's generator added one more cycle of phase-0 periods after the last reference
  cycle, so that the last window has its periods, but left out that cycle's stretched period.
  The last cycle's other periods therefore averaged exactly 250 ps, and its SPE came out as 0.
- Fix: the extra cycle repeats the last cycle's stretch. spe_ps itself was right.

## What a clean ngspice log is (finding that shaped check_log)

Runs of a kit inverter with ngspice-45 on 7nm_TT (the deck is in tests/cases/ngspice_case.cir)
showed three things:
- an abort ("Timestep too small", "simulation(s) aborted") still prints "No. of Data Rows : 23";
- a `wrdata` naming a missing vector prints "Error: no such vector", exits with code 0 and writes no
  file;
- a failed `.meas` prints "Error: ..." and "... failed!", also with exit code 0.
So neither the exit code nor the data-rows line shows that a run succeeded. check_log fails on any
error, abort or failed-measure line, and also when the data-rows line is missing. These logs are
the test cases.
