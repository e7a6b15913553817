# Frequency step against the model after the banks' held mid nodes

The loop bench's frozen run steps fine by +4 LSB from the null with tracking frozen and compares the
phase's course over eight reference cycles with the model's (`freq_step_err_pct`, limit 20 %). Once
the banks' off mid nodes were held by their leakers, the error rose from 13.1 % to 26.3 % at ss
(loop bench at ss on commits ec8389e and 8ffaeb0) and from 10.6 % to 15.8 % at tt (CI run of commit
6470a64 and loop bench at tt on commit c52db01). The transistors' final shift grew too, from 3.77 to
3.99 ps at ss against the model's 3.82 ps.

Two things changed at once. The leakers moved the null (474 to 348 at ss, 1098 to 948 at tt), and the
step from 348 to 352 is a carry that turns three bits off and one on, where the old step from 474
turned one bit on. The model takes the tuning's mean LSB and knows neither the bank's step at a carry
nor any settling of the switched bits' mid nodes. Which of the two moves the response has not been
found yet. A step that avoids the carry would hide the question rather than answer it, so the bench
still steps from the null. The next run to make is the same frozen deck from a code with no carry,
beside a free run at the stepped code, which gives the true size of the carry's step.

## Cause and fix

The carry was not the cause, and neither were the held mid nodes themselves. The frozen run's periods
at ss showed a kick at the step (249.90, 248.87, 250.28 ps in the CI run of commit 5080847), about
-1 ps, which the model has no term for. It came from the decks' start. They began every off bit's mid
node at its bank node's first level, so under the four nodes that start low the mid nodes sat about
0.5 V below their running level for the whole run, and a bit turning on pulled unequal charge from
the eight nodes (design note on the kick at a fine code change). The decks now start those mid nodes
at their running levels. With that start the same run's periods are 249.90, 249.85, 250.28 ps and
the error is 8.3 % at ss (`signoff sim signoff/jewil.toml loop --corner ss` on the branch of that
change, schematic). The bench's fits also stop at a code change now (design note on the ff check
run's first skip).
