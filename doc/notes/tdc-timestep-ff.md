# TDC records stopped at ff by two start events

At each reset pulse both start latches are precharged, the mutex forces refwon and ckvwon low, and the start edges run back down the six-inverter delay lines into the NAND routing. At each REF edge the same path runs forward, and the ring enables turn on fifteen headers and fifteen footers per ring within a few picoseconds. At ff the tdc bench's held and spectrum records stopped with "timestep too small" at one of these two events, every few to a few tens of reference cycles.

## What was seen

The spectrum records were rerun as the bench builds them (schematic, ff, trim word 4, seed 2026, step 2.975 ps, dither in whole 4 ps steps, 4 ps limit):

| Record | Stop | Cycle | Where |
|---|---|---|---|
| spectrum 0 | 22.221 ns | 5 | 0.12 ns after REF rose, as the fast ring started |
| spectrum 1 | 14.221 ns | 3 | the same |
| spectrum 2 | 82.221 ns | 20 | the same |
| spectrum 3 | 54.221 ns | 13 | the same |
| held -20 ps | 38.209 ns | 9 | 0.11 ns after REF rose, as the rings started |

A held +100 ps record of 16 codes ran through. Every spectrum stop fell in a cycle whose dither put CKV 0.3 ps ahead of REF at the pins, but most such cycles passed. With gear instead of trap, spectrum 1 stopped at 12.391 ns instead, 0.29 ns after a REF fall, at the reset pulse. Records with a breakpoint placed at a random phase before every start and every reset stopped at the reset in three of four cases (cycles 3, 7 and 14). That is the stop seen in the sign-off runs.

In the last steps before each reset stop, dr and dc were falling while refwon (or ckvwon) was still halfway down, so both gates of a ks or kf stack fell together and the node between them (q1 to q8) was cut off and pulled to about -0.1 V. Before each start stop, en_s or en_f was turning on and the header and footer nodes of the stopped stages were snapping back to the rails.

## Cause

The circuit does not oscillate. The same gear deck ran past 12.391 ns when one breakpoint outside the circuit moved the time grid by a fraction of a step. Each stop is a single Newton failure on one 4 ps step at one of the two events above. ngspice then retries at smaller steps, none of which converges, and the run ends. Why the retries never recover was not found, so the circuit has to keep every step of these events solvable.

To measure that, short decks of the whole TDC were run with a dummy breakpoint at a random phase before the event, 60 phases each (ff unless noted):

| Event | As drawn | Changed |
|---|---|---|
| first reset | 4 of 60 (tt 0 of 40, ss 0 of 20) | 0 of 60 with Nnm1 and Nnm3 at two fins |
| first conversion, CKV 20 ps ahead | 5 of 60 with the mutex change | 0 of 60 with 0.15 fF more on each header node |
| second conversion, inputs 0.3 ps apart | 2 of 60 with both of the above | 0 of 60 with 0.15 fF more on each footer node too |

- Reset. A single-fin pull-down discharges refwon against about twenty fins of gate, so the forced fall takes 30 to 40 ps and the delayed edges arrive in the middle of it, at every corner. 0.3 fF on the delay lines, on q1 to q8 or on the mutex's pull-up nodes each removed the stops as well (0 of 60). 0.3 fF on start_s and start_f did not (3 of 60).
- Start. A stopped stage leaves its header node floating near 0.4 V when its pull-up is off and its footer node floating just below ground when its pull-down is off. When the enables turn on, all of them snap back within one or two steps. 0.3 fF on the header nodes alone or on the footer nodes alone removed the first-conversion stops, and so did 0.15 fF on the header nodes. 0.3 fF on q1 to q8 (2 of 60), on the delay lines (1 of 60), on the wrap stack's u1 to u3 (5 of 60) or on g1 and h1 (3 of 60) did not.

A 10 fF gate load on the bench's input drivers and a counter with its Schmitt feedback disconnected stopped at the same events.

## Fix

The three changes below are in the TDC, together with the counter hold of doc/notes/tdc-lap-miscount.md.

- tdc_arbiter. Nnm1 and Nnm3, the pull-downs through which the reset forces the mutex outputs low, have two fins. refwon and ckvwon then fall before the delayed edges reach the routing, so at reset only one gate of each routing stack moves at a time.
- tdc_ring. Every header and footer node carries 0.15 fF besides its wire. The free-running periods at the trimmed words moved by 0.2% and the step by 0.003 ps at ff.
- tdc_calmux. fastb, cal1b and d2 carry a wire load, which they lacked. They are static in every mode.

The changes were first tried with the counter as it then was. Spectrum records 0 and 1 of the tdc bench (64 codes each, ff, trim word 4, 4 ps) then ran through, at about 1,550 s of CPU a record, and so did held errors of +30 and -300 ps (3 codes each, ff). The loop bench at ff ran its 96-cycle settling run to the end for the first time, with lock at cycle 42, and met its cycles rows, and at tt it met every row. At ss the cycles run read one code a lap short, which the lap miscount note traces to the counter. The changes were taken back until the counter was mended.

## Runs as landed

With the changes and the counter hold (schematic, 2 ps limit, outside sign-off), held records of 6 codes at +30 and -20 ps, the lead and zero-input calibrations and both ring-period modes ran through at ff and ss, at 5,000 to 5,400 iterations a reference cycle. Their codes are in doc/notes/tdc-lap-miscount.md. The loop bench ran at ss and met every row, with no lap miscount (figures in the same note). The tdc bench then ran to its end at tt, ss and ff with no record stopped, and the spectrum records at tt ran through too (doc/notes/tdc-bench-ci.md). The loop bench at tt and ff was not run with the changes outside CI.
