# Drift before a phase step

The model bench first took out the drift of the 32 cycles before each phase step, by a line fitted to them, before it read the step response. At ss the bench stopped at the first step at ratio 28: its response read 96 ps for an 80 ps step, outside the 20% that the measurement allows. That step came 48 cycles after the relock's lock, and the phase was still falling by about 3 ps over the 40 cycles before it, the tail of the relock. The fitted line carried that slope on over the whole 160-cycle response, about 12 ps, long after the tail had gone.

In a type-II loop a drift before a step can only be such a tail, so the measurement now takes the response from the last sample before the step and removes no drift. Re-read from the same runs, the bandwidths moved by less than 0.1 MHz at every ratio at tt and at ss (6.66 against 6.75 MHz at ratio 28 at ss), and every response at ss now ends within 1% of the step.
