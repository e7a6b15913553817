# Lock detection: a window judged only by its own count

The first jw_lock judged each lock window by its own count alone (within one of W, fine off its
rails) and checked that the last eight counts add up exactly only before it claimed lock. Once lock
was claimed, loss of lock needed two windows in a row whose own count was off by two or more.

The loss-of-lock case of the jw_ctrl testbench (tests/rtl/tb_ctrl.sv, behavioural ring) moved the
ring 1.2 % slow after lock, out of the range in which the testbench's injection pulls it. At the
default W = 64 that is 0.77 counts a window, so every window still counted 63 or 64 and lock was
never lost, although the ring slipped a reference cycle about every 85 reference cycles. The same
holds for any error below about 1.5/W. A window of the minimum length 4N sees the least.

We now judge every window by all three rules, so a window whose last eight counts do not add up
exactly is a bad window too. A slipped cycle then makes the next eight windows bad, and loss of lock
follows two windows after the slip. In lock the count is exactly N·W ring cycles a window, so the
sum rule adds no false loss of lock. The testbench's lol case now passes, and so do the band-hop and
standby cases, which keep lock through a hop and through a sleep.
