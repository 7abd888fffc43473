# TDC runs that stop with "timestep too small"

Ring probes at ff stopped within 50 ps of the enable edge with a 10 ps step limit, always naming the node between a stage's enable and input transistor. Full TDC decks stopped the same way at a REF edge with a 2 ps limit (0 and 30 ps held errors at tt) and ran through with 4 ps. Neither the MOS trim capacitors (replaced by switched ideal capacitors for a test), rshunt, gmin, reltol nor KLU changed it. A smaller limit is no cure, since the same deck can fail at 2 ps and pass at 4 ps.

The bench runs every deck at a 4 ps limit and repeats a failed one at 3 ps and then at 1.5 ps. The vernier step read from ring periods moved by 0.2% between 0.5 and 2 ps limits (tt, trim word 8), and the ring period itself by 1.2% between 2 and 5 ps, so periods are always compared at the same limit.

## Cause

Later runs found the cause: the voltage sources' branch currents fail ngspice's abstol test at points where nothing moves, and a source that drives a gate directly fails it harder at every retry. abstol=1e-10 and 100 ohm between each edge source and its driver cure it (see the note on TDC simulation cost). The 4 ps limit stays, since it sets the code accuracy as well.
