# Blocks bench: trap stopped on an unloaded dummy node

**What was seen.** The blocks bench's detector deck (the core's detector path with dummy phase-buffer
first stages in place of the buffers) stopped at tt with "Timestep too small ... trouble with node
refsrc", once at the first injection window (9.2 ns, trap, 3 ps, KLU) and once in the first ns
after the dummies changed. Gear got past the first case, and trap at 1 ps ran through it at three
times the cost. A 1 fF capacitor on refsrc did not help.

**Cause.** Not refsrc, the reference source's node, which only showed trap's ringing. The dummy
inverters' outputs had no capacitance of their own, so their edges were far faster than anything
else in the deck.

**Fix.** Every node that the bench itself makes carries the blocks' wire load, 0.15 fF x wire x
cscale. The same deck then ran at 3 ps with trap through both places (hand-run decks of 2.5 ns, and
the 24-window run at tt and ss).
