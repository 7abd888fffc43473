# TDC stop and wrap flags at ss

A held run at ss (trim word 12, +100 ps, nine conversions) read 45, 45, 33, 31, 76, 46, 46, 46 and 45 with no flag. We probed the arbiter in the same run (schematic, cells from spice/) and found two faults: a late catch read through an unsettled counter, and a wrap flag that lost a race. Neither involved the stop timer itself.

## Late catch

- Every conversion caught 1.84 to 1.85 ns after the REF edge at its source, 30 to 45 ps before the timer's output rose (1.88 ns). The timer latch never fired.
- The slow ring stopped at 1.93 ns and the bench reads the code at 1.95 ns. At ss the period counter ripples for about 220 ps after an edge of node 0 (one conversion: node 0 at 1.783 ns, q0 at 1.876, count0 at 1.924, count1 at 1.967, count2 at 2.001). Reads with a bit still moving lost one or two laps.
- An unflagged code is therefore valid at ss only if the catch comes before about 1.64 ns. The old timer (1.85 ns after REF at ss) let every later catch through without a flag.
- A timer built from inverters with long devices on both sides cannot move there. Its delay grows by 1.32 from tt to ss, so a 1.6 ns stop at ss would stop at 1.21 ns at tt, before the +100 ps catch there (about 1.32 ns). Other kit chains grew by 1.30 to 1.46 (slvt 46 to 1000 nm, rvt, lvt, sram).
- A chain with long n-devices and short p-devices grows by only about 1.1, since on REF's rising edge its delay is set by the long n-channels alone.

## Wrap race

- At +300 ps at ss the codes were 14 and 41 in turn, all unflagged. The lagging ring started 311 ps after the leading one, more than half a slow period (282 ps), so its first edge caught at once.
- The wrap node fell just past mid-rail at 0.494 ns and recovered at 0.525 ns. Its window was four rvt inverters plus a slow discharge of the one-fin stack against the keeper, about 310 ps at ss. It also sat above half a slow period at tt and ff (standalone 146 and 105 ps for the delay alone, against 217 and 180 ps).

## Changes in tdc_arbiter

- Stop timer: the p-devices on REF's rising edge are 21 nm long and three n-devices 1700 nm long. The first n-device and the second p-device keep their 470 nm length, so the reset pulse keeps its shape, about 20 ps later and about 70 ps longer. With the timer cut out alone, its output rises 1.434, 1.543 and 1.378 ns after REF at tt, ss and ff (1.398, 1.852 and 1.096 ns before). In the held runs it rose 1.459, 1.575 and 1.398 ns after the REF source edge, and at ss it fell 1.34 ns after REF fell, 0.66 ns before the next rise.
- Timer stop: the latch output now stops the rings through the catch's stop gate (runf) instead of through a third input on each enable gate. The latch node no longer drives 48 fins of gate, so it falls 37 ps after the timer at ss instead of 111 ps. A timer stop that meets a catch now acts on the rings as the catch does. This removes four devices and adds two.
- Wrap: the window is set by one 1350 nm n-device, with 21 nm devices elsewhere, and the stack has two fins. The delay difference alone is 150, 185 and 128 ps at tt, ss and ff. It sits between the largest lag inside the range (111 ps at +100 ps) and half a slow period at every corner.

## Held runs after the change

All are bench held runs, schematic, the first conversion following the realignment.

| corner, word | error | conversions | advance | sign | sat | conversion |
|---|---|---|---|---|---|---|
| tt, 6 | 0 ps | 7 | 9 to 11 | 1 | 0 | 0.41 to 0.42 ns |
| tt, 6 | +100 ps | 9 and 7 | 42 to 43 | 1 | 0 | 1.34 to 1.36 ns |
| tt, 6 | -100 ps | 7 | 36 to 37 | 0 | 0 | 1.09 to 1.10 ns |
| tt, 6 | -20 ps | 7 | 10 to 11 | 0 | 0 | 0.40 to 0.43 ns |
| tt, 6 | +300 ps | 7 | | 1 | 1 on all | |
| ff, 3 | +100 ps | 7 | 40 to 42 | 1 | 0 | 1.07 to 1.09 ns |
| ff, 3 | -100 ps | 7 | 34 to 36 | 0 | 0 | 0.83 to 0.86 ns |
| ff, 3 | +300 ps | 7 | | 1 | 1 on all | |
| ff, 3 | -300 ps | 7 | | 0 | 1 on all | |
| ss, 12 | 0 ps | 7 | 13 to 14 | 1 | 0 | 0.65 to 0.67 ns |
| ss, 12 | -100 ps | 9 | 39 to 40 | 0 | 0 | 1.55 to 1.57 ns |
| ss, 12 | +100 ps | 9 | 36 to 40 | 1 | 1 on five, see below | 1.52 to 1.69 ns |
| ss, 12 | +300 ps | 9 | | 1 | 1 on all | |
| ss, 12 | -300 ps | 9 | | 0 | 1 on all | |
| ss, 12 | +564 ps | 9 | | 1 | 1 on all | |

- At +100 ps at ss the conversion now stops on the timer and reads sat (1.685 ns), the first one after the realignment included. The bench does not raise realign after a flag, as the logic does, so the next conversion starts from wherever the timer left the rings and caught early (36 to 39, unflagged, 1.52 to 1.64 ns). The logic would realign there and drop that code.
- One of these conversions caught at the same instant as the timer rose. The latch node dipped to 0.42 V and recovered, sat stayed low, the rings stopped on the catch, and the code was settled by the read.

## What is left

- ±100 ps does not convert at ss. The +100 ps catch comes at 1.84 ns, and about 12.6 ps of conversion time goes with each picosecond of error, so cutting the arbiter's start path (about 170 ps from REF at the pin to the slow ring's start) would gain less than 14 ps of range. With this counter and read time the range at ss ends near +84 ps. Faster rings, a counter that settles sooner, or a later read would be needed.
- The first-edge window closes three gates after the fast ring starts, but a catch on the first fast edge reached the caught line 88 to 132 ps after the fast ring's start at ss (at -300 and +300 ps), so that flag never fired in these runs.
