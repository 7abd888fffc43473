# TDC start routing raced the arbiter's decision

The repaired arbiter first routed the delayed start edges to the rings through transmission gates steered by a select taken from the mutex, with REF-first routing as the rest state. In a held run at -50 ps at the pins (tt, scratch ring, two cycles) the select fell only 3 ps before the delayed CKV edge reached the gates, so the slow ring started 18 ps late and the code read about six steps low. The same race showed at ss and ff.

Each start is now the delayed edge of its own side, qualified by that side's win signal (an inverter on the mutex output), through NAND pairs. The win signals settle 15 to 31 ps before the delayed edges at all three corners in the -50 ps run, because the delay lines grew to six inverters. Nothing moves in lock, where REF always wins.
