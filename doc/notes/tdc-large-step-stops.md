# TDC records stopped by steps longer than 4 ps

A held TDC record whose step is left to the truncation error while the rings are stopped ends with "timestep too small" at one of the TDC's own events. Records of three codes after the realigned one (tt and ff, +30, +100 and −300 ps, trim words 7 and 4) ran with decks built as the tdc_cost bench builds them, outside sign-off, on the schematic at commit 1d71cf0. Every stop fell on one of these events:

| Event | Step into the event | Where |
|---|---|---|
| Ring start, arbiter start latches and mutex | 4 to 19 ps | 0.06 to 0.15 ns after a REF rise, tt and ff |
| REF driver after the PWL breakpoint | 8 ps | 10 ps after a REF rise, tt |
| Reset pulse (clr rising, start latches precharged) | 6 to 34 ps | 0.22 to 0.3 ns after a REF fall, tt |
| Timer output tmr and the timer-stop latch | 40 to 90 ps | 1.45 to 1.7 ns after a REF rise and 1.1 ns after a REF fall, tt |
| Counter and sampler clear after the slow ring stops | 18 ps | 60 ps after the stop, ff |

With a 4 ps limit the same events pass at tt, although the ring start at ff stopped once at steps of about 4 ps that a pacer set. At ff the reset pulse also stops runs at 4 ps, as the note on records stopped at ff by two start events describes: the held +30 ps record stopped at 2.59 ns with a fine step while the rings ran and 4 ps elsewhere, and at 8.39 ns with the tdc bench's own deck. The same record ran through at a 2 ps and a 1 ps limit.

## Cause

A single Newton failure is enough. ngspice then cuts the step by eight and starts the next Newton solve from the last iterate of the failed one, not from the last accepted point, and the OSDI devices have no predictor to bring them back. The iterate is far off by then, the retries report a singular matrix at a device's internal node, and the step falls to the minimum. So the run can only be kept alive by never failing.

The circuit makes such failures likely, for the reason the note on the ff stops gives: nodes that a stopped stage or a cut-off stack leaves floating (stage header and footer nodes, q1 to q8 in the start routing) snap back when their gates switch, and with a long step their charge is settled by subthreshold currents alone.

## Fix

The circuit fix is the one described in the note on the ff stops (the mutex pull-downs at two fins and 0.15 fF on the ring header and footer nodes), to be applied once the lap miscount is mended. Until then the TDC decks keep the step at 4 ps or less through every event, and 2 ps or less through the reset pulse at ff.
