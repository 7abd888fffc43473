# The tdc bench in sign-off

The tdc bench now runs to its end at every corner in sign-off. It trims from the free-running rings, takes the lead and zero-input codes (8 codes each) and the ring-period step (4 windows a ring), then holds eight errors for 16 codes each (-100, -40, -8, -3, +3, +8, +40 and +100 ps) and six saturating errors for 4 codes each (±300 ps, one and two slow-ring periods of either sign), and, outside sign-off, four dithered spectrum records of 64 codes (`make tdc-spectrum`). The held, saturating and spectrum records run paced, first under a 10 ps limit with a coarse pacer over the REF and CKV falls and the reset pulse, and, where that stops, under a 4 ps limit (below, and TDC simulation cost, Wide steps while the TDC is still). Its trim and calibration are shared with the loop and model benches (rasvel/shared.py). `make tdc-spectrum` runs the trim, the calibration and the spectrum records alone.

## Cost

Runs with `signoff sim` on the schematic, the TDC with the counter hold, 2 ps step limit, before the commit that landed them:

| Run | Corner | Newton iterations | A reference cycle | CPU | Wall |
|---|---|---|---|---|---|
| tdc bench | tt | 1,057,795 | 5,452 | 3,500 s | 17 min |
| tdc bench | ss | 1,032,608 | 5,322 | 3,795 s | 21 min |
| tdc bench | ff | 1,041,634 | 5,369 | 3,809 s | 22 min |
| make tdc-spectrum (trim, calibration, 4 records of 64 codes) | tt | 1,446,250 | 5,191 | 5,052 s | 30 min |

The iterations count the TDC records only, and a cycle is a record's simulated time over 4 ns. The loop bench at ss and the other runs shared the 8 slots, so the wall times are those of a loaded machine. The bench is over the plan's 45 CPU-minutes a corner by about a third. Its budget is therefore the case list times the iterations a cycle measured at the step limit it needs, about 194 cycles and 1.1 million iterations a corner without the spectrum.

In the .ci/run of commit 210bf1b, with the spectrum records in and the held, saturating and spectrum records paced, the bench took 1,763,937, 1,840,379 and 1,688,734 iterations at tt, ss and ff (3,875, 4,043 and 3,710 a reference cycle over about 450 cycles) and 6,113, 6,387 and 6,046 s of CPU, with no paced record falling back to a fixed limit. An earlier run of the same decks, whose commit did not land, gave the same iterations and 6,845, 7,293 and 6,441 s. Its budget is now about 1.8 million iterations a corner. Its records are served last in the pool, so it ends the sign-off, the last at ss 68 minutes after the start (81 minutes at tt in the earlier run), and its time limit in the sign-off configuration is 110 minutes.

## The spectrum records and their cost

Up to commit 73db282 the spectrum ran outside sign-off. In the CI run of commit 2b99b5e the other benches took 16,051 s of CPU. The tdc bench adds about 11,100 s at three corners, and the spectrum would add about 15,200 s more. With the spectrum the benches alone would need at least 88 minutes of the 8-core machine at perfect packing, before the planted faults (716 s) and the tests, against CI's hard limit of 120 minutes and the plan's 50. Without it they need at least 57 minutes. The settling runs of the loop bench already take about 53 minutes each, so that is near the floor anyway.

The spectrum needs at least 256 codes, so only a cheaper TDC cycle brings it back into sign-off. The TDC simulation cost note lists the settings tried. None reached the plan's 1,500 iterations a cycle at the accuracy of the 2 ps limit.

Since the ff repair, records at a 4 ps limit with a 70 GHz sine pacer that holds the step while the rings run no longer stopped at ff. On copies of the decks of the .ci/run of commit 73db282 and of `make tdc-spectrum` at tt it took 27 to 31% fewer iterations (3,899 a cycle over the ff held and saturating records, 3,581 over the tt spectrum records), with no stop, every saturating conversion flagged, the conversion-time figure within 1.1 ps and the spectrum's means unchanged. Four of the eight held means at ff moved by 0.06 to 0.19 LSB, as they do under a plain 1.9 ps limit, because the pacer runs the rings at about 1.8 ps rather than 2 ps. The larger steps while the rings are stopped moved none (TDC simulation cost, Paced records after the ff repair). The bench therefore runs its held, saturating and spectrum records paced, and the spectrum records are back in the sign-off run.

The three .ci/runs after commit 210bf1b (commits 5f88a7d, f0920d1 and 20ce9cc) ran on a machine whose Newton iterations cost about twice as much CPU, and none ended within CI's 120 minutes: the tdc bench stopped at its 110 minutes at every corner, with the spectrum records' 0.76 million iterations a corner (wide records) still queued or running. The spectrum records therefore run outside sign-off again (`make tdc-spectrum`), as design review R48 asks of a part that takes CI past 50 minutes on 8 cores, and shaping is judged in no CI run until a cheaper TDC cycle makes room for them (pending, tdc_shaping). The bench prints that shaping was not measured and why, and signoff reads the row as without a value.

Without them the bench at ss (`signoff sim signoff/rasvel.toml tdc --corner ss`, schematic, run alone on 8 slots) took 778,024 iterations (3,994 a reference cycle), 3,959 s of CPU and about 14 minutes, and read the same figures as the .ci/run of commit 210bf1b there: linearity 7.6266 LSB, range 8 ps, conversion 1.8747 ns, trim word 13 and step 2.9303 ps, with no record falling back from the wide setting.

In the .ci/run of commit e285519 (clean clone, 8 cores, empty HOME, schematic), the first without them, the bench took 744,095, 778,024 and 699,761 iterations at tt, ss and ff (3,820, 3,994 and 3,593 a reference cycle) and 3,285, 3,371 and 3,234 s of CPU, ended 46 to 49 minutes after the sign-off started, and read the same figures as above at ss. CI took 60 minutes.

## Slot priority

The first .ci/run with the bench at normal slot priority (commit cd50372, on a clean clone, 8 cores) was stopped after 52 minutes, because the dco and divider benches had been killed at their 30-minute limits at every corner. Their runs are short and many, and each waited behind the tdc bench's queued records, which hold a slot for about ten minutes each. The tdc bench in that run ended at every corner (4,244, 3,840 and 3,911 s of CPU). Its runs are now served last again, behind every other bench's.
