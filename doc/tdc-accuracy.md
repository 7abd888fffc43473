# TDC step-limit accuracy

ngspice takes one step limit for a run, and the tdc records' figures move with it. This page records the check that sets the limit while the TDC's rings run (design review R34 and R43): on one held record at each corner, how the tdc figures move when the limit is halved from 4 to 2 ps and from 2 to 1 ps, with 1 ps as the reference. A limit passes when halving it moves the figure by less than 0.03 LSB and the mean conversion time by less than 10 ps. All figures come from the schematic.

## The check

`make tdc-accuracy` runs benches/tdc_accuracy.py through `signoff sim benches/studies.toml tdc_accuracy` at tt, ss and ff, outside CI. At each limit it runs, with the tdc bench's own deck (benches/tdc.py) and the trim word of the CI run of commit 06d94a0 held fixed (7, 12 and 4 at tt, ss and ff), so that every limit sees one circuit:

- the free-running rings, whose periods give the step as the tdc bench reads it;
- a lead-mode record of 8 codes and a zero-input record of 16, which give the lead and the zero-input code;
- one held record of 16 codes: +100 ps at tt and ff, +70 ps at ss, where +100 ps stops on the timer.

The figure is the row's: the held record's mean code, less the error over the step and the zero-input code, all read at the same limit. It is taken from the continuous mean, the mean advance with the carried residue taken out (the catch points inside each conversion), so that the residue's pattern over 16 codes does not move it; the bench's mean of codes is printed beside it. The conversion time is the mean over the held record's conversions. The records print their Newton iterations a reference cycle (`rusage`).

## Results

tt comes from an earlier run of the script as committed here (benches/tdc_accuracy.py) on commit 1d71cf0's cells; its output folder was not kept, and the figures below are those it printed. ss and ff come from `signoff sim benches/studies.toml tdc_accuracy --corner ss` and `--corner ff` on the cells of commit 1d71cf0 (unchanged since), run at once with three simulations each.

| | tt, 4 ps | 2 ps | 1 ps | ss, 4 ps | 2 ps | 1 ps | ff, 4 ps | 2 ps | 1 ps |
|---|---|---|---|---|---|---|---|---|---|
| Step from the free-running rings, ps | 3.0567 | 3.0685 | 3.0729 | 3.0670 | 3.0774 | 3.0792 | 2.9748 | 2.9801 | 2.9840 |
| Zero-input code less the lead (continuous), LSB | | | | 3.663 | 3.614 | 3.604 | | 3.088 | 3.200 |
| Figure (continuous mean), LSB | 0.814 | 0.785 | 0.780 | 1.019 | 1.221 | 1.215 | stopped | −0.158 | −0.113 |
| Its resolution, LSB | | | | 0.053 | 0.091 | 0.098 | | 0.106 | 0.081 |
| Mean conversion time, ns | | | | 1.5965 | 1.5967 | 1.5957 | | 1.1270 | 1.1307 |
| Iterations a cycle, held record | 3,193 | 5,862 | 10,245 | 3,259 | 5,529 | 10,253 | 3,202 | 5,736 | 10,360 |
| Iterations a cycle, zero-input and lead records | | | | 2,897; 2,856 | 5,029; 5,017 | 9,274; 9,160 | | 5,053; 5,007 | 9,240; 9,161 |

| Halving | Figure moves, LSB | Mean conversion time moves | Passes |
|---|---|---|---|
| tt, 4 to 2 ps | 0.029 | 19.6 ps | no |
| tt, 2 to 1 ps | 0.005 | 0.80 ps | yes |
| ss, 4 to 2 ps | −0.201 | −0.20 ps | no |
| ss, 2 to 1 ps | 0.005 | 0.98 ps | yes |
| ff, 4 to 2 ps | not measured: the 4 ps zero-input record stopped with "timestep too small" at 22.2 ns | | no |
| ff, 2 to 1 ps | −0.045 | −3.7 ps | no, by 0.015 LSB |

At ff the script exits with an error because the 4 ps record stopped. The script now prints the halvings of the limits finer than one that stopped. Run again at ff with it (commit 7d61404), it printed the same figures, the 2 to 1 ps halving as above (−0.0451 LSB, −3.66 ps, fails) and no chosen limit, in 2,497 s of CPU. The tt run took 17,156 s of CPU with the trace records below; the ss and ff runs printed 2,871 and 2,749 s.

## Chosen limit

2 ps. It passes at tt and ss. At ff it misses by 0.015 LSB, and 4 ps does not run there at all. The tdc bench, the loop bench's trim, settling and cycles runs and the model bench's ring decks now run at 2 ps. A TDC or cycles run that stops is repeated at 1.5 ps, never at a coarser limit; the settling run, which a repeat would take past the loop bench's time, fails.

What this check does not settle:

- At 16 codes the figure's own resolution is 0.05 to 0.11 LSB, so the moves at 2 to 1 ps (0.005 at tt and ss, 0.045 at ff) all lie inside the scatter of two records, and 0.03 LSB cannot be resolved with records of this length. A record long enough to resolve it (about a hundred codes at 1 ps, about two hours of CPU each) has not been run. The ff miss and this resolution stay on the pending list (step_limit_check).
- The 1 ps reference was not itself halved.
- At ff three conversions of the held record, the 5th, 10th and 15th, end late at 2 ps (1.24 ns against 1.09 to 1.12), and one of them, the 5th, at 1.58 ns at 1 ps. Read from the record's waves, in those conversions q0 (the slow ring's node 0 as the counter sees it) and then the count bits toggle late, q0 at 1.51 ns after REF at 1 ps and 1.17 ns at 2 ps against about 1.04 ns in the others: the late counter edge in the hold of doc/notes/tdc-lap-miscount.md, when node 0 stops near the clock inverter's trip point, and it moves with the limit as that node's drift does. It moves the maximum conversion time by 338 ps between 2 and 1 ps, and the mean by 3.7 ps. The counter hold of that note has since been put in the TDC, and this check was not run again with it.

## Trace at tt: the mean code's gain and its bend

Design review R45 found the held records of the CI run of commit e32431d at tt 0.53 to 1.73 LSB below the line of the free-running step, and −0.54 to +0.39 LSB from their own best line between −40 and −15 ps. The tt run above also ran the same errors (−100, −40, −35, −30, −25, −20 and −15 ps, 16 codes each) at 4 and 1 ps, and traced the local step inside each conversion, binned by the gap between the two rings' edges at that position, against the free-running rings.

- The held +100 ps record reads 0.81, 0.79 and 0.78 LSB from the line of the free-running step and the zero-input code at 4, 2 and 1 ps. The gap to the line does not close at 1 ps, so it is not the simulator's.
- At 1 ps the local step inside a conversion depends on the gap between the rings' edges: about 2.63 to 2.95 ps where the edges are close, against 3.13 ps at gaps of 40 to 110 ps, while the free-running rings' local steps lie between 2.94 and 3.27 ps. A conversion's mean code therefore depends on where its edges pass each other, which gives both the gain off the free-running step and the bend next to the sign flip.
- The first positions after a ring's start differ from the steady step of the same gap by −0.06 ps on average, so the ring's start adds almost nothing.

So the gain and the bend are the circuit's. They are mended in the later issue on the TDC's linearity and trim (tdc_linearity stays pending). The trace's other figures (each record's mean codes and best line at 4 and 1 ps) were printed by the run but not kept, and are not quoted here.

## Cost at the chosen limit

At 2 ps a TDC reference cycle costs 5,000 to 5,900 iterations on the tdc bench's decks (above), against 2,830 to 3,320 at 4 ps, and no cheaper setting with the same accuracy was found (doc/notes/tdc-simulation-cost.md, Cost of a reference cycle by setting). The budgets then follow from the case lists:

- tdc bench: about 640 reference cycles a corner (13 held errors and 7 saturating ones of 17 cycles, 4 spectrum records of 65, the calibration and ring-period records and about five ring decks), so about 3.5 million iterations, or 230 CPU-minutes a corner at the 4 ms an iteration that these runs took with eight simulations at once. Its budget is 45 (pending, tdc_cost). It runs in CI at the lowest slot priority and stops at its 60-minute limit.
- Settling run: 6,285 iterations a cycle at tt and 6,301 at ff at 2 ps, against 3,030 at 5 ps, from ten-cycle runs of the settling deck (the limit_2ps setting of `make loop-cost`; these two runs were made with the same function from a script outside the project, before the setting was added). At ff the ten cycles ran through at 2 ps, where 5 and 4 ps stop. Its 109 cycles take about 690,000 iterations. A whole loop bench run at tt with the settling run at 2 ps (`signoff sim signoff/rasvel.toml loop --corner tt`, on this commit's decks, outside CI) took 4,432 s of CPU and 49 minutes of wall time, 2,671 s of it in the settling run at 6,264 iterations a cycle, beside at most seven other simulations. It locked at cycle 43 (5 ps: 44 in the CI run of commit 06d94a0 and 55 in the loop-cost note's run), ended 1.78 ps from its phase target, and its agreement with the model came to 9.5% against 17.15% at 5 ps in that CI run. The settling run therefore takes 2 ps too. The CI run in the README gives its cost at every corner.
