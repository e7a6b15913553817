Design review table
===================

Five rounds of review found the faults below: R1-R11 on the first plan, four cases of a second
reading of the plan (S1-S4), L1-L9 on the first closed loop, P1-P5 on the revised plan, C1-C10 on
the corners and the skip-referenced detector, and V1-V18 on the locked loop, the logic, the benches'
cost and the core's interface. Each row gives the failing case in short, its severity, what the
design does about it, the test or run that covers it and its latest result. "Schematic" figures are
transistor runs (nothing analog is drawn on ASAP7); "model" figures come from the behavioural loop
fitted to the blocks bench. A row whose test or run is not built yet says so and stands on
``signoff/pending``.

The benches named here are run by ``signoff sim signoff/jewil.toml BENCH --corner C``; a "dev run"
is the same bench run from a private copy of the configuration while the part was being built.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 7 30 20 25

   * - Finding
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - R1 one-polarity injection locks T/8 off zero work, and early errors see a dead zone
     - high
     - Gated bipolar injection: UP then DN halves of a T/4 window from the replica's d0, d1, d2; the
       same jw_inj on every stage; the sampler on stage 3 at d0
     - blocks: 24-point phase response, both signs; model relock over -170..+170 degrees;
       ``loop.spe_ps``
     - Phase response with one zero, beta 0.904 (tt), 0.901 (ss), 0.905 (ff) (blocks bench of the
       sign-off run of commit 03c10a1, schematic). Its unstable root sits near the span's ends, not
       at 180 degrees: relock 36 (tt), 80 (ss), 60 ns (ff) (same run, model; see S3, pending
       ``relock``)
   * - R2 loads and mismatch break the 3 ps spacing
     - high
     - jw_inj on every stage, one tap on every node, one header, keepers at most 25 %, two-stage
       buffers, at most 3 fine bits on one pair
     - mismatch bench (16 seeds at ss); the loop's static spacing
     - Static spacing 0.38 ps (tt) and 0.48 ps (ss) in the loop bench's runs before the detector and
       threshold repairs, not locked. Mismatch bench not built yet.
   * - R3 band overlap computed in the wrong direction
     - high
     - Pairs ordered by frequency; a gap prints negative
     - ``tests/unit/test_tuning.py`` (a 2 % gap in both code orders prints -2 %);
       ``tuning.overlap_pct``
     - Unit test passes. Worst overlap 15.2 % (tt, 0 C), 16.8 % (tt, 100 C), 26.8 % (ss, 100 C),
       9.5 % (ff, 0 C) (tuning bench of the sign-off run of commit 055771a, schematic)
   * - R4 the loop bench could not show the tracking loop acting
     - high
     - Null code from the same deck, preset null + 8 LSB, 90 degree start, acquisition then
       tracking gear; lock needs fine within 2 LSB of the null and balanced votes
     - loop: fine-code trace and ``locked``
     - See L1, L2 and P1 below
   * - R5 temperature drift runs the fine code to a rail
     - medium
     - The tuning bench prints the 0-100 C drift; the logic's glitch-free band hop
     - ``tuning.drift_pct``; logic: ``temperature_ramp``
     - Drift -11.1 % from 0 to 100 C at fixed codes at every corner run (tuning bench); the fine
       range at 4 GHz is 28-50 %. Locked at ff, N = 12, 0 C and heated to 100 C over 60,000 reference
       cycles with the tracking shift at 1: 4 bands in turn, no loss of lock (logic bench on commit
       bed569c, model at ff)
   * - R6 the band search can leave the ring beyond the hold range or on N +- 1
     - high
     - Search on sign(count - N W), nearer band kept, fine search by count before injection; the
       divider benched at the ring's highest frequency
     - ``blocks.divider_ok``; ``blocks.cal_locked``; logic: ``cold_start``, ``target_between_bands``
     - Divider right at N = 12..16 up to 7.26 GHz (tt), 4.71 (ss), 10.43 (ff) (blocks bench dev runs).
       Cold starts lock at N = 12..16 in about 50,000 reference cycles, and a target halfway between
       bands 5 and 6 locks on band 5 (logic bench on commit bed569c, model at tt). The blocks bench's
       cold starts around the model fitted in the same run lock at all five N (``cal_locked`` 5, blocks
       bench at tt on commit bed569c). The blocks bench was not run at ss and ff; the same cold
       starts around the model with the ss and ff parameters of the CI run of commit 6f0064f
       (model/corners.toml) lock at all five N too (hand runs of the blocks bench's cold-start
       function, model)
   * - R7 lock detection across clock domains; unchecked configuration
     - medium
     - Count within 1 a window, the sum over 8 windows within 1, W >= 4N, range-checked fields
     - logic: ``div_out_at_sampling_edge``, ``neighbour_harmonic``, ``registers_out_of_range``
     - With div_out on the sampling edge and 3 ps rms of jitter, 19 of 40 windows read W +- 1
       and the lock held, once the eight-window sum was allowed one count (design note on the
       aperture). A ring held on N + 1 and on N - 1 is never claimed, and 23 out-of-range writes
       each set cfg_err with the lock held (logic bench on commit bed569c, model at tt)
   * - R8 runts and too-fast cycles at mode changes
     - medium
     - Glitch-free enable in each buffer; STOP only in stage 0's stopped state; wake released by
       the pulse path
     - blocks: standby-and-wake run; logic: ``output_enable_sequence`` and the enable monitor of
       every case
     - Shortest output pulse 123.3 ps against a 124 ps half period with EN toggled at tt (edges dev
       run). out_en rises only in lock on a pulled ring, is never high for less than a lock window
       unless standby takes it down, and falls within two cycles of a fine write and of standby, in
       every case (logic bench on commit bed569c, model at tt)
   * - R9 fine bank short of codes; SPE and spur at zero margin
     - high
     - 11 fine bits, LSB at most 0.03 % at ss and 4 GHz, range at least the band step + 7 % at ff
       and 3 GHz; every bit's switch the same 20-fin RVT device
     - tuning: LSB, range and the carry check
     - Monotonic at every point run, least carry 0.92 LSB; LSB 219 ppm at ss 4 GHz; overlap at
       least 9.5 % at ff (tuning bench of the sign-off run of commit 055771a, schematic)
   * - R10 simulation cost
     - medium
     - Budget in core-minutes, each bench prints its own; tuning by search, not sweep; the phase
       response in one transient
     - ``core_minutes`` of every bench
     - Tuning 2.3-4.1 CPU minutes a run, blocks 24 (tt), 21 (ss), 42 (ff) and loop 38, 35, 66 core
       minutes, the whole sign-off run 44 minutes of wall time (sign-off run of commit 03c10a1). The
       blocks and loop benches are over their targets (pending ``blocks_bench_cost``,
       ``loop_bench_cost``)
   * - R11 code changes landed on the injection window
     - medium
     - Codes leave the logic on clk_ref's falling edge
     - ``loop.fine_move_after_d0_ns_min``, ``_max``
     - 2.015-2.020 ns after d0 in the first closed loop's runs

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 7 30 20 25

   * - Case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - S1 n_div changed in standby: the ring relocks on the old harmonic
     - high
     - A change of n_div in standby forces a full calibration on wake, outputs low until lock
     - logic: ``n_div_in_standby``
     - n_div written asleep from 16 to 12: the wake starts a band search, outputs stay low, and the
       ring locks at N = 12 after about 50,000 reference cycles (logic bench on commit bed569c,
       model at tt)
   * - S2 an exact cumulative count fails when div_out sits in the synchroniser's aperture
     - medium
     - div_rst released on clk_ref's falling edge; the eight-window sum may be one count off
     - logic: ``div_out_at_sampling_edge``
     - The divider's edge in lock is set by the search's history, not by the release, so it can sit
       at the sampling edge; there the exact eight-window sum lost the lock. Now the sum may be one
       off, and the case holds the lock with 19 of 40 windows reading W +- 1 (logic bench on
       commit bed569c, model at tt; design note on the aperture)
   * - S3 the ring's supply recovers after standby, so the wake runs off frequency
     - medium
     - The relock figure takes the free-running frequency after release from the standby-and-wake
       run at each corner
     - ``blocks.relock_ns`` with the wake run's ``freq_error_ppm``
     - The wake run starts in a settled standby with the reference running and follows the ring for
       three reference cycles after release; the ring runs several hundred ppm fast for over 10 ns
       at ss, from the off bank bits' mid nodes (design note on the relock and the unstable root).
       With the fight-free hold, Cdp recharges through Rp after release and the ring runs 2650
       (tt), 4130 (ss) and 1570 ppm (ff) fast in the first cycle. Relock 68 (tt), 88 (ss), 68 ns
       (ff) (blocks bench of the sign-off run of commit 09bf9ed, model; pending ``relock``)
   * - S4 the replica's supply drop moves with N
     - medium
     - VDDP taken from VDDR through an RC (2 ns), so its DC level is the ring's at every N
     - ``make loop-n12`` (``vddp_drop_mv`` at N = 12 beside N = 16)
     - VDDP 3.9 mV (tt) and 3.7 mV (ss) under VDDR at N = 16 (loop bench, schematic); 6.7 mV at
       N = 12, tt (``make loop-n12`` on commit 540ff26, schematic, a loop parked 4 LSB below its
       null). SPE at N = 12 waits for lock (pending ``loop_n12``)

Findings on the first closed loop
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 7 30 20 25

   * - Finding
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - L1 the null was measured before the supplies settled
     - high
     - VDDP's decoupling 20 pF (2 ns); every run starts from the settled supplies, the replica at
       rest and every off bit's mid node at its level; free runs measured after 8 ns; the
       co-simulation bridge reads all zeros before the logic's first values
     - loop: ``null_error_lsb`` (part of the lock rule)
     - -1.5 LSB at tt, -3.6 LSB at ss before the bridge repair (loop bench, schematic); -1.06 LSB
       at N = 12, tt (``make loop-n12`` on commit 540ff26). The null search now runs the code it
       returns; the frozen runs' free periods sit -73 (tt), -47 (ss) and -35 ppm (ff) off the null,
       with every ff run at 4/3 ps (sign-off run of commit 03c10a1, schematic; -250 ppm at ff before,
       from runs retried at a smaller step than the null's)
   * - L2 the sampler's balance is not the injection's zero-work point
     - high
     - SCLK is d0 through a copy of DNB's chain and a tap; the trim is gone
     - blocks: ``delta_ps`` and ``code_offset_lsb``
     - delta -5.08 (tt), -5.73 (ss), -5.65 ps (ff) against budgets of 0.83, 1.45 and 0.47 ps, code
       offset -9.1, -5.9, -18.1 LSB (blocks bench of the sign-off run of commit 03c10a1, schematic):
       not met after three recorded attempts (pending ``detector_delta``)
   * - L3 taps and buffers switched below the ring's mid-swing
     - high
     - Pair buffer with cross-coupled first stages switching at the stage's crossing; taps 3:3 fins
     - blocks: ``edges_*`` rise-minus-fall delays
     - Buffers -0.43 (tt), -0.03 (ss), -0.61 ps (ff); taps -0.20, -0.99, +0.40 ps (edges dev runs)
   * - L4 the spacing figure mixed the injection's periodic disturbance into the static spacing
     - medium
     - Static spacing and duty on all eight phases; ``dj_pp_ps`` on its own
     - loop and mismatch benches; ``tests/unit/test_phases.py``
     - Unit tests pass; loop figures as under R2
   * - L5 a 200 pF ideal capacitor decoupled the replica
     - medium
     - 20 pF; every ideal capacitor has an area in the datasheet (0.067 fF a fin, gate_cap bench)
     - datasheet area table; ``loop.vddp_drop_mv``
     - 506 um2 of capacitors in all; VDDP drop as under S4
   * - L6 standby fights the ring and burns its running current
     - high
     - The fight-free hold of P3
     - blocks: standby-and-wake run
     - Standby 0.079 mW against 0.743 running at tt, 0.069/0.499 at ss, 0.114/1.114 at ff, the
       reference running through standby (blocks bench of the sign-off run of commit 09bf9ed,
       schematic); 1.01/0.76 mW at tt with the old hold. Above the 10 % target (pending
       ``standby_power``)
   * - L7 the loop bench's start and its unlocked figures
     - medium
     - Start aimed from a run of the lock deck itself and checked at the first window (90 +- 10
       degrees); ``spe_ps`` and ``spur_dbc`` only from a locked run
     - loop at every corner
     - See the loop rows in the README
   * - L8 divider range and model parameters were claims
     - medium
     - Divider benched at every N at the fastest code; the model fitted from the blocks bench
     - blocks: ``divider_ok``, the model's figures
     - Divider as under R6; model fitted at each corner the blocks bench runs
   * - L9 the house
     - low
     - ``benches`` is a package that the model imports, one module a bench over ``deck.py``; one
       folder ``doc`` and this one table
     - ``duplicates``; no module edits ``sys.path``
     - Done

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 7 30 20 25

   * - Finding
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - P1 a 1 ps detector budget is looser than the lock rule
     - high
     - Budget 1.5 N LSB T / beta at each corner, printed with the code offset it predicts
     - blocks: ``delta_budget_ps``
     - As under L2
   * - P2 a frequency step read from the lock run cannot see a wrong tuning slope
     - high
     - A run beside the lock run with tracking frozen: 12 windows from a 90 degree start at the
       null, then 8 after a +4 LSB step, each against the model from the same start
     - ``loop.phase_step_err_pct``, ``freq_step_err_pct``; unit tests with beta or the LSB off
       by 2x
     - Unit tests pass (each 2x error misses by more than 20 %). Phase step 7.0 % (tt), 8.6 %
       (ss), 5.6 % (ff); frequency step 15.8 %, 26.5 %, 9.8 % (CI run of commit 5080847 at tt and
       ss, loop bench at ff on commit be7b471, model against schematic); with the running start of
       the off mid nodes 5.3 % and 8.3 % at tt and ss (commits 6d3b603 and 166118a), a start the
       decks do not use yet (pending ``model_freq_step``). The 26.5 % at
       ss of the CI run of commit 5080847 came from the decks' start of the off mid nodes (design
       note on the kick at a fine code change)
   * - P3 a pseudo-differential ring has no fight-free held state
     - high
     - A shared header and footer in every stage, opened on stage 0 by REL and RELB, 4-fin clamps
       to the rails; the wake run measures VDDR's step and the relock figure uses it (design note
       on the fight-free hold)
     - blocks: standby-and-wake run at every corner
     - First wake edge -4.5 (tt), +9.3 (ss), -12.5 degrees (ff); VDDR 16-18 mV above running in
       standby; the ring 2650, 4130 and 1570 ppm fast in the first cycle after release; held ring
       1.1 uA at tt (blocks bench of the sign-off run of commit 09bf9ed, schematic; hand deck for
       the held ring)
   * - P4 the CPU budget was taken from an idle machine
     - medium
     - Budget at CI's rate; each bench prints ``core_minutes``
     - CI's wall time
     - 44 minutes for the whole sign-off run, with the loop bench's transistor runs beside its block
       runs (sign-off run of commit 03c10a1); see R10
   * - P5 the spur row did not hold the injection's periodic displacement
     - medium
     - The spur is the worst of all eight phases; ``dj_pp_ps`` printed against 2 ps
     - loop; ``tests/unit/test_phases.py`` (one displaced edge on one phase of eight)
     - Unit tests pass; ``dj_pp_ps`` 2.78 (tt), 2.34 (ss), 2.81 ps (ff) in the frozen run's cycles
       at the null, not locked (loop bench of the sign-off run of commit 03c10a1, schematic;
       pending ``loop_dj_pp``)

Findings on the corners and the skip-referenced detector
--------------------------------------------------------

The skip-referenced detector replaced the first form's alignment of SCLK to the window's boundary.
Figures below name their runs: the CI run of commit 5080847, or the blocks and loop benches run one
corner at a time on the commits named (``signoff sim``).

.. list-table::
   :header-rows: 1
   :widths: 18 7 30 20 25

   * - Finding
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - C1 a skip that stops the chains moves VDDR by picoseconds
     - high
     - The skip is EN as it stands: only the four gate chains (on VDD) stop, while the replica,
       SCLK, the taps and the divider switch as in any window
     - blocks: residual run, ``skip_charge_fc_vdd``, ``_vddr``, ``_vddp``
     - A skip changes the charge on VDD by -82 (tt), -70 (ss) and -102 fC (ff), on VDDR by +4.1,
       +3.0 and +5.3 fC and on VDDP by under 0.01 fC (residual runs, schematic). The replica's d1
       comes 1.5-2.2 ps early in a skipped window, so every window is referred to the injected
       windows' d1 lag. The VDD decoupling in the datasheet is an estimate (pending
       ``skip_vdd_decoupling``)
   * - C2 a 6-bit trim cannot hold its range and its step over the corners
     - high
     - 8-bit trim of PMOS gate loads at 4x L on a node only SCLK's path drives, upper three bits as
       seven thermometer segments; the copy's fixed path shortened by the bank's base delay
     - blocks: ``trim_range_ps``, ``trim_step_ps``, ``trim_monotonic``, ``trim_margin_ps``;
       ``tests/unit/test_trim.py``
     - Range 17.6 (tt), 19.2 (ss), 17.7 ps (ff); largest step 0.076, 0.085, 0.077 ps; monotonic at
       every corner; the needed code 5.05 (tt) and 5.66 ps (ff) inside the range (blocks bench on
       commits 82382cd and 610e0d0, ss from the trim's runs alone on 5012ab9, schematic). The
       margin over mismatch seeds comes with the mismatch bench (pending
       ``trim_mismatch_margin``)
   * - C3 the phase response's unstable root lies inside the wake span
     - high
     - Held mid nodes in both banks take the wake's error at ss from -4828 to +691 ppm in its first
       cycle, which moved the ss root out of the span. The response's own lean is not fixed: three
       attempts (the injectors' size and P against N, UP and DN sized apart, the window's split and
       common-mode-neutral injectors) found no change that meets the kick and the root together
     - blocks: ``prc_kick_ratio``, ``prc_h2_ratio``, ``prc_unstable_root_deg``,
       ``wake_freq_error_ppm_cycle1..3``, relock sweep with the starts 0.5 degrees either side of
       the root
     - Relock 36 ns at ss (blocks bench at ss on commit 17bd777, model) and 60 ns at ff, root at
       -169.5 degrees (blocks bench at ff on commit 05ab5c1); kick 0.132 (tt), 0.103 (ss), 0.142
       (ff) against 0.026 (pending ``relock``; design notes on the phase-independent kick and on
       unequal halves)
   * - C4 the benches as planned could not show the new detector working
     - high
     - The residual from one run of 16 windows at the null -3..+3 LSB with a skip a code; the
       check run starts 4 LSB off the settled code with two skips
     - blocks: ``residual_ps``, ``residual_code_lsb``, ``residual_budget_ps``; loop: check run
     - Residual +0.23 (tt), +0.45 (ss), +0.12 ps (ff) against 0.50, 0.87 and 0.28 ps (residual
       runs, schematic). Check run at tt held: 16 periods every cycle, both class S decisions
       moved fine toward the settled code (loop bench on commit fee8ba9)
   * - C5 the trim's limit cycle can lock to the skip pattern
     - medium
     - The trim moves once a skip period by the sign of that period's class I sum
     - ``tests/unit/test_track.py`` and ``tests/unit/test_model_skips.py``
     - Unit tests pass: the class S threshold's bias stays below a quarter step over 1200 and
       2000 skip periods (twin and model)
   * - C6 skips during a wake slow the relock
     - medium
     - Skips run only while a loop uses their decisions; the model's relock holds them off for a
       blanking at least as long as the worst relock
     - model: ``relock_blanking_cycles``; ``tests/unit/test_track.py`` (no skip with both loops
       off), ``tests/unit/test_relock_root.py``
     - Unit tests pass; blanking 17 (tt), 9 (ss) and 15 reference cycles (ff) against relocks of
       68, 36 and 60 ns (CI run of commit 5080847, blocks, model)
   * - C7 the standby hold draws more than the running core
     - high
     - The fight-free hold of P3
     - blocks: standby-and-wake run
     - Standby 0.069 mW against 0.499 mW running at ss (blocks bench of the sign-off run of commit
       09bf9ed, schematic; pending ``standby_power`` for the 10 % target)
   * - C8 CI passes its time limit as the benches arrive
     - high
     - Each bench prints its core minutes. The sampler's losing X node is held by a keeper and the
       load-only dummy outputs are gone, so ff runs at 2 ps instead of 4/3 ps; eight ff runs still
       stop at 3 ps on tap and buffer nodes
     - CI's wall time, ``core_minutes_*``
     - Sign-off 68 minutes of wall time; blocks 44.8 / 53.1 / 60.7 and loop 75.9 / 83.8 / 104.0
       CPU minutes at tt / ss / ff against 10 and 25 (CI run of commit 5080847; pending
       ``blocks_bench_cost``, ``loop_bench_cost``)
   * - C9 the lock rule's class balance cannot be judged over 16 reference cycles
     - medium
     - Balance judged over the last 16 class S decisions and the class I decisions of the same
       span, in the model's settling run; gears counted in class S decisions, the tracking gear at
       1/8 LSB a decision so that fine follows the trim's walk back from its search
     - loop: ``model_lock_s_decisions``, ``model_lock_s_late``, ``model_lock_i_late``
     - The settling run locks at every corner, 11, 8 and 7 of 16 class S decisions late at tt, ss
       and ff, and the loop locks at every corner (CI run of commit 5080847 at tt and ss, loop bench
       at ff on commit be7b471, schematic and model). The ff miss of the CI run of
       commit 5080847 was the bench's fit reaching across a code change (design note on the ff
       check run's first skip)
   * - C10 the residual and its null can come from different time steps
     - medium
     - The residual run and its null use the same step, and a retried run reruns both
     - blocks: ``residual_tstep_ps``, ``null_tstep_ps``; ``tests/unit/test_residual.py``
     - 3/3 ps at tt and ss, 4/3 and 4/3 ps at ff (residual runs); unit tests of the rerun pass

Findings on the locked loop, the logic, the benches' cost and the core's interface
----------------------------------------------------------------------------------

V1-V6 are on the evidence behind the locked rows, V7-V13 on the logic, V14-V16 on the circuits, V17
on the benches' cost and V18 on the core's interface. Bench figures below come from the CI run of
commit 4882fef (``.ci/run`` on a clean clone with an empty HOME) unless another run is named; the
logic's cases run in Icarus on a behavioural ring from ``make unit`` (``tests/unit/test_ctrl.py``).

.. list-table::
   :header-rows: 1
   :widths: 18 7 30 20 25

   * - Finding
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - V1 the phase error and the spur are taken at the null, not at the settled codes
     - high
     - One tracking run on transistors at the settled fine and trim codes, jw_track through d_cosim
       with its dither and code changes, one window in 8 skipped; spe_ps, spur_dbc, dj_pp_ps and
       power_mw over its 16 injected cycles in lock (design note on the lock figures at the null)
     - loop: tracking run at every corner
     - spe_ps 0.03 (tt), 0.40 (ss), 0.13 ps (ff); spur_dbc -53.9, -53.6, -53.5 dBc; dj_pp_ps 2.80, 2.20, 2.71 ps (pending ``loop_dj_pp``); power 0.78, 0.53, 1.17 mW (tracking run, schematic)
   * - V2 the check run passes with a dead detector
     - high
     - Every clear decision of the tracking run is judged against the sign that its measured phase
       and the sampler's measured threshold give, and the run must hold clear late and clear early
       decisions; every cycle counted, the start held to +-10 degrees, an unknown level of bb_late
       fails the run (design note on the check and a dead detector). Since commit 7d01fa6 the run is
       two runs side by side, the lock run and the step run, and the votes are judged over both
     - ``tests/unit/test_loop.py`` (stuck late, stuck early, inverted); loop: tracking run
     - Unit tests pass: each dead sampler fails the judge. Lock and step runs together (CI run of commit 01c5a63): 2/7 (tt), 2/7 (ss) and 2/1 (ff) clear late/early decisions, none against its phase; 16 periods in every cycle; lock run's start -2.2, -1.1 and -2.4 degrees from the aim
   * - V3 "locks at every corner" rests on runs of three different commits
     - high
     - The locked rows are cited only from one CI run of one commit at all three corners
     - the CI run the README cites
     - The README, the datasheet and this table cite lock_tt, lock, static_phase_error and ref_spur from the CI run of commit 6f0064f, which shows them met at tt, ss and ff
   * - V4 the settling run's lock rests on an assumed sampler noise
     - medium
     - The settling run is judged noiseless and with 0.3 ps of sampler noise, prints its margin in
       LSB, and runs the bench top's twin with the gears the bench writes into the logic (design note
       on the settling run's margin)
     - loop: ``model_noiseless_margin_lsb``, ``model_noise_margin_lsb``; ``tests/unit/test_model_settle.py``
     - Both runs lock at every corner; margins noiseless/with noise 0/1 (tt), 0/1 (ss) and 0/1 LSB (ff), so the noiseless lock has no LSB to spare. The jitter estimate measures the sampler's decision at 55 fs (tt), 78 fs (ss) and 39 fs (ff) rms (jitter part of the blocks bench on
       commit 6aab21a, model), so the assumed 0.3 ps is more than three times the measured figure; the settling run was not rerun with it
   * - V5 the relock figure next to a root inside the span depends on a chosen distance
     - medium
     - While a root lies inside +-170 degrees the relock row stays unmet with the root stated
     - blocks: ``relock_ns``, ``relock_roots_in_span``, ``prc_unstable_root_wake_deg``
     - Roots inside the span at -168.4 (tt) and -167.8 degrees (ff), the worst start 0.05 degrees from them (68 and 60 ns), 52 and 48 ns from 0.5 degrees either side; no root in the span at ss, 36 ns (blocks, model). The row stays unmet (pending ``relock``)
   * - V6 a retry at a finer time step mixes steps inside the model
     - medium
     - A run that stops with timestep too small ends the pass, and the whole bench runs again at two
       thirds of every step; a stop in that pass fails the bench (design note on trap's stop)
     - ``tests/unit/test_deck_retry.py`` (a forced retry); ``runs_retried`` in every bench
     - Unit tests pass. No run retried in the CI run (``runs_retried`` 0 in every bench at every corner)
   * - V7 a band or fine write while locked leaves the outputs on with loss of lock disabled
     - high
     - The locked state only on a completed claim; out_en needs locked; a manual load restarts the
       lock count (design note on a manual load while locked)
     - directed case ``band_write``
     - Passes: no output cycle while the ring is unpulled, no loss-of-lock event, the new claim
       within 3 LSB of the new null
   * - V8 lock is claimed from counts alone
     - high
     - The claim needs each class's late share between a quarter and three quarters over the last
       16 class S decisions, class I runs of one sign at most 20, and two exact 8-window sums in a
       row; the fine search ends on 2048-cycle windows (design note on lock by the votes)
     - directed cases ``fine_off``, ``cal``, ``i_runs``, ``dead_phase``, ``dead``
     - ``fine_off``, ``cal``, ``i_runs`` and ``dead_phase`` pass. ``dead`` (a dead injector with a
       random sampler) is still claimed, with fine 11 LSB off: a listed miss (pending ``review_V8``)
   * - V9 a legal write of the window length while locked raises a sticky loss of lock
     - medium
     - The window latches its length at its start and hands it to the judge with its count
     - directed case ``w_write``
     - Passes: W 64, 100, 64 while locked, no loss of lock, lock and outputs kept
   * - V10 no band step is measured at the ends of the bank
     - medium
     - At band 0 or 31 the inward neighbour's step is measured (design note on the band ends)
     - directed cases ``hop_top``, ``hop_bottom``
     - Pass: one hop each, 31 to 30 and 0 to 1, the step within 10 % of 500 LSB, lock kept
   * - V11 STOP, the Gray bus and the sampler input have no timing constraint, and reset no
       synchroniser
     - medium
     - The STOP flop drives its pin alone; ``rtl/jw_ctrl.sdc`` bounds div_out to STOP at 118.75 ps
       and constrains the Gray crossing, bb_late and the bus; reset is released through two flops
       on each clk_ref edge (design note on STOP's and reset's timing)
     - the reset test (safe values, two-flop release), ``stop_forced``; the flow's timing report
     - The reset test and ``stop_forced`` pass. The flow bench (commit 02e35e7, routed, slow and
       fast corners, 5 % derate) meets the Gray crossing (+489 ps), bb_late (+377 ps) and reset
       recovery (+3309 ps) but misses STOP's bound by 76.5 ps at the slow corner (design note on
       STOP's bound; pending ``review_V11``, ``jw_ctrl_stop_timing``)
   * - V12 standby during the wake's blanking sends a burst, and STATUS reads locked while asleep
     - medium
     - Standby is taken in the blanking; out_en is gated by standby; locked reads 0 while asleep
       (design note on standby in every state)
     - directed case ``wake_standby``
     - Passes: injection off 2 cycles after the write, no output cycle, relock at the next wake
   * - V13 standby after a calibration failure is ignored without an error
     - low
     - Standby after cal_fail sleeps with a calibration pending and is acknowledged
     - directed case ``fail_standby``
     - Passes: no cfg_err, a full calibration and lock after the wake
   * - V14 the standby hold still fights stage 0
     - high
     - Not built yet: the fight-free hold comes with the ring's hold redesign
     - blocks: standby-and-wake run
     - Standby 1.01 against 0.77 mW running at tt, 0.67/0.52 at ss and 1.57/1.15 at ff (blocks, schematic) (pending ``standby_hold``)
   * - V15 the trim's needed code sits 5.0-5.5 ps above code 0
     - medium
     - SCLK's fixed path lightened (an inverter for the NOR3, an 8-fin first inverter, a 16-fin
       driver, no injector load), so that the needed code sits near mid-range (design note on the
       SCLK trim)
     - blocks: ``trim_margin_ps``, ``trim_range_ps``; the mismatch bench's per-seed offsets
     - Needed code 126.2 (tt), 134.3 (ss) and 125.7 (ff) of 255, 8.38, 9.28 and 8.34 ps from the nearer end; range 17.45, 19.12 and 17.61 ps (blocks, schematic). The margin over mismatch comes with the mismatch bench (pending
       ``trim_mismatch_margin``)
   * - V16 the replica's tap loads are unequal
     - medium
     - D0 and D0B get a 2-fin dummy for REL's stack, so UP opens level with DN; D2 and D2B stay
       1.3-1.9 ps late at tt, a stated imbalance, because evening it raised the kick from 0.130 to
       0.140 (design note on the replica's tap loads)
     - blocks: ``prc_kick_ratio``, ``prc_unstable_root_deg``
     - Kick 0.130 (tt), 0.103 (ss), 0.139 (ff) against 0.135, 0.097 and 0.140 before; beta 0.905, 0.901, 0.900 (blocks, schematic)
   * - V17 the benches cost four to six times their budget
     - high
     - The null placed from short runs and the local slope, the residual at every other code in ten
       windows, CPU time printed by group, runs side by side capped by JEWIL_CORES; the loop's check
       and frozen runs replaced by one tracking run. ff still needs 2 ps, since its runs stop at
       3 ps at a sampler decision (design notes on the blocks bench's cost and the ff step). The
       null search and block runs made once a sign-off run for the blocks and loop benches, and the
       tracking run split into a lock run and a step run side by side (design note on the shared
       block runs)
     - ``core_minutes_*`` of every bench; CI's wall time
     - blocks 38.2 / 36.5 / 52.5 and loop 71.4 / 67.9 / 99.8 CPU minutes at tt / ss / ff against 10 and 25 (61.7 / 58.9 / 83.7 and 105 / 102 / 146 in the CI run of commit 9b55345); sign-off 86 minutes of wall time (pending ``blocks_bench_cost``, ``loop_bench_cost``). The clean-clone CI of commit 1cc6d66 took 117 minutes; that of commit 01c5a63 took 86, with the shared block runs at 43.7 / 42.5 / 57.6 and the loop's two tracking runs at 49.1 / 46.3 / 70.7 CPU minutes (pending ``loop_bench_cost``)
   * - V18 ARM's driver and power-up level unstated
     - high
     - Datasheet: ARM is stop inverted, low while VDD rises
     - hand power-up decks (schematic), no bench
     - ARM high at power-up: ring stuck in common mode (tt, ss 0 C); ARM low: started

The closed loop at tt
---------------------

The whole settling run on transistors would take the model's 1466 reference cycles at about a CPU
minute a cycle, a day of one core, so it has not been run. What was run is its first 48 reference
cycles (``make loop-closed`` on commit afe174a, schematic at tt,
45.6 CPU minutes): jw_track through d_cosim in the whole core, from the settling run's start (fine
at the null 1098 + 8, trim 128, stage 0 90 degrees late of d1), with the settling run's schedule
(the offset loop's seven-step search, then both loops).

.. list-table::
   :header-rows: 1

   * - Skip period
     - Class I decisions late
     - Trim after the period (transistors)
     - Trim after the period (model)
   * - 1
     - 2 of 7
     - 64
     - 192
   * - 2
     - 6 of 6
     - 96
     - 160
   * - 3
     - 6 of 6
     - 112
     - 144
   * - 4
     - 6 of 6
     - 120
     - 136
   * - 5
     - 6 of 6
     - 124
     - 140
   * - 6
     - 2 of 6
     - (search goes on)
     - 138

The model column is the settling run (``model.settle.settle``, seed 1) fitted to the block figures of
the CI run of commit 6470a64 at tt. On transistors the search did what the logic should: one step a
skip period at the skipped window's edge, halving from 64, the decision taken in the skipped window
left unused, class S decisions (5, all late) left to the tracking loop, and fine held at the preset
while the search runs. Its first step went the other way from the model's, because at code 128 the
ring sat on the early side of the class I balance on transistors and 0.75 ps on the late side in the
model. The search then closed on 124 to 126 against the model's 138, so the model places the class
I balance at the preset's drift about 0.9 ps later than the transistors do (13 trim steps of
0.07 ps). This is a model error at the preset's drift, within the trim's walk that the tracking
gear follows (about 60 codes at tt), and the settling run judges lock after that walk. Whether the
whole loop on transistors meets the lock rule is not known from this run.
