# The tdc bench in sign-off

The tdc bench now runs to its end at every corner in sign-off. It trims from the free-running rings, takes the lead and zero-input codes (8 codes each) and the ring-period step (4 windows a ring), then holds eight errors for 16 codes each (-100, -40, -8, -3, +3, +8, +40 and +100 ps) and six saturating errors for 4 codes each (±300 ps, one and two slow-ring periods of either sign). Its spectrum records run outside sign-off (`make tdc-spectrum`), and the shaping row stays on the pending list.

## Cost

Runs with `signoff sim` on the schematic, the TDC with the counter hold, 2 ps step limit, before the commit that landed them:

| Run | Corner | Newton iterations | A reference cycle | CPU | Wall |
|---|---|---|---|---|---|
| tdc bench | tt | 1,057,795 | 5,452 | 3,500 s | 17 min |
| tdc bench | ss | 1,032,608 | 5,322 | 3,795 s | 21 min |
| tdc bench | ff | 1,041,634 | 5,369 | 3,809 s | 22 min |
| make tdc-spectrum (trim, calibration, 4 records of 64 codes) | tt | 1,446,250 | 5,191 | 5,052 s | 30 min |

The iterations count the TDC records only, and a cycle is a record's simulated time over 4 ns. The loop bench at ss and the other runs shared the 8 slots, so the wall times are those of a loaded machine. The bench is over the plan's 45 CPU-minutes a corner by about a third. Its budget is therefore the case list times the iterations a cycle measured at the step limit it needs, about 194 cycles and 1.1 million iterations a corner.

## Why the spectrum runs outside sign-off

In the CI run of commit 2b99b5e the other benches took 16,051 s of CPU. The tdc bench adds about 11,100 s at three corners, and the spectrum would add about 15,200 s more. With the spectrum the benches alone would need at least 88 minutes of the 8-core machine at perfect packing, before the planted faults (716 s) and the tests, against CI's hard limit of 120 minutes and the plan's 50. Without it they need at least 57 minutes. The settling runs of the loop bench already take about 53 minutes each, so that is near the floor anyway.

The spectrum needs at least 256 codes, so only a cheaper TDC cycle brings it back into sign-off. doc/notes/tdc-simulation-cost.md lists the settings tried. None reached the plan's 1,500 iterations a cycle at the accuracy of the 2 ps limit.

## Slot priority

The first .ci/run with the bench at normal slot priority (commit cd50372, on a clean clone, 8 cores) was stopped after 52 minutes, because the dco and divider benches had been killed at their 30-minute limits at every corner. Their runs are short and many, and each waited behind the tdc bench's queued records, which hold a slot for about ten minutes each. The tdc bench in that run ended at every corner (4,244, 3,840 and 3,911 s of CPU). Its runs are now served last again, behind every other bench's.
