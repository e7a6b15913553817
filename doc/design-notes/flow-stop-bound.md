# Flow: STOP misses its 118.75 ps bound at the slow corner

The routed jw_ctrl meets every constraint of rtl/jw_ctrl.sdc at both corners except STOP's. At the
slow corner with the 5 % derate the path from div_out to the stop pin takes 195.3 ps against
118.75 ps, a slack of -76.5 ps (flow bench, routed parasitics). The fast corner meets it. The path is:

| Step | ps (slow, derated) |
|---|---|
| div_out tree, two BUFx16f | 56.9 |
| DFFASRHQNx1, clock to QN | 87.0 |
| inverter on QN | 23.8 |
| output buffer of the flow | 27.6 |

Two assumptions of the SDC do not hold in the stock flow. The STOP flop does not get a branch of
div_out of its own, because clock tree synthesis builds one tree for all 29 div_out sinks, and the
flow buffers every output port. Even with the clock taken straight from the pin and no port buffer,
the set-and-reset flop and its inverter take about 111 ps, which leaves under 8 ps for the wire to
the injector. The hand run that gave 108.6 ps had an ideal clock, no port buffer and no derate.
An earlier hand run of the flow at 45 % utilisation gave -89.7 ps on the same path, and -79.8 ps
with the derate taken off.

No fix is plainly right, so none is made here. The choices are a STOP flop outside the flow's tree
(placed beside the pin, with its clock net kept out of clock tree synthesis), a flop without the
asynchronous load (a Q output with no inverter), or a bound that starts at the flop's clock pin with
the tree's latency budgeted in the analog path. The row stays open until one is chosen.
