# Lock detection: a legal W write while locked raised loss of lock

The window count ran each window with the length W it read at its start, but the lock detector
judged the finished count against the W register as it stood at the end. A write of W while locked
therefore judged the window in flight against the new length, and from 64 to 100 that is 36 counts
off. Two such windows (the one in flight and, with the eight-window sum, the next) raise the sticky
loss of lock although the ring never moved.

jw_window now latches the length at each window's start and hands it to jw_lock with the count, so
a new W applies from the next window on. The Icarus case w_write writes W from 64 to 100 and back
while locked and checks that lock, the outputs and cfg_err are unchanged. Judging against the
register again makes the case fail (test_window_judged_on_the_new_length_is_caught).
