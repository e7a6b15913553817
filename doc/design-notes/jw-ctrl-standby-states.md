# Standby: ignored during the wake's blanking and after cal_fail

The sequencer took standby only in the search, tracking and locked states. Written during the wake's
blanking it waited for the blanking to end, entered the locked state and put the outputs on for a
reference cycle before the sleep started, a burst of 16 output cycles at N = 16. STATUS also showed the lock while
asleep, because the lock flag is kept through a sleep so that the wake can come back locked. After
cal_fail the failed state ignored standby and gave no acknowledge and no cfg_err.

Standby is now honoured in every state. From the blanking the sequencer goes straight back to sleep
and keeps the lock and calibration state it had, since the codes are still those it put to sleep.
From the failed state it sleeps with a calibration pending, acknowledges, and calibrates again at
the wake. out_en is gated by standby as well, and STATUS shows locked only in the locked state with
the lock held.

The Icarus cases are wake_standby and fail_standby (tests/unit/test_ctrl.py, behavioural ring).
Our first version of wake_standby counted output cycles only, and with out_en gated by standby it
passed even with the blanking fix taken out, because the gate alone hides the burst. The case now
also checks that injection is off and the ring asleep 2 cycles after the write, which the planted
copy without the fix fails.
