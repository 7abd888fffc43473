# Settling run stopped at ff

In the first sign-off run the settling run at ff stopped in its one-cycle start run with "timestep too small" at 0.61 ns, with the step limited to 5 ps. The loop bench then ended there, so no loop row was measured at ff.

Each settling run is now repeated at 4, 3 and 2 ps when it stops this way, as the tdc bench does, and a settling run that still fails no longer ends the bench: its rows are left unmeasured and the cycles run starts with REF and CKV aligned.

## With the repaired TDC

In the CI run of commit 67201fd (schematic, stopped before its end for what follows) the settling run at ff stopped with "timestep too small" at 5 ps in its first cycles and at 4 ps after 58 cycles, and the tdc bench's dithered spectrum records at ff stopped the same way after 3 to 13 cycles. The stops in the tdc records all came about 0.29 ns after a REF fall, at the TDC's reset pulse, and one at a REF rise.

We probed one such record. In the last 30 ps before the stop the start delay lines, the internal nodes of the start-routing stacks and the mutex output were all switching. 1 nS on every node, KLU and abstol=1e-9 did not cure it (each stopped the same record within a few cycles of the original stop), and the arbiter as it was before the stop-timer change stopped too.

A 3 ps settling run at ff takes about 100 minutes beside the tdc bench, longer than the loop bench may run. The ladder therefore ends at 4 ps, the settling run at ff is not measured, and the lock row stands on the pending list for ff.

In the next CI run (commit 59e9b3d) three of the four spectrum records at ff stopped at 4 ps again, now with the dither in whole 4 ps steps, and were repeated at 3 ps. With every held record at ff likely to need the same, the tdc bench at ff could not end within its time. The bench therefore ends at ff at the first TDC record that stops this way, and no tdc row is measured there. The cause has to be found in the arbiter before the ff rows can be judged.
