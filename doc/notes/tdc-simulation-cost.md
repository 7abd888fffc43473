# TDC simulation cost

The TDC decks run trap with a 4 ps step limit from uic. We measured a held-error deck of the whole TDC with the bench's input drivers (trim word 12, +30 ps and -20 ps, 5 or 21 reference cycles of 4 ns) with `.options acct`, and compare Newton iterations first. CPU time per iteration moved between 4.7 and 7.0 ms with the load of the shared machine (load average 2 to 10), against the 2.8 ms that 650 devices at 4.3 us would take on an idle core.

At tt the deck took 1,090 time points and 9,850 iterations per reference cycle (49.8 s of CPU), so 9 iterations a point where two or three should do. About 20 points a cycle failed to converge. ngspice raises any transient iteration limit below 100 to 100 (itl4=10 and itl4=100 gave identical counts), so each failure costs 100 iterations before the step is cut by eight, and the points that did converge needed 7 iterations on average.

## Source currents that do not converge

Newton stalls on the branch currents of the voltage sources, which ngspice tests against abstol (1 pA by default), and not on node voltages. A source that drives gates carries their displacement current, about C/h times the change of the far node between two iterations. With fifteen gates at a 4 ps step the test asks for nodes settled to a few nanovolts, and nodes held only by capacitance, as in a stopped ring with its trim capacitors, often do not get there with the sparse solver.

One stopped copy of the ring, driven by ideal sources, shows it (2 ns at 4 ps):

| Ring variant | Points | Failed | Iterations |
|---|---|---|---|
| As drawn | 617 | 29 | 4,566 |
| Without the trim capacitors | 517 | 1 | 1,178 |
| Only the trim2 capacitors | 806 | 151 | 16,982 |
| Only trim2, abstol=1e-9 | 514 | 0 | 1,046 |
| Only trim2, every source except vdd replaced by its Norton equivalent | 514 | 0 | 1,045 |
| Only trim2, KLU | 522 | 2 | 1,282 |

vntol, gmin and pivtol changed nothing. rshunt=1e9 also cured it, but it puts 1 nS on every node. On the full deck from 0 to 2.05 ns (no REF edge yet) abstol=1e-10 took the count from 4,695 iterations with 7 failures to 1,408 with none. A diagnostic copy without the trim capacitors took 1,407.

## Timestep too small

The same test ends runs. After a failure the step is cut by eight, and the current of a source that drives a gate directly grows as 1/h, so the test gets harder at every retry and the step falls to the minimum. The REF and CKV PWL sources drive the gates of the two kit inverters in front of the TDC directly:

- With today's settings the 21-cycle +30 ps record stopped at 56.1 ns (a REF fall) with "trouble with node vref#branch", after 754 s of CPU.
- With abstol=1e-10 and a 2 ps limit the same record stopped at 6.1 ns (a REF rise) naming vckv#branch.
- With 100 ohm and a {cwire} node between each PWL source and its driver, the 2 ps run completed all 21 cycles.

The node that the message names is only the first unknown in ngspice's list that fails the test. That is why earlier runs named r_m, ref, trim0 or realign, which sit near the top of the deck.

These two changes do not make every step safe. In a run that allowed 20 ps steps while the rings were stopped, a 13 ps step into the reset pulse at 28.4 ns failed, and every retry down to the minimum step ran the full 100 iterations (1,313 at that point). In one run at ff with the step pacer described under Settings, an unused window source put two breakpoints just before the reset pulse at 4.4 ns, and the run stopped there the same way; without that source the run went through. We did not find a way to make Newton recover once it has failed like this, so the settings below never step more than 4 ps.

LTE-controlled stepping was tried with abstol=1e-10 and a 20 ps limit:

- trap with chgtol of 1e-14 or 1e-15 stopped within 30 ps of the uic start, and with chgtol=1e-16 at 2.5 ns. Starting from an operating point instead of uic did not help (the operating point needs gmin stepping because the internal nodes of off devices are floating).
- gear with chgtol=1e-16 ran two cycles, but it stopped at 19.0 ns on the 21-cycle record and lengthened the ring period by 2.9%.

## Step size and code accuracy

A free-running ring copy at tt (15 stages, 302 ps period) shows the trap error, which grows as the square of the step:

| Integration | Period error | Points in 2 ns |
|---|---|---|
| trap, 0.5 ps, reltol=1e-4 (reference) | 0 | 4,012 |
| trap, 1 ps, reltol=1e-4 | +0.05% | 2,013 |
| trap, 2 ps | +0.25% | 1,013 |
| trap, 3 ps | +0.58% | 680 |
| trap, 4 ps | +1.0% | 514 |
| trap, 6 ps | +2.2% | 348 |
| trap, 8 ps | +3.9% | 265 |
| gear, 4 ps | +2.6% | 514 |
| gear, LTE, chgtol=1e-17 | +0.52% | 1,894 |

The reference runs of the TDC use a 1 ps limit with reltol=1e-4, vntol=1e-7, abstol=1e-10 and KLU, 21 cycles. Tolerances do not matter here: at 2 ps, reltol=1e-4 gave exactly the codes of reltol=1e-3, with run times 0.1 ps apart.

The codes of a held error depend on the residue carried from one conversion to the next, so one conversion near a decision moves every later code. We therefore judge the step on the first conversion, which starts from the same state in every run, by the time the slow ring runs before the catch. At +30 ps that time is 603 ps at tt, 652 ps at ss and 521 ps at ff, which is 31, 45 and 23 ps per LSB of code.

| Setting | tt, +30 ps | tt, -20 ps | ss, +30 ps | ff, +30 ps |
|---|---|---|---|---|
| Today (4 ps) | +5.5 ps | | +4.4 ps | +14.0 ps |
| 4 ps, abstol=1e-10 | +4.3 ps | +5.7 ps | +5.0 ps | +14.0 ps |
| 2 ps, abstol=1e-10 | +1.1 ps | | | |
| 2 ps while the rings run, 4 ps elsewhere | +0.89 ps | | | +2.95 ps |
| 1.3 ps while the rings run, 4 ps elsewhere | +0.36 ps | +0.47 ps | | |
| 1 ps while the rings run, 4 ps elsewhere | -0.06 ps | +0.05 ps | +0.05 ps | -0.03 ps |
| 1 ps everywhere, default reltol | -0.01 ps | | | |

On a single conversion today's limit is thus 0.2 LSB off at tt, 0.1 LSB at ss and 0.6 LSB at ff. At ss the fine window must reach 250 ps past the REF and CKV edges, because the slow ring starts about 200 ps after REF there (with 120 ps the error was +1.2 ps).

Over the 20 codes of each record the 4 ps runs gave a mean code 0.15 (tt), 0.20 (tt, -20 ps) and 0.30 LSB (ss, ff) away from the reference, with 6 to 14 codes different. With 1 ps while the rings run the mean was within 0.05 LSB at tt and ff (at ff every code was equal) and 0.10 LSB off at ss, with 0 to 9 codes different. Runs that agree within 0.1 ps on the first two conversions still differ by up to two codes over twenty, so a record of 20 codes resolves about 0.1 LSB, not 0.05.

## Settings

For today's accuracy at a third of today's cost:

```
Vref ref_pwl 0 PWL(...)
Rref ref_pwl ref_src {100*rscale}
Cref ref_src 0 {cwire}
Vckv ckv_pwl 0 PWL(...)
Rckv ckv_pwl ckv_src {100*rscale}
Cckv ckv_src 0 {cwire}
.options method=trap abstol=1e-10
.tran 1p STOP 0 4p uic
```

The 100 ohm and the node capacitance have a time constant of about 0.04 ps, against an input edge of 15 ps.

| Corner | Today, per cycle | abstol=1e-10, per cycle |
|---|---|---|
| tt | 9,850 iterations, 49.8 s | 2,890 iterations, 13.6 s |
| ss | 6,490 iterations, 36.6 s | 2,900 iterations, 14.8 s |
| ff | 8,930 iterations, 49.8 s | 2,860 iterations, 14.4 s |

Today's figures come from 5-cycle runs at +30 ps and the new ones from 21-cycle runs. Six 21-cycle runs at 4 ps with abstol=1e-10 (tt at +30 and -20 ps, ss and ff at +30 ps, tt with 3.4 ns and 3.0 ns periods) had no failed point and no abort, and at -20 ps the tt figure was 2,790 iterations a cycle. These runs had no 100 ohm, which was only needed at 2 ps. The retry ladder at 3 and 1.5 ps can stay as a guard.

For codes that match the 1 ps reference the step must be about 1 ps while the rings run. ngspice cannot change the step limit inside a run, so we force the finer step through the truncation error of four ideal sines across 1 pF. They read the ring enables through B-sources and touch nothing else in the TDC:

```
Vwindow window 0 PWL(...)  $ 1 from 20 ps before each REF and CKV rise until 250 ps after it
Brun run_any 0 V = max(v(xtdc.en_s), v(xtdc.en_f))
Rrun run_any run_hold {30k*rscale}
Crun run_hold 0 {1f*cscale}
Bpace pace 0 V = min(1, v(window) + 2*v(run_hold)/{vdd})
Bpace0 pace0 0 V = v(pace)*sin(6.283185307*124e9*time)
Cpace0 pace0 0 {1p*cscale}
```

Bpace1 to Bpace3 are the same with the phase advanced by pi/4, pi/2 and 3pi/4, because with fewer phases the step swings and ngspice rejects many points. The truncation error allows about 0.124 ns divided by the frequency in GHz at reltol=1e-3, trtol=7 and abstol=1e-10 (1.0 ps at 124 GHz), and the 30 ps RC keeps the fine step a little after a ring stops. About 8 to 9% of the points are then rejected, all by the pacer. A plain 1 ps limit with abstol=1e-10 costs 9,340 iterations a cycle at tt, as much as today's 4 ps.

| Corner | Today, iterations per cycle | 1 ps while the rings run | 2 ps while the rings run |
|---|---|---|---|
| tt | 9,850 | 5,160 (+30 ps), 4,530 (-20 ps) | 3,760 |
| ss | 6,490 | 5,280 | |
| ff | 8,930 | 4,880 | 3,640 |

This is the best we found at the reference accuracy, and it costs about half of today's at tt and ff and 80% at ss, so a third is not reached there. With 2 ps while the rings run (62 GHz) a cycle costs about 40% of today's, and the first conversion is off by 0.03 LSB at tt and 0.13 LSB at ff.

## Shorter REF low phase

With the 4 ps, abstol=1e-10 settings at tt and +30 ps, a REF period of 3.4 ns (1.4 ns low instead of 2.0 ns) gave the same mean code (19.30) with 7 of 20 codes different, and the slow ring ran 1 ps shorter on average. The extra 0.6 ns of leakage on the held ring nodes therefore does not move the mean. With a 3.0 ns period (1.0 ns low) every conversion was flagged saturated and the rings started only after REF fell, so 1.0 ns is too short for the timer and reset.

## Other options

- Steps of 20 ps after the reset pulse, with 4 ps forced elsewhere by the same kind of pacer, saved only 4 to 8% of the iterations, because the pacer then rejects about 12% of the points.
- KLU with abstol=1e-10 gave the same points and iterations as Sparse and cut the solve time from 1.3 to 0.5 s in a 73 s run.
- gear at a fixed step is less accurate than trap at the same step (table above).
- The device load is 89 to 90% of the run time by ngspice's count, solve and truncation about 4%. Output options (`.save`, interp, numdgt, the .meas lines) can therefore gain a few per cent at most, and we did not measure them.
- itl4, vntol, gmin, pivtol and xmu did not remove the failures.

Only held errors of +30 and -20 ps at trim word 12 were run. The saturation, ring-period and zero-input decks have not been run with these settings.

## Temporary-breakpoint pacer

A source vertex is a permanent breakpoint, and ngspice cuts the step after it to a tenth. An XSPICE code model can set temporary breakpoints instead, which only clip the next step so that it lands on them. We built a pacer from two `square` oscillators of the analog code-model library. With a ramp of a quarter period and a duty cycle of one half, the four corners of each period are evenly spaced, so an oscillator at 1/(4h) caps the step at h. The fine oscillator runs while either ring enable is high, and the coarse one (4 ps) inside windows around the start, every input edge and every reset pulse. Elsewhere both idle at 1 MHz, and the step is set by the truncation error under a 25 ps limit. Each oscillator drives only its own resistor, and the windows come from the edge times and from B-sources that read TDC nodes, so nothing in the TDC is loaded.

```
Bwindow pace_window 0 V = min(1, (time > 0)*(time < 1.5n) + (time > 2.06n)*(time < 2.53n) + ...)
Brun pace_run 0 V = max(v(xtdc.en_s), v(xtdc.en_f))
Rrun pace_run pace_hold {30k*rscale}
Crun pace_hold 0 {1f*cscale}
Bbusy pace_busy 0 V = max(v(pace_run), v(xtdc.xarb.clr))
Rtail pace_busy pace_tail {100k*rscale}
Ctail pace_tail 0 {1f*cscale}
Bfine pace_fine 0 V = v(pace_hold) > 0.3*vdd ? 1 : 0
Bcoarse pace_coarse 0 V = v(pace_fine) > 0.5 ? 0 : min(1, v(pace_window) + (v(pace_tail) > 0.05*vdd))
Apace_fine pace_fine pace_fine_out pace_fine
Rpace_fine pace_fine_out 0 {1k*rscale}
.model pace_fine square(cntl_array=[0 1] freq_array=[1e6 250e9] out_low=0 out_high=1
+ duty_cycle=0.5 rise_time=1p fall_time=1p)
.tran 1p STOP 0 25p uic
.control
set xtrtol=7
```

The coarse oscillator (Apace_coarse) is the same at 62.5 GHz with 4 ps ramps. Its windows open 40 ps before every REF and CKV edge. They close 0.4 ns after a rising edge, where the enables have taken over, 0.5 ns after REF falls and 0.1 ns after CKV falls. The start window runs to 1.5 ns. The 100 ps RC keeps the coarse step for about 0.3 ns after the rings stop or the reset pulse (clr) ends. Setting it up showed three things:

- Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). `set xtrtol=7` in the .control block keeps it at 7.
- At tt, clr is high from 0.26 to 0.56 ns after REF falls. A first version without clr in the hold stopped with "timestep too small" at 4.679 ns, on the fall of the first reset pulse after a conversion, 80 ps after its window had closed.
- The stop timer is far from idle. Its nodes t2 to tmr are in transition from 0.4 to 1.5 ns after REF rises and for about 1.2 ns after REF falls at tt. We left them to the truncation error, and no run stopped there at tt or ss.

### Order one after every temporary breakpoint

In ngspice's transient loop (dctran.c) the step after a step clipped by a temporary breakpoint is taken at order one. Inside the windows every step is clipped, so the paced parts of a run are integrated by backward Euler, not trap. We compared the first conversion at tt and +30 ps (trim word 7), where the slow ring runs 619.68 ps in a 1 ps trap reference (reltol=1e-4, vntol=1e-7, abstol=1e-10, KLU):

| Step while the rings run | trap, fixed limit | Pacer (order one) |
|---|---|---|
| 1 ps | reference | -5.2 ps |
| 2 ps | +1.8 ps | -14.6 ps |
| 4 ps | +8.0 ps (today) | -26.8 ps |

The pacer therefore needs about 1 ps while the rings run to match today's error, four times today's points over the ring run.

At ff the held +30 and -300 ps records with the pacer stopped at 0.352 ns, in the first reset pulse and inside a 4 ps window (singular matrix at an internal node of a slow-ring device, then "timestep too small"). A deck with today's 4 ps limit and corners every 4 ps inside the same windows, so that every step there was of order one, stopped at 0.356 ns. Today's deck runs through there. We did not separate the order-one steps from the shifted time grid as the cause.

### Cost

All runs are of the schematic with the bench's drivers, at trim words 7, 12 and 4 at tt, ss and ff (those of the last CI run), one ngspice per run at nice 10 beside other simulations. Iterations are the measure, because CPU time per iteration moved between 6.3 and 8.7 ms with the load.

A 16-code held record at tt and +30 ps:

| Setting | Points | Iterations | CPU (s) | Mean advance | Codes unlike the reference |
|---|---|---|---|---|---|
| Reference (trap, 1 ps) | 68,837 | 182,207 | 1,451 | 21.38 | |
| Today (trap, 4 ps) | 17,567 | 50,623 | 392 | 21.56 | 11 of 16 |
| Pacer, 2 ps while the rings run | 14,716 | 50,167 | 341 | 21.44 | 7 of 16 |
| Pacer, 1 ps while the rings run | 20,315 | 63,934 | 439 | 21.63 | 12 of 16 |

The mean advance is taken over the 16 conversions after the realigned one, before the lead is subtracted. Against the reference, today's mean is 0.19 LSB high, the 1 ps pacer's 0.25 LSB and the 2 ps pacer's 0.06 LSB. A record of 16 codes resolves about 0.1 LSB, so the pacer does not bring the codes closer to the reference. The close mean of the 2 ps pacer is within that resolution, while its first conversion runs 14.6 ps short. Runs of today's deck take 2,830 to 3,320 iterations a 4 ns cycle whatever the case, since nearly every point sits at the 4 ps limit.

Iterations per 4 ns cycle by case, from records of three codes after the realigned one (16.4 ns), with the pacer at 1 ps while the rings run:

| Record | tt today | tt pacer | ss today | ss pacer | ff today | ff pacer |
|---|---|---|---|---|---|---|
| held +30 ps | 2,960 | 3,740 | 3,090 | 4,760 | 2,990 | stops at 0.35 ns |
| held +100 ps | 3,210 | 5,770 | 3,320 | 6,330 | | |
| held -300 ps (saturated) | 3,210 | 5,250 | 3,260 | 5,570 | 3,130 | stops at 0.35 ns |
| spectrum record 0 | 2,890 | 3,000 | 2,990 | 3,780 | | |
| zero-input mode | 2,830 | 2,750 | | | | |

The tt +30 ps figures come from the 16-code records. +100 ps at ss stops on the timer and reads saturated, as in the note on the TDC stop and wrap flags at ss. With 4 ps while the rings run the pacer took 2,500 iterations a cycle at tt and +30 ps, 15% under today, at the -26.8 ps error above.

The bench's case list at these rates and 7.2 ms an iteration:

| Case | Records | Length (ns) | tt today, s a record | tt pacer, s a record |
|---|---|---|---|---|
| Trim, free-running rings | about 5 | 3.05 | 23 | 23 |
| Lead and zero-input modes | 2 | 36.4 | 185 | 180 |
| Ring-period modes | 2 | 16.85 | 90 | 90 |
| Held errors, -40 to +10 ps | 11 | 68.4 | 364 | 460 |
| Held errors, +100 and -100 ps | 2 | 68.4 | 395 | 711 |
| Saturating errors | 7 | 68.4 | 395 | 647 |
| Spectrum, 64 codes | 4 | 260.4 | 1,355 | 1,407 |
| Whole case list (CPU-minutes) | | | 227 | 288 |

The trim row comes from one ring deck at tt (3,176 iterations), and the -100 ps record is taken at the +100 ps rate. The pacer is left out of the trim and ring-period decks, where the rings run all the time. At ss the list comes to 235 CPU-minutes today and about 347 with the pacer (calibration records taken at the +30 ps rate). At ff it comes to 230 CPU-minutes today, and the pacer does not run. The spectrum is about 40% of today's list at every corner.

The pacer is not used. At 1 ps while the rings run it costs 0.97 to 1.9 times today's iterations. At 2 ps it saves 16% of the points but only 1% of the iterations, with nearly twice today's error and of the other sign. The tdc bench keeps the 4 ps limit. We ran records of 3 or 16 codes only. No spectrum record ran at ff, no ring-period deck ran with the pacer, and the whole bench was not run.

## Cost of a reference cycle by setting

This section looks for a held record at 1,500 iterations a reference cycle or fewer with the accuracy of the step limit that the rings need, whichever of 4, 2 and 1 ps that limit turns out to be. No setting reaches it. The cost of a cycle is set by the TDC's own events, which need steps of 4 ps or less (2 ps at ff through the reset pulse) or the run stops, and by the ring run at the accurate step. The best pairs are given under Chosen settings.

All figures are from the schematic at commit 1d71cf0, trim word 7 at tt and 4 at ff. The tdc_cost bench (`make tdc-cost`, tt and ff) gives the first table. The exploration runs behind the later tables used decks with the same sources, supply and start, built outside the project and run outside sign-off on the same commit's cells. Each record holds three codes after the realigned one, and a cycle costs its iterations divided by the record's length over 4 ns. The error is that of the conversion after the realignment, which starts from the same state in every run: the time the slow ring's enable is high (the slow-ring run of the sections above), and its code, against trap at a 1 ps limit with reltol=1e-4, vntol=1e-7, abstol=1e-10 and KLU on the tdc bench's own deck. That reference reads 620.00 ps and code 21 at tt and +30 ps, 1259.39 ps and 44 at +100 ps, and at ff 462.95 ps and 19, 1011.28 ps and 42. One LSB of code is about 31 ps of run at tt and 23 ps at ff.

| Setting | tt +30 ps | tt +100 ps | ff +30 ps | ff +100 ps |
|---|---|---|---|---|
| Today: the bench's deck, 4 ps | 2,983 (4,230, 0), +8.14 ps, +1 | 3,213 (4,222, 0), +16.19 ps, 0 | stops at 8.39 ns, +23.18 ps | 3,237 (4,227, 1), +19.06 ps, +1 |
| Sources behind resistors, primed start, 4 ps | 2,975 (3,764, 0), +8.35 ps, +1 | 3,237 (3,756, 0), +16.65 ps, 0 | stops at 14.59 ns, +23.53 ps | 3,256 (3,756, 0), +20.54 ps, +1 |
| The same, 2 ps | 5,297 (7,317, 0), +2.63 ps, 0 | 5,804 (7,317, 0), +3.68 ps, 0 | 5,199 (7,317, 0), +1.80 ps, 0 | 5,690 (7,317, 0), +3.86 ps, +1 |
| The same, 1 ps | 9,556 (14,704, 0), +0.19 ps, 0 | 10,261 (14,704, 0), +0.28 ps, 0 | 9,582 (14,704, 0), +0.28 ps, 0 | 10,333 (14,704, 0), +0.28 ps, 0 |
| 4 ps, 2 ps pacer | 3,851 (4,743, 68), +2.75 ps, 0 | 4,717 (5,403, 83), +3.87 ps, 0 | stops at 2.59 ns, +2.96 ps | 4,445 (5,118, 69), +5.71 ps, +1 |
| 4 ps, 1 ps pacer | 5,016 (6,489, 136), +0.37 ps, 0 | 6,795 (8,420, 243), +0.37 ps, 0 | stops at 2.59 ns, +0.18 ps | 6,332 (7,562, 171), +0.36 ps, 0 |
| 2 ps, 1 ps pacer | 6,587 (9,164, 136), +0.37 ps, 0 | 8,005 (10,452, 204), +0.38 ps, 0 | 6,386 (8,819, 120), +0.18 ps, 0 | 7,710 (9,897, 139), +0.37 ps, 0 |

Each cell gives the iterations a cycle (accepted points, rejected points) and the first conversion's error in run and code. A run that stopped gives the error of its first conversion, which it finished. The last row comes from the bench's deck functions run outside sign-off, since the setting was added to the bench after its recorded run.

The bench took 3,202 s of CPU at tt and 2,699 s at ff. At ff it exits with an error, because the four +30 ps records with a 4 ps limit stopped. The reference costs 10,890 iterations a cycle. The primed start costs one run of 1,351 iterations (tt) for each corner, trim word and mode, and takes the bench's first 1.8 ns out of every record, which is about 1,350 iterations a record.

### Sources behind resistors

Every source now reaches the circuit as its Norton equivalent (a current source beside the resistor), with a wire capacitance on the node, so that no branch current of a source is left for ngspice's abstol test. REF and CKV keep 100 ohm and the controls and realign 1 kohm. The supply comes through 1 ohm with 100 pF on the vdd node, a decoupling capacitance of the size a PLL's supply island carries, with a time constant of 100 ps. Its largest droop over a record is 0.28 mV at tt and 0.41 mV at ff, and it moved the first conversion by +0.2 ps (at 4 ps, 628.35 ps against 628.15 ps with the ideal supply).

At a fixed 4 ps with abstol=1e-10 no point fails anyway, so the iterations did not move (12,193 against 12,230). The change matters once the step varies: none of the stops below named a source branch, where with ideal sources the step collapsed on them.

### Consistent start

Under uic the devices' internal nodes (an internal drain and a thermal node on every BSIM-CMG instance, 1,444 of the deck's 1,790 unknowns) start at 0 V, and `.ic` does not reach them, so the first steps share charge between every node and its devices. The records are therefore primed. One run of the bench's own start at 4 ps (REF falls at 0.1 ns, reset and realignment) ends 0.3 ns before the first REF rise, and `wrnodev prime.ic` after `run` writes every outer node voltage. The records then start from that state without uic: the operating point holds every outer node at its primed value and settles the internal nodes, REF and CKV start low, realign stays low and the first REF rise is at 0.3 ns. The first conversion moved by 0.3 ps against the bench's start (627.87 ps against 628.15 ps at 4 ps).

A record must not be split with `stop` and `resume` for this or any other reason: each resume applies the `.ic` values again as the starting iterate, and a run resumed 1.4 ns after a REF rise stopped on its next step.

### Larger steps while the rings are stopped

ngspice has one step limit for a run, so the step was given to the truncation error with a large `.tran` limit, and pacers (sines across 1 pF, as in the Settings section) held it where needed. Every variant that let the step grow past about 4 ps at one of the TDC's events stopped there, as the note on TDC records stopped by steps longer than 4 ps describes. Once Newton fails, ngspice retries from the failed iterate and never recovers.

Truncation error alone (trap, no pacer, tt +30 ps):

| Setting | Iterations a cycle | Points, rejected | First conversion | Result |
|---|---|---|---|---|
| trtol=7, chgtol=1e-14, 100 ps limit | | 35, 13 | | stops at 0.36 ns (ring start) |
| chgtol=1e-16, 100 ps limit | | 238, 106 | +23.7 ps (steps 2.8 to 6.6 ps in the ring run) | stops at 1.75 ns (timer) |
| chgtol=1e-16, 20 ps, 10 ps or 50 ps with gshunt=1e-12 | | | +23.7 ps | stop at 2.58, 6.64 and 2.52 ns (reset pulse) |
| chgtol=1e-16, trtol=3, 20 ps | | | +6.6 ps | stops at 2.57 ns (reset pulse) |
| chgtol=1e-15, trtol=1, 20 ps | | | | stops at 2.60 ns (reset pulse) |
| chgtol=1e-16, trtol=1, 20 ps | 3,993 | 3,125, 1,195 | +1.63 ps, 0 | runs through |

With trtol=1 the truncation error alone holds 1.8 ps in the ring run and 3 ps through the reset pulse, at about the accuracy of a 2 ps limit but at 75% of its cost, with a fifth of the points rejected.

The step was then held with a coarse pacer (about 4 ps) around each event and a fine one while the rings ran, the truncation error (trtol=7) and a 20 to 50 ps limit setting it elsewhere:

| Setting | tt +30 ps | tt +100 ps | ff +30 ps | ff +100 ps |
|---|---|---|---|---|
| Four-phase pacers, PWL windows, fine 4, 2 and 1 ps | 2,523, +14.3 ps; 3,044, +2.41 ps; 4,123, +0.09 ps | | | |
| Eight phases, windows from TDC nodes, fine 4, 2 and 1 ps | 2,242, +8.15 ps; 2,921, +2.28 ps; 4,365, +0.31 ps | | | |
| The same, the reset and timer windows announced by the slower nodes t1, t2, t5 and t6 | 2,402, +11.3 ps; 3,104, +2.58 ps; 4,518, +0.36 ps | stop at 3.42 and 4.36 ns | 2,100, +20.4 ps; 2,693, +7.40 ps; 3,828, +5.12 ps | 2,786, +14.7 ps; 3,633, −6.97 ps; stops at 5.49 ns |
| The same, coarse pacer at 6 ps (fine 4 ps) | 2,127, +10.7 ps | stops at 2.61 ns | stops at 0.45 ns | |
| 10 ps limit, coarse pacer at 3 ps, fine 2 and 1 ps | stops at 4.31 ns | stop at 4.31 ns | 3,485, +1.53 ps | 4,371, −2.53 ps; 6,081, −11.1 ps |

The held −300 ps record also stopped with the announced windows (at 2.01 and 1.99 ns, fine 4 and 2 ps). These stops came from three things:
- A pacer turned on during a long step does not shorten the next one. The jump in its charge raises its own current, and with it the tolerance of its truncation test, so a window that opened during a 50 ps step let the timer edge through at 40 ps steps.
- Pacer steps are not a cap: in the circuit the step wanders 25 to 40% above the pacer's, and a 31 GHz pacer gave steps up to 5.6 ps at the ring start, where the run stopped.
- After a PWL breakpoint the step doubles from a tenth of the last step, so with a 10 ps limit the REF driver switched at 8 ps steps.

### Pacers under the 4 ps limit

A pacer whose fine window opens only at the ring enables leaves the leading ring's start at 4 ps while the lagging ring starts under the fine step. At +100 ps the slow ring then started 2 ps late, and the ring run amplifies a start difference about twelvefold, so the first conversion read −10.6 ps at tt and −14.4 ps at ff with a 1 ps pacer. Opened at the TDC's REF and CKV pins it still missed the input drivers, and the 1 ps pacer read +1.94 to +2.54 ps, the error of a 2 ps limit. Opened 40 ps before each REF and CKV rise in the source's time, the 1 ps pacer reads within 0.2 ps of the 1 ps limit, and the 2 ps pacer within 0.2 ps of the 2 ps limit at tt but 1.9 ps and one code over it at ff and +100 ps, as the first table shows.

Four phases are too few for the pacer to hold its own step. Alone (62 GHz, 2 ns, trap at trtol=7), four phases had 220 of 1,196 points rejected and eight phases 16 of 1,024. The 30 ps hold of the pacer in the Settings section keeps its step for about 270 ps after the rings stop, not a little, because the truncation test is relative and the amplitude decays only exponentially. A clamped amplitude smoothed over 10 ps ends the fine step about 70 ps after the stop.

### Device count

ngspice evaluates every device at every iteration, so a device's price was measured on the held +30 ps record at tt with today's deck and idle copies of tdc_arbiter beside the TDC, in the same bench run:

| Devices | CPU an iteration | Device load an iteration | Iterations |
|---|---|---|---|
| 722 (the TDC) | 5.95 ms | 5.25 ms | 12,230 |
| 949 (one idle arbiter) | 7.23 ms | 6.37 ms | 12,276 |
| 1,176 (two) | 9.36 ms | 8.20 ms | 12,276 |

A fit gives 7.5 us per device and iteration and 0.37 ms for the rest. The 227 devices of the arbiter thus cost 1.7 ms of every iteration, 29% of the TDC's, and every 100 devices saved take 13% off. The idle copies add nodes but almost no iterations.

### Modes and free-running rings

The bench's other decks with the chosen settings (iterations a cycle, tt and ff; lead and zero-input records of three codes, ring-period records of four windows):

| Deck | Today (4 ps) | 4 ps, 2 ps pacer | 4 ps, 1 ps pacer |
|---|---|---|---|
| Lead mode | 2,775; 2,767 | 3,245; 3,138 | 3,938; 3,794 |
| Zero-input mode | 2,830; 2,828 | 3,389; 3,228 | 4,167; 3,951 |
| Slow ring-period mode | 3,341; 3,445 | 5,127; 5,417 | 8,431; 8,646 |
| Fast ring-period mode | 3,185; 3,318 | 5,100; 5,379 | 8,334; 8,509 |

Every one ran through. In ring-period mode a ring runs for the whole REF high window, so the pacer holds its step for half of each cycle. The free-running ring deck runs its rings all the time and needs only the step: 3,185, 5,734 and 9,399 iterations at 4, 2 and 1 ps at tt (slow period 435.03, 433.08 and 432.60 ps), and 3,535, 6,070 and 10,437 at ff (360.00, 357.57 and 356.95 ps). The mode decks with the 1 ps pacer under a 2 ps limit were not run.

### Chosen settings

| Step the rings need | Setting | Iterations a cycle, tt | ff | Against the fixed limit |
|---|---|---|---|---|
| 4 ps | sources behind resistors, primed start, 4 ps | 2,975 to 3,237 | 3,256, stops at +30 ps | same cost |
| 2 ps | 4 ps limit, 2 ps pacer (tt); 2 ps limit (ff) | 3,851 to 4,717 | 5,199 to 5,690 | 19 to 27% less at tt |
| 1 ps | 4 ps limit, 1 ps pacer (tt); 2 ps limit, 1 ps pacer (ff) | 5,016 to 6,795 | 6,386 to 7,710 | 34 to 48% less at tt, 25 to 33% at ff |

At ff every setting with a 4 ps limit stopped in the reset pulse of the +30 ps record, today's deck included, so at ff the limit must be 2 ps until the TDC is repaired. The deck lines, in place of the supply and sources of the tdc bench's held-error deck:

```
Idd 0 vdd {vdd/1}
Rdd vdd 0 1
Cdd vdd 0 1e-10
Irs 0 r_g PWL(0 {vdd*0/(100*rscale)} ...)   $ REF levels over 100 ohm; CKV the same on c_g
Rrs r_g 0 {100*rscale}
Crsw r_g 0 {cwire}
Itrim0 0 trim0 {vdd*1/(1k*rscale)}          $ each control and realign at a high bit; a low bit has no source
Rtrim0 trim0 0 {1k*rscale}
Ctrim0w trim0 0 {cwire}
```

The prime deck is the held-error deck stopped at 1.8 ns at 4 ps with `wrnodev prime.ic` after `run`. A record then starts from `.ic` on every node in that file, REF and CKV low, realign held low through 1 kohm, its first REF rise at 0.3 ns and `.tran 1p STOP 0 4p` without uic (2p at ff). The pacer, with 62e9 for 2 ps or 124e9 for 1 ps:

```
Vwindow pace_window 0 PWL(0 0 t-42p 0 t-40p 1 t+20p 1 t+22p 0 ...)   $ every REF and CKV rise t
Bpref pace_ref 0 V = v(ref)
Bpckv pace_ckv 0 V = v(ckv)
Rpref pace_ref pace_refd 100k
Cpref pace_refd 0 1f
Rpckv pace_ckv pace_ckvd 100k
Cpckv pace_ckvd 0 1f
Brun pace_run 0 V = max(v(xtdc.en_s), v(xtdc.en_f))
Rrun pace_run pace_hold 30k
Crun pace_hold 0 1f
Bamp pace_amp 0 V = min(1, max(0, 2*v(pace_window) + (max(0, v(pace_ref) - v(pace_refd))
+ + max(0, v(pace_ckv) - v(pace_ckvd)) - 0.05*vdd)/(0.05*vdd) + (max(v(pace_run), v(pace_hold)) - 0.1*vdd)/(0.2*vdd)))
Ramp pace_amp pace_smooth 10k
Camp pace_smooth 0 1f
Bpace0 pace0 0 V = v(pace_smooth)*sin(3.895575e+11*time + 0.000000)   $ 7.791150e+11 for 124 GHz
Cpace0 pace0 0 1p
```

Bpace1 to Bpace7 (and Cpace1 to Cpace7) are the same with the phase advanced by k·pi/8 (0.392699 for Bpace1). The free-running ring deck keeps its sources and takes only the step.

Held records ran with three codes at +30 and +100 ps and a −300 ps record with the announced windows only. No spectrum record, no record longer than 16 ns and no ss run was made with these settings, and the mode decks ran at tt and ff only with the 4 ps limit.

### What the benches took

The step-halving check (doc/tdc-accuracy.md) chose 2 ps while the rings run. The benches take the plain 2 ps limit for the whole run, not the 2 ps pacer under a 4 ps limit of the table above: the pacer saves 19 to 27% at tt but stops at ff, where the limit must be 2 ps anyway, and the halving check was made with plain limits. Sources behind resistors and the primed start are not taken either, since at a fixed limit they saved no iterations. The cost problem stays open (pending, tdc_cost).

## Paced records after the ff repair

The mutex and ring ballast of the note on TDC records stopped at ff by two start events removed the stops at reset and ring start, so the sine pacer under a 4 ps limit was tried again, this time on the tdc bench's own held, saturating and spectrum records. Each paced deck is the reference deck's text with the `.tran` limit raised to 4 ps and the eight-phase pacer of benches/tdc.py's `pacer()` (which benches/tdc_cost.py also uses) placed before the `.ic` line. Its window opens 40 ps before every REF and CKV rise of the source, and it is held while either ring enable is high. The references were not rerun:

- ff: the decks and logs of the .ci/run of commit 73db282 (2 ps limit, trim word 4, lead 5.375, offset 3.125).
- tt: the four spectrum records of `make tdc-spectrum` on the same cells (2 ps limit, trim word 8, lead 7.375, offset 3.375, step 2.9457 ps, slope 13.47 dB/decade).

Codes were decoded as the tdc bench decodes them, and the step sizes were read from the time points of each run's timing.txt. All figures come from the schematic. The runs went through the simulator pool, at most four at once, from a scratch script under build/paced.

### Pacer frequency

Four runs of the ff +100 ps record cut to 5 cycles set the frequency:

| Pacer | Largest step while a ring runs | Iterations a cycle |
|---|---|---|
| 62 GHz | 2.12 ps | 4,363 |
| 80 GHz | 1.65 ps | 4,976 |
| 90 GHz | 1.48 ps | 5,260 |
| 100 GHz | 1.34 ps | 5,544 |

The step sat at about 0.124 ns divided by the frequency in GHz, and its largest value was only about 6% above that, not the 25 to 40% noted under Larger steps while the rings are stopped. At 70 GHz the step while a ring runs has a median of 1.78 ps, and its largest value was 1.85 to 1.92 ps in every record except at one event of the saturating records described below. Before an input edge it stayed at or under 1.86 ps.

### Held and saturating records at ff

70 GHz pacer under a 4 ps limit, against the 2 ps limit of the CI run:

| Record | Error (ps) | Iterations a cycle, 2 ps | Paced | Accepted / rejected points (2 ps: points) | Mean code, 2 ps | Paced | Codes unlike the reference | Mean conversion time moves |
|---|---|---|---|---|---|---|---|---|
| held_00 | -100 | 5,688 | 4,445 | 24,115 / 347 (34,829) | -30.9375 | -31.0000 | 3 of 16 | -0.8 ps |
| held_01 | -40 | 5,272 | 3,689 | 21,500 / 312 (34,796) | -11.6250 | -11.5000 | 2 of 16 | -7.5 ps |
| held_02 | -8 | 5,048 | 3,297 | 20,398 / 289 (34,824) | 0.6875 | 0.5000 | 7 of 16 | +6.7 ps |
| held_03 | -3 | 5,055 | 3,346 | 20,512 / 267 (34,603) | 2.1250 | 2.1250 | 0 of 16 | -11.1 ps |
| held_04 | +3 | 5,103 | 3,425 | 20,718 / 263 (34,603) | 4.6250 | 4.5000 | 2 of 16 | +4.0 ps |
| held_05 | +8 | 5,166 | 3,467 | 20,802 / 266 (34,824) | 6.2500 | 6.2500 | 2 of 16 | -0.9 ps |
| held_06 | +40 | 5,375 | 3,879 | 22,193 / 319 (34,796) | 17.2500 | 17.2500 | 2 of 16 | +1.9 ps |
| held_07 | +100 | 5,755 | 4,612 | 24,770 / 354 (34,796) | 36.5625 | 36.5625 | 2 of 16 | -0.3 ps |
| sat_00 | -713.8 | 5,610 | 4,368 | 7,203 / 101 (10,339) | -28.3750 | -28.3750 | 0 of 4 | -0.7 ps |
| sat_01 | -356.9 | 5,351 | 3,849 | 6,627 / 87 (10,339) | -13.3750 | -13.3750 | 0 of 4 | -0.4 ps |
| sat_02 | -300 | 5,545 | 4,120 | 6,891 / 86 (10,444) | -23.3750 | -23.3750 | 0 of 4 | -1.4 ps |
| sat_03 | +300 | 5,284 | 3,875 | 6,714 / 151 (10,439) | 13.8750 | 13.8750 | 0 of 4 | -0.3 ps |
| sat_04 | +356.9 | 5,900 | 5,049 | 7,916 / 148 (10,333) | 55.1250 | 54.6250 | 2 of 4 | -8.1 ps |
| sat_05 | +713.8 | 6,038 | 5,591 | 8,746 / 192 (10,333) | -72.3750 | -72.3750 | 0 of 4 | -0.8 ps |

No record stopped, and every saturating conversion was still flagged. Over the 14 records the iterations fell from 898,112 to 652,688, or from 5,365 to 3,899 a reference cycle (27% less). The bench's conversion-time figure, the longest held conversion, moved from 1.2367 to 1.2356 ns, and the mean over all held conversions by -1.2 ps. Each record's mean conversion time moved by 11.1 ps at most (held_03). Single conversions moved by up to 78 ps where a late q0 or count edge after the stop came or went, the late counter edge that the step-limit accuracy page describes at ff.

Four held means moved by one to three codes in 16 (0.06 to 0.19 LSB), so the setting misses the 0.03 LSB rule. Further copies of the four records that moved were run:

| Setting | held_00 | held_01 | held_02 | held_04 | Iterations a cycle |
|---|---|---|---|---|---|
| 2 ps limit (reference) | -30.9375 | -11.6250 | 0.6875 | 4.6250 | 5,048 to 5,688 |
| 4 ps limit, 70 GHz pacer | -31.0000 | -11.5000 | 0.5000 | 4.5000 | 3,297 to 4,445 |
| 2 ps limit, 70 GHz pacer | -31.0000 | -11.5000 | 0.5000 | 4.5000 | 5,204 to 6,035 |
| 4 ps limit, 68 GHz pacer | -30.9375 | -11.5000 | 0.6250 | 4.5000 | 3,273 to 4,371 |
| 1.9 ps limit, no pacer | -30.9375 | -11.5625 | 0.6250 | 4.6250 | 5,264 to 5,938 |

With the pacer under the plain 2 ps limit, only the steps while a ring runs and before an input edge differ from the reference, and every mean came out as in the paced run under 4 ps. The moves therefore come from the ring-run step (about 1.8 ps against 2 ps) and not from the 4 ps steps while the rings are stopped. At 68 GHz (largest ring-run step 1.93 ps) three of the four still moved, and a plain limit of 1.9 ps, 5% under the reference's, moved two of them by one code. These records hold a residue close to a decision, so any ring-run step other than exactly 2 ps moves a few of their codes, and a pacer cannot hold its step at exactly the limit. A record of 16 codes resolves only about 0.1 LSB (step-limit accuracy page, Chosen limit), so the 0.03 LSB rule can only be met by equal code sums.

In the saturating records at +300 ps and above the slow ring also runs for about 55 ps, 0.34 ns after REF falls, where no window is open. The first steps of that run were up to 4 ps long before the pacer took over. It did not unflag any conversion.

### Spectrum records at tt

| Record | Iterations a cycle, 2 ps | Paced | Accepted / rejected points (2 ps: points) | Mean code, both | Codes unlike the reference |
|---|---|---|---|---|---|
| spectrum_0 | 5,193 | 3,581 | 81,446 / 1,040 (132,040) | 4.9531 | 12 of 64 |
| spectrum_1 | 5,194 | 3,579 | 81,391 / 1,052 (132,039) | 4.9844 | 8 of 64 |
| spectrum_2 | 5,193 | 3,579 | 81,385 / 1,051 (132,013) | 5.0156 | 14 of 64 |
| spectrum_3 | 5,196 | 3,585 | 81,523 / 1,072 (132,086) | 4.9844 | 14 of 64 |

All four ran through at 31% fewer iterations, 932,506 against 1,352,481. Every code that moved is one of a pair of opposite moves one or two conversions apart, so each record's mean is unchanged. The shaping slope, computed as the tdc bench computes it, read 14.28 dB/decade against 13.47, inside the estimator's scatter of about 2 dB/decade over four records of 64 (note on the spectrum slope from short code records). The largest step while a ring ran was 1.89 ps.

### Outcome

The halving check of the step-limit accuracy page set 2 ps as the longest step the rings may run at, and the paced records run them at 1.78 ps (median) and at most 1.92 ps. Their larger steps while the rings are stopped moved no mean against the same pacer under the plain 2 ps limit. What moved the four held means is the ring-run step itself, by as much as a plain 1.9 ps limit moves them, which is inside what a record of 16 codes resolves and what the unresolved halving check (pending, step_limit_check) leaves open. The paced setting is therefore no coarser than the bench's own, and the tdc bench takes it for its held, saturating and spectrum records, with the plain 2 ps limit (and at tt and ss then 1.5 ps) as the fallback when a paced record stops. The bench prints how many records fell back (paced_fallbacks). The trim, calibration and ring-period decks keep the plain 2 ps limit, since they were not run paced.

The saturating records' short slow-ring run after REF falls still starts at 4 ps steps, since no window is open there. It unflagged no conversion. Not run: ss, held records at tt, a 6 or 8 ps limit, and the trim, calibration and ring-period decks with the pacer. The whole bench with the paced records is in the section below.

### The whole bench, paced

`signoff sim signoff/rasvel.toml tdc --corner ff` with the paced held, saturating and spectrum records (schematic, trim word 4) ran every record through at the 4 ps limit with no fallback. Its held and saturating means were those of the paced copies above. Against the .ci/run of commit 73db282 at ff:

| Figure | 73db282, 2 ps | Paced, spectrum in |
|---|---|---|
| Newton iterations | 1,044,726 | 1,688,700 |
| Iterations a reference cycle | 5,364 | 3,710 |
| CPU | 3,912 s | 6,264 s (beside the loop bench's settling runs of another study) |
| tdc_linearity | 1.317 LSB | 1.192 LSB |
| tdc_range | 8 ps | 8 ps |
| tdc_conversion | 1.2367 ns | 1.2356 ns |
| tdc_shaping | not run | 14.25 dB/decade |
| Best line (step, offset, largest residual) | 2.934 ps, 3.117, 1.109 LSB | 2.933 ps, 3.086, 0.949 LSB |

The spectrum records add about 0.93 million iterations a corner and the pacer takes about 0.3 million off the rest.

## Wide steps while the TDC is still

With the paced records' fine pacer holding the step under 2 ps from 40 ps before each input rise until both rings stop, about 60% of a held record's time points still fell at the 4 ps limit, in the stretches where nothing in the TDC moves. A second, coarse pacer (eight sines at 31 GHz, about 4 ps steps) was therefore opened from 40 ps before each REF or CKV fall until 1 ns after it, over the reset pulse and the realignment, and the `.tran` limit raised, so that only the still stretches take longer steps. Every window opens at a PWL corner, which is a breakpoint and cuts the step, so a window does not open during a long step.

The decks were the tdc bench's own: those of the .ci/run of commit f0920d1 (clean clone, its held_01, spectrum_0 and spectrum_1 at tt, held_00 and held_03 at ss, held_00 at ff), of commit 5f88a7d (spectrum_0 at ss), and for the others the same decks run here with the paced settings as the reference. Each was copied with the coarse pacer added and the limit raised, and run alone in ngspice, four to nine at once. Codes are the slow ring's advances with their sign and flag, read as the bench reads them (schematic).

| Record | Corner | Paced, 4 ps | Coarse pacer, 20 ps | Coarse pacer, 10 ps | Codes against the paced record |
|---|---|---|---|---|---|
| held -40 ps, 17 reads | tt | 66,410 | 50,898 | 56,446 | equal at both limits |
| held -100 ps | ss | 84,564 | 78,495 | | equal |
| held -3 ps | ss | 62,965 | 48,102 | | equal |
| held +100 ps | ss | 85,037 | 79,254 | | equal, flags too |
| held -100 ps | ff | 76,013 | 65,151 | | equal |
| held +3 ps | ff | 58,570 | 41,867 | 46,227 | 4 of 17 differ, the same at both limits; mean 9.875 against 9.812 |
| saturating -864 ps, 5 reads | tt | 23,149 | | 22,188 | equal |
| spectrum record 0, 65 reads | tt | 233,126 | stopped at 110.7 ns | 189,647 | equal |
| spectrum record 1 | tt | 233,016 | | 189,462 | 16 differ, in +1/-1 pairs; mean equal |
| spectrum record 0 | ss | 247,647 | | 207,888 | 15 differ; mean 15.359 against 15.375 |
| spectrum record 0 | ff | 222,463 | | 174,807 | one +1/-1 pair; mean equal |

The figures are Newton iterations. Without the coarse pacer, a 10 ps and a 20 ps limit stopped at 0.47 and 0.35 ns, in the first reset pulse ("timestep too small" at the REF driver's input and output nodes), and a 40 ps limit with the coarse pacer stopped at 58.9 ns, 0.8 ns after a REF rise where the rings stop (at the driver's middle node). With the coarse pacer a 20 ps limit stopped the tt spectrum record at 110.7 ns, 0.61 ns after a REF rise, at node trim0, a trim bit held through 1 kohm, and a record that stops costs its partial run as well as the paced run after it, so the bench takes 10 ps: 15% fewer iterations on the held -40 ps record and 16 to 21% on the spectrum records. The saturating record saves only 4%, because its rings run for most of each cycle.

Where codes differ, a conversion near a decision went the other way and the residue carried the difference to the next one, so the codes move in +1/-1 pairs and a held mean moves by at most 0.06 LSB, as it does between step limits of 1 and 2 ps at ff (pending step_limit_check). The spectrum's slope is read from such codes; how far it moves is seen only in a whole run. Not run: the held records at +8 and +40 ps, the other saturating errors, spectrum records 2 and 3, and held records at ss other than the four above. A record that stops under the wide setting runs again paced, then at the fixed limits as before (benches/tdc.py, HELD_STEPS).

The whole tdc bench at ff with the wide records (`signoff sim signoff/rasvel.toml tdc --corner ff`, schematic, trim word 4, beside a model bench run and after the copies above) ran every record through under the wide setting, with no fallback. Against the .ci/run of commit 210bf1b at ff, whose records ran paced:

| Figure | 210bf1b, paced | Wide records |
|---|---|---|
| Newton iterations, trim and calibration included | 1,688,734 | 1,398,586 |
| Iterations a reference cycle | 3,710 | 3,073 |
| CPU | 6,046 s | 10,837 s, on a machine whose iterations cost about 2.2 times as much |
| tdc_linearity | 1.192 LSB | 1.1919 LSB |
| tdc_range | 8 ps | 3 ps |
| tdc_conversion | 1.2356 ns | 1.2365 ns |
| tdc_shaping | 14.25 dB/decade | 12.61 dB/decade |
| Best line (step, offset, largest residual) | 2.933 ps, 3.086, 0.949 LSB | 2.934 ps, 3.078, 0.945 LSB |

The range moved because the +8 ps mean now sits 0.501 LSB off its line (6.3125 against 5.8116), just past the 0.5 LSB the figure allows, after the +3 ps mean moved by 0.06 LSB as in the copies above. The shaping slope moved by 1.6 dB/decade, within the scatter of about 2 dB/decade that its estimator shows over four records of 64 codes on an ideal first-order sequence (pending tdc_spectrum_records). Both rows were already missed by far.
