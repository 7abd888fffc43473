# Corrector loop ringing at ss and -40 C

At ss with 0.665 V and -40 C, case s404_d40 of the dcc bench was still moving in its measured cycles, and the bench stopped. The case without mismatch did the same when run alone at 40% input. The duty rang with a period of about 13 cycles at 6 GHz, each swing about 0.65 of the one before, and was still moving by 0.6% after 19 ns.

At this corner the starving devices work in weak inversion with the steepest slope of the kit's corners, so the output stage has its highest gain. In the run without mismatch 1.4 mV of vctl moved the duty by 2.3%. The loop then crosses over near the ringing frequency, where the averages' lag (24 kohm and 24 fF with the corner's spread, 0.58 ns) took about 60 degrees of phase.

A shorter lag and a lower tail current both damp the loop, but each costs range at ff with 0.665 V and 125 C, where the integrator's output already spans most of its swing between the 40% and 60% cases. There a lower tail current let the offset of seed 505 pull its 40% case down, and a shorter lag put enough ripple on the averages to push the 60% cases up. We ran single cases of the bench at both crossings, all with the tail resistor of the note Integrator tail starved by mismatch:

| Tail | Averages | Settled after, ss and -40 C, 40% | ff, 125 C, s505_d40 | ff, 125 C, s303_d60 |
|---|---|---|---|---|
| mirror (as drawn) | 20 kohm | still moving at 19.3 ns | 47.31% | 52.10% |
| 25 kohm | 20 kohm | still moving at 18.3 ns | not run | not run |
| 25 kohm | 14 kohm | 11.5 ns | not run | not run |
| 25 kohm | 10 kohm | 8.8 ns | 48.00% | 53.07% |
| 35 kohm | 20 kohm | 13.3 ns | 47.79% | 51.65% |
| 35 kohm | 14 kohm | 9.8 ns | 47.57% | 51.84% |
| 30 kohm | 14 kohm | 11.2 ns | 47.78% | 52.16% |

The cases at ss and -40 C have no mismatch. The figures at 125 C of the first row and of the 10 kohm row come from full bench runs, the others from single cases. The rows at 35 and 30 kohm and the figures at 125 C of the 10 kohm row were run with the rvt pmos in the integrator's pass gate (note vctl leaking up while the clock is gated), the others with the slvt pmos.

The averages are now 14 kohm and 20 fF and the tail 30 kohm, the choice that leaves the most margin at ff and 125 C. In the bench at ss and -40 C every case then settled within 10.5 ns (63 cycles), and the worst duty was 48.95%.

All figures here come from the schematic, in dcc bench runs (`signoff sim signoff/rasvel.toml dcc` at the corner named, with `--at` for a crossing) and single cases of its decks, outside CI.
