# Time step of the model bench

The model bench runs the whole start-up and about sixteen relocks in one deck, some 7000 reference cycles. The behavioural loop deck limits its step to 1 ps, so that the TDC model sees each CKV edge to within a picosecond, and costs about 0.8 s of CPU a reference cycle (78 s for 96 cycles). At that rate the bench would take well over an hour.

Most of those points are spent where nothing needs them. The DCO's output drives a capacitor and is resolved at 6 GHz, although no model reads it, and the divider's outputs set the step all through the cycle.

The model bench now uses its own divider (va/model_divider.va):

- The DCO output has no capacitance, so its edges set no step. The divider takes the frequency from node `freq` as before.
- ckd4 only feeds the Gray counter, so its output has no capacitance either. A 50 ps limit still puts two time points in its shortest half period (about 140 ps at the top band at ff).
- CKV keeps its capacitor, and `$bound_step` shrinks the step towards every CKV rise, to half the time left and at least 0.25 ps. The step reaches 0.25 ps in about eight points and grows back after the edge.

With the default parameters the first full run took 151 s of CPU for 3116 reference cycles (48 ms a cycle, model, vdd = 0.7 V), about 16 times cheaper than the 1 ps deck. REF is a pulse source with 1 ps edges, so the bridge sees its rise within 0.5 ps.
