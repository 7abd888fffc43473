# Extra ring edge at a kick

The jitter estimate takes the ring's impulse sensitivity from 24 charge kicks in one transient of the transistor DCO, each read as the shift of the rising edges of the ring's output node after it. In a model bench run at tt on a copy of the tree with the planted DCO fault (frac_leg_three_units, schematic), the jitter read 6.22 ps against 0.745 ps on the clean tree.

## Cause

One kick landed as the output node fell through half the supply and pushed it back up to 0.374 V. The node then fell again, so the edge finder saw one extra rising crossing at about 4673.3 ps, and the period around the kick split into 83.6 and 85.0 ps. The kick's shift then read -81.7 ps, the others lay within 2.5 ps, and the ISF's rms came out at 6.11 instead of about 0.74. The fault did not cause it: it moved the 6.0 GHz codes and with them the kick's phase.

## Fix

- The edge finder takes a rising crossing only after the node has been below a quarter of the supply since the last one (crossings with rearm in rasvel/measure.py, used by benches/jitter.py).
- kick_shifts in rasvel/noise.py fails when an edge spacing around a kick is more than 25% off the period, so an extra or a lost edge stops the bench instead of giving a figure.

Read again with the fix, the same fault run's kicks give shifts within 2.49 ps, and the clean tt run's edges and shifts are unchanged (191 edges, largest shift 2.41 ps). Both were read from the runs' saved kick waveforms, not rerun.
