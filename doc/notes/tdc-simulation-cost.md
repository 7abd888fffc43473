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
