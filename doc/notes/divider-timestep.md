# Divider decks abort on long time steps

The divider chain deck (timing_14, tt, schematic) stopped with "timestep too small" at about 0.2 ns when the largest step was 5, 10 or 20 ps. The node named was always a gate node of the clock stand-in (srci behind the 1 kohm source resistor, or ckb when the pulse drove the gate directly). A two-inverter deck driven by a sine source failed the same way at 20 ps.

We tried gear in place of trap, tighter and looser reltol, trtol, vntol, itl4, gmin, rshunt, bypass and KLU. None of them let the run pass the first clock edges, and the step fell to 1e-23 s each time, so the Newton iteration failed at any step size once a long step had been taken. Only tighter chgtol and abstol got through, and they made the steps shorter than 2 ps anyway.

Fix: every divider deck limits the step to 2 ps (MAX_STEP in benches/divider.py). At 4 ps one run passed and one failed, so 2 ps is the largest step we trust. This sets the bench cost, which goes with simulated time rather than with clock cycles. The retime runs are kept short for that reason, with the counter preset so that div_out switches on the second and third ckd2 edges.
