# Timing: STOP, the crossings and reset had no constraint

STOP was set by a div_out flop and went to the pin through an OR gate with the forced stop from
clk_ref, on a div_out net shared with the Gray counter's clock tree. It must reach the injector
within half an output period (125 ps at 4 GHz), and nothing bounded that path. The Gray count's
bits and the sampler's decision entered clk_ref's domain with no constraint on skew or arrival, and
reset was released straight from the pin on both clk_ref edges, so the recovery of the filter's
accumulator at release was not timed.

The STOP flop now drives the pin alone and takes the forced stop as an asynchronous load, so the
path is one clock to output. jw_ctrl.sdc beside the RTL bounds it at 118.75 ps (125 ps less 5 %
at the slow corner) from the div_out clock to the stop port, and asks for a branch of div_out of its
own. It also bounds the Gray crossing at 600 ps (half the fastest div_out period, band 0 at ff and
N = 12), gives bb_late 1 ns from the rising edge to settle before the falling edge that takes it,
and marks the asynchronous clears from clk_ref into the div_out flops as false paths. Reset is now
asserted at once and released through a two-flop synchroniser for each clk_ref edge, so every
release is a timed recovery path.

The flow script for the logic is not built, so these constraints are not yet checked on a layout.
A hand run of Yosys (synthesis to the slow RVT libraries, no sizing, 2 fF on each output) and
OpenSTA with the SDC found every name and gave 108.6 ps on the STOP path, 10.2 ps inside its bound;
with the OR gate it had been 123.2 ps. The same run shows half-cycle paths from jw_track into jw_lock
failing by about 0.4 ns on unbuffered nets of 170 loads, which the flow's buffering must repair.
