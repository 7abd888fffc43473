# TDC catch line and stop timing

## Timer stop re-enabling the rings

The timer stop was first the delayed REF gated by REF itself. In the 30 ps run at tt the rings stopped at the timer and ran again from REF's fall until the reset pulse, 600 ps later. The timer now discharges a node that stays low until the reset pulse, so a stop lasts until the next conversion is armed.

## Slow catch line

A sampler that saw the fast edge first pulled the shared caught line up against its keeper, and in the 0 ps run at tt the line rose only when two or three samplers had fired, 48 to 73 ps after the first. The conversion then ran on by a varying number of steps. The sampler pull-up is now four fins and the low-side keeper has a 200 nm channel.

## Stop skew between the rings

After a catch the fast ring must stop a little before the slow one, so that both advance the same number of steps (about 13 ps at tt). With equal stop paths the fast ring stopped 9 ps after the slow one, and the conversions behaved as if the slow ring had a negative head start of about 20 ps. The fast ring's enable now has a stronger pull-down and the slow one's stop carries a gate load. The slow ring now stops about 30 ps after the fast one, more than the step match needs, for the reason given in the note on the TDC head start.
