# DCO runs end with "timestep too small"

Transient runs of the DCO deck with a maximum step above about 4 ps often stop with "Timestep too small ... trouble with node band0", at any band code and more often at ff. The step collapses to the minimum within one edge, so Newton does not converge even for a very short step. The band gate is not the cause as such: with the code bits tied through 1 mohm instead of 1 kohm the run failed the same way.

We tried, on the band 0 fine 0 deck at tt with an 8 ps limit: the gate-current and GIDL models switched off in a copy of the model card, itl4=60, trtol=40, abstol=1e-10, rshunt=1e9, xmu down to 0.3, maxord=1, and uic. None of them helped. reltol=1e-4 or a 2 ps limit runs through but costs two to three times the CPU.

The bench limits the step to 4 ps (fewer than one run in ten fails at tt) and repeats a failed run at half the step. The loop decks run at about 1 ps and should not see it. The root cause is still open.
