# TDC head start and catches on the first fast edge

## Fast ring stopped ahead

A conversion ends one sampler after the fast ring passes the slow one, and both rings then run on until their enables fall. When the fast ring stopped with its edge still ahead, the node it held halfway finished rising at the next start, and its sampler saw the slow node still low. The conversion then ended on the first fast edge. The 0 ps held run at tt gave codes 13, 13, 1 over and over with trim word 7.

The slow ring's stop now carries a larger gate load, so it stops about 30 ps after the fast ring and ends ahead of it. With the start paths sized so that the fast ring starts almost as soon as its edge arrives, the same run gives 10 to 12 with no first-edge catch. The slow ring's lead after a stop acts as the head start that the second review asked for, and the decode subtracts it as HEAD_START (6 steps at tt).

## What is not built

- Catches on the first fast edge are not detected or flagged. Only a stop by the REF timer sets sat.
- The rings are not realigned after a flagged conversion, so the residue of an overrange conversion carries into the next code.
- The head start is a delay, not a whole number of steps, so the code jumps where the sign flips (near -20 ps at the pins) by twice the difference between the head start and HEAD_START steps.

## Later

The head start by stop delay is gone. The slow ring's stop is still delayed, but the lead it leaves is now read as a whole number of steps in lead mode (REF on both inputs, skew matched) and preset in the decode, and the first conversion after every realignment is dropped. The first-edge flag, the wrap flag and the realignment are built (tdc_arbiter, tdc_ring).
