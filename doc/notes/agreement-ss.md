# Model against settling run on the phase step

The loop bench's settling run and its model run take the same 20 ps phase step (REF moved late) after 96 cycles, and the agreement row is the largest gap between the two responses over the next 12 cycles, each taken against its own mean over the 8 cycles before the step. The settling run has the schematic TDC and retime flop around the Verilog-A DCO and divider, and the model run has the TDC model in their place. In the .ci/run of commit 06d94a0 the gap was 17.15% of the step at tt and 21.3% at ss, against at most 20%. At ff the settling run stops before the step (doc/notes/loop-settle-timestep-ff.md).

## What we saw

Response in ps, cycle 0 being the first that sees the step, from the loop bench's records (loop.json) of the same CI run:

| Cycle | 0 | 2 | 4 | 6 | 8 | 10 | 11 |
|---|---|---|---|---|---|---|---|
| settle, tt | -19.6 | -18.8 | -12.2 | -6.8 | -2.6 | -0.6 | 0.1 |
| model, tt | -20.3 | -18.9 | -13.6 | -9.0 | -6.1 | -3.1 | -2.0 |
| settle, ss | -19.6 | -17.4 | -11.7 | -7.1 | -2.9 | -2.3 | -1.4 |
| model, ss | -20.4 | -18.3 | -14.1 | -10.0 | -7.2 | -5.1 | -4.0 |

The first four cycles agree within 1 ps at both corners. From the sixth cycle on the settling run pulls the phase back faster, by up to 3.4 ps at tt and 4.3 ps at ss, as if its integral path were stronger than the model's. Both runs use the same logic, gains, presets, Verilog-A DCO and divider. They differ only in the TDC: the transistor TDC against model/tdc_model.sv with the trim's step (3.057 and 3.067 ps), zero-input code and lead.

## Cause

Not traced. Candidates are a code gain of the transistor TDC above the step read from its free-running rings (the tdc bench's short run at tt read the mean code's gain about 3% off that step, which is too little alone), the model's residue memory, which holds part of each step's error over to the next conversion, and the fine word crossing integers at different cycles in the two runs. The row stays on the pending list with its figure.

## A sign slip in the bench

The first loop bench run with the comparison (signoff sim at tt, commit ab44c5b) printed no agreement figure. It passed the step to the gap measurement as +20 ps, while a late REF shows as -20 ps of CKV minus REF, and the measurement refused a step of the wrong sign. The bench now passes it with the sign that the cycles run's correction check uses, and the figure read from that run's records was 15.7%.
