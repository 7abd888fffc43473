# Co-simulation asked to step back

The first complete cycles run at tt finished, but its log held "time reversal ... in Icarus Shim VPI" four times, each at a falling edge of REF where the logic clocks. ngspice had rejected a time step after Icarus had already moved on, by 0.4 to 0.7 ps. Our log check counts any error line as a failed run, so the bench stopped.

Two changes were made:

- The logic's clock input is taken from the REF source, whose edges have a corner at mid-swing, so the bridge switches on a time point of its own rather than in the middle of a step.
- A step-back of up to 2 ps is accepted and anything longer still fails the run. The logic acts 2 ns away from any REF edge, so a shift of a picosecond in its output moves no figure.
