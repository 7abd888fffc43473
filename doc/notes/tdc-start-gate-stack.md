# TDC start gate slower for one sign

An AND-OR-invert gate was tried for the start routing. Its pull-down left the series pull-up node floating on the slow ring's output when REF led, so that edge had to discharge an extra node: the delayed edge to slow-ring start took 32.6 ps with REF first and 22 ps with CKV first (tt, held runs at 0 and -50 ps). A difference between the signs bends the code where the sign flips.

The routing is now two NAND levels. The output NAND has two series stacks of opposite order, so either input finds the same stack. Both signs now take 16.7 ps from the delayed edge to the start, within 0.1 ps.
