# Saturated codes after a realignment

The logic raises realign for one cycle after every saturated code, and the TDC then puts both rings back on their start pattern without the held lead. The position change of the next conversion is therefore taken from a position the rings no longer hold, so the decode drops that code (valid low). The loop filter holds its state on a dropped code, and the lock detector neither counts it nor restarts on it.

We first dropped every code that followed a realignment, saturated ones included. While the TDC saturates on consecutive cycles, every conversion follows a realignment, so no code was ever valid and the loop filter never left its presets. In the behavioural loop at 6.0 GHz from a 300 ps start error (default model, 160 cycles), every code read 511 and was dropped, the fine word stayed at its preset of 32.0, and the phase error was still 300 ps at the end.

A saturated code is full scale with the arbiter's sign and uses no ring position, so it does not depend on the lead the rings held. The decode now keeps saturated codes valid and drops only an in-range code that follows a realignment. The first code after reset is dropped as well, because reset also realigns the rings.

From the same start the loop now slews on saturated codes. The first unsaturated code came at cycle 4 from +300 ps and from -300 ps alike, and after an overshoot the phase error decayed over about 100 cycles, as the integrator charged by the saturated codes drained through the slow closed-loop pole. Neither run asserted lock within 160 cycles. The largest code error over the last 32 cycles was 2.7 LSB (+300 ps) and 3.3 LSB (-300 ps).

## First-edge catch after a realignment

Keeping saturated codes valid has a cost near the TDC's own zero. After a realignment the rings hold no lead, so a conversion whose two edges arrive within about one step of each other inside the TDC (about -20 ps at the pins with the default model) is caught on the first fast edge and flagged. Its full-scale code has the right sign for the TDC's zero but the wrong one for the target code.

From a -20 ps start (96 cycles) the first code after reset was such a catch. It read 511, the fine word went to its rail, the phase swung out to -368 ps, and the run did not lock (largest code error over the last 32 cycles 4.3 LSB). With the lead held, as in every conversion that does not follow a realignment, the same input gives an in-range code.

The decode cannot tell a catch on the first fast edge from a stop by the timer or a wrap, since all three arrive as one sat bit. A catch on the first fast edge means a lost lead only when the rings held one, so it should not raise sat on the conversion that follows a realignment. That change belongs to the TDC.
