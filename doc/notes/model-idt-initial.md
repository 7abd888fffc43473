# Initial phase of the Verilog-A integrators

In the first DCO and divider check (20 ns at 6.0 GHz, ratio 24) the divider's `phase0` had no effect when it was given as the initial condition of `idt`. With `idt(f)` and the phase added outside, every edge came about 20 ps early, because OpenVAF starts an integrator without an initial condition from its DC solution, not from zero.

Both models now integrate with `idt(x, 0)` and add `phase0` to the result. The DCO edges then fall at k/f exactly and the divider edges sit `tdelay` after a DCO edge.
