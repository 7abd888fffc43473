# TDC start paths depend on the other edge

The slow ring is enabled by a gate that rises on the first of the two start latches to fall, and the fast ring by a gate that rises on the second. Each gate sees both latches, so its delay depends on how far apart the two edges are. Two parallel pull-ups charge the slow enable faster when both latches fall close together, and the series pull-up of the fast enable is slower when its first input has only just switched.

Held runs at tt (trim word 7, six codes each, after the stop and start changes in the note on the TDC head start) gave mean codes of 37.2 at +100 ps, 11.2 at 0 ps and -24.2 at -100 ps. Fitted with one step, the head start comes out about 37 ps at 0 ps but 17 to 22 ps at plus and minus 100 ps. The code is therefore too high near zero, by about four steps, and the line bends there.

The fix we intend is to take the ring starts from single-input paths: delay both latch outputs equally and route them to the rings through a multiplexer set by the mutex, which has resolved long before the delayed edges arrive. That is not built yet.

We also tried putting each stage's enable pair next to its output instead of next to the rails. The slow step at tt rose from 27.4 to 33.6 ps with trim words alike, too slow for the stop timer at +100 ps, so the enables stay at the rails.

## Fix

The starts now come from single-input paths. Both latch outputs pass through equal six-inverter delay lines, and NAND pairs route the delayed edges to the rings by the mutex's decision, which settles 15 to 31 ps before the edges arrive (see the note on the start-select race). Held decks of the tdc bench at tt (schematic, trim word 6, eight codes each) then gave codes within one LSB at 0, -20, +100 and -100 ps.
