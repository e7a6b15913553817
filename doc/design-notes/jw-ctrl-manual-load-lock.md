# Lock detection: a band or fine write while locked left the outputs on

A BAND or FINE write while locked sends the sequencer to tracking with the new code, which clears
the lock and restarts the window history. The sequencer went back to the locked state as soon as
it read the lock flag, and on the edge of the write it read the old flag, which was still set. It
was then in the locked state with locked = 0, where no loss of lock can fire, and its outputs
followed the state alone. Written one band up at N = 16, the ring ran 2.4 % off and unpulled with
the outputs on.

We now enter the locked state only on the lock detector's one-cycle claim, and out_en needs both
that state and the lock. A manual load still restarts the lock count, so the outputs stay off until
a new claim. The Icarus case band_write (tests/unit/test_ctrl.py, behavioural ring) writes band + 1
while locked and checks that the outputs are never on with the ring unpulled, that no loss-of-lock
event is raised, and that the new claim comes with fine within 3 LSB of the new band's null. With
the old step on the flag the same case fails, and test_locked_state_without_a_claim_is_caught keeps
that so.
