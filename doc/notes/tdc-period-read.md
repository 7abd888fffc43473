# Ring-period count read before it settled

The tdc bench read its ring-period records 2.4 ns after each REF rise, 0.4 ns after REF falls. The logic takes the held position at the next REF rise (rtl/trim_search.sv), so the bench read earlier than the product does.

## What was seen

In the tdc bench at ss (schematic, trim word 13, the run that gave the figures of the TDC with the counter hold), ring-period mode read a step of 14.67 ps against 2.93 ps from the free-running rings. The fast ring's third window read an advance of 119 positions where its neighbours read 58 and 59. In that window REF fell at 12.122 ns and the fast ring's enable fell at 12.323 ns. Node 0 had stopped partway up, q0 rose at 12.395 ns and count2 at 12.521 ns, after the read at 12.5 ns. The count was read four laps short.

## Cause and fix

At ss the fast ring stops about 0.2 ns after REF falls, and a counter edge at the stop ripples to count2 in about 0.13 ns, so the count can settle 0.4 ns after REF falls. Ring-period records are now read 0.1 ns before the next REF rise, where the logic takes them. Nothing in the TDC changed.
