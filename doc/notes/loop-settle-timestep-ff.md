# Settling run stopped at ff

In the first sign-off run the settling run at ff stopped in its one-cycle start run with "timestep too small" at 0.61 ns, with the step limited to 5 ps. The loop bench then ended there, so no loop row was measured at ff.

Each settling run is now repeated at 4, 3 and 2 ps when it stops this way, as the tdc bench does, and a settling run that still fails no longer ends the bench: its rows are left unmeasured and the cycles run starts with REF and CKV aligned.
