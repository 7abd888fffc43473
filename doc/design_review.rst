Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a failing case they worked through with numbers, and the plan was changed for every one. The table keeps the result and names the run that covers each fix. Where that run is not built yet, the row says so plainly and the item is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sampler flop sees the slow ring lead only within half a ring period. With nine stages and a 20 ps step at ff that is 91 ps, so +100 ps at the pins (120 ps inside) reads 26 LSB low.
     - serious
     - 15-stage rings, so half a period at ff exceeds 1.2 x 120 ps. A period weighs S steps in the code.
     - tdc bench, held errors of +100 and -100 ps at every corner (tdc_range 3, 8 and 3 ps at tt, ss and ff in the .ci/run of commit e285519, schematic). The row is pending (R23).
   * - R2
     - After catch-up both rings run on for the stop delay, so the fast ring gains about 12 ps each conversion at ss, and codes of the wrong sign appear from -33 to -7 ps.
     - serious
     - The fast ring is disabled earlier than the slow one, from the same detect signal, so both advance the same number of steps. A catch-up on the first fast edge is flagged and the rings realign.
     - tdc bench, eight held errors from -100 to +100 ps at every corner (flagged codes inside the range 0, 16 and 0 at tt, ss and ff, all 16 at +100 ps at ss; tdc_linearity 1.48, 7.63 and 1.19 LSB, pending; the .ci/run of commit e285519, schematic)
   * - R3
     - The step trim counted only slow-ring periods while the trim loads sit on the fast ring, so the search could not see its own effect.
     - serious
     - In ring-period mode the counter counts the ring under test. A trim that can't reach its target sets cal_fail.
     - tdc bench: the calibration mux's ring-period modes and the counter's clock mux are built, and the bench reads the step over four REF-high windows (2.97, 3.02, 2.87 ps at tt, ss and ff) beside the free-running step. The logic's step trim reads the same windows (rtl/trim_search.sv), and the logic bench's trim_out_of_reach case sets cal_fail and never asserts lock.
   * - R4
     - With the offset trimmed before the step, a 27 ps skew read at 5.2 ps is 5.2 LSB and at 3.0 ps 8.9 LSB, so the loop locks 11 ps off at ss.
     - serious
     - The offset trim runs after the step trim.
     - loop bench: the trim finds the step before the offset at every corner, and the cycles run gives phase_error (2.06 ps at ss). rtl/sequencer.sv trims the step, then the lead, then the offset.
   * - R5
     - No conversion ended beyond the range: +150 ps at ss converts after the code is taken, and past +440 ps the catch-up runs into the next REF edge.
     - serious
     - A stop timed from REF ends any conversion, flags saturation with the sign and realigns the rings. The TDC model does the same.
     - tdc bench, held errors of +300 and -300 ps and whole ring periods at every corner (misread saturations 0 at every corner in the .ci/run of commit e285519, schematic). The model's TDC saturates and realigns the same way, and the model bench's relocks start out of range after every ratio write: the longest of eight phases was 0.79 to 1.11 us at the three corners (signoff sim runs of the model bench outside CI, doc/model.md).
   * - R6
     - Counting CKV resolves 1/M in M cycles, so a band decision needs about 220 cycles, and a wrong one ends at a fine rail and restarts the search.
     - serious
     - The band search counts DCO/4 in a Gray counter. Bands and fine array are sized in capacitance for at least 10% overlap. A fine word at a rail steps the band by one.
     - dco bench (band_overlap). rtl/gray_counter.sv counts ckd4, and the band search and rail stepping lock in the logic bench's cold starts and ratio changes, and the model bench's relocks from 14 to 28 and back end within 1.11 us at every corner (signoff sim runs of the model bench outside CI, doc/model.md).
   * - R7
     - A top of 9.5 GHz at tt is 7.09 GHz at ss, and the search measures at mid-fine, so ratio 28 never locks at ss.
     - serious
     - The tt top is 10 GHz or more, the divide-by-2 works above the ff top, and the end check tries the fine rail before cal_fail.
     - dco bench at ss (range_high). The logic bench's bands_too_slow case tries the fine rail, sets cal_fail and never asserts lock. The model bench's relock_up at ss is 1.024 us (signoff sim runs of the model bench outside CI, doc/model.md).
   * - R8
     - PI gains scaled by (N/N_cal)^2 run 8x too hot at N = 28 after a calibration at 14.
     - serious
     - The fine gain is estimated as K_cal (f/f_cal)^2 and the PI gains scale as f/K_fine.
     - rtl/gain_scale.sv. The planted fault tests/faults/gain_ratio_inverted.patch takes the ratio the wrong way up, and the logic bench's ratio-change cases catch it (failures = 6). The model bench reports bandwidth and peaking at ratios 14, 24 and 28 after the logic's own calibration: bandwidth 9.54, 9.60 and 8.32 MHz and peaking 0.90, 1.15 and 0.97 dB at tt, ss and ff, the worst over the three ratios, after the modulator was made to take the fine fraction with the integer (signoff sim runs of the model bench at commit 5b543a5, outside CI, doc/notes/logic-fraction-lag.md).
   * - R9
     - The code is valid at 1.8 ns and taken at 2.0 ns, leaving 0.2 ns for decode and filter, about -0.3 ns of setup slack.
     - moderate
     - The code is registered at REF's falling edge and the DCO word at the next one, 1.5 cycles of latency, and the gains are set with it.
     - rtl/loop_filter.sv and the settle run, which closes the loop with that latency. The flow (make flow, outside CI, doc/flow.md) shows that the fix is not yet whole: the decode lies between the code inputs and the flop at REF's fall, and misses setup by 1.40 ns at slow after global routing (pending, flow_setup).
   * - R10
     - From 50 ps at 8 MHz the error stays within 2 LSB only from cycle 29 to 49, so a 32-cycle detector asserts past a 60-cycle run.
     - serious
     - The settle run starts from 30 ps and lasts 96 cycles before a 20 ps phase step and 12 cycles after it. Locked means the flag is asserted and held and the error stays within 2 LSB over the last 32 cycles before the step.
     - loop bench, settle run (lock_tt, lock): locked at tt and ss (lock cycles 44 and 40 in the .ci/run of commit 06d94a0). At ff the run is not measured (pending, doc/notes/loop-settle-timestep-ff.md).
   * - R11
     - Ten transistor cycles started from codes fitted to the behavioural DCO drift 7 ps a cycle, so the mean error over ten cycles is 21 to 27 ps.
     - serious
     - The model takes 1/f as linear in the fine code. The cycles run starts from the transistor DCO's own codes for 6.0 GHz, found to 0.3 MHz with short DCO runs. Static error and spur come from the six cycles before the phase step, the correction from the six after it.
     - loop bench, cycles run (phase_error, spur, correction, count)
   * - R12
     - The TDC bench was never costed and came to about two hours a corner.
     - serious
     - Benches are costed in device-cycles, the TDC bench runs its held errors in parallel workers and takes its spectrum at a small error, and planted faults aim at short benches.
     - bench CPU times recorded in the README. The tdc bench ends within CI without its spectrum records, at 3,234 to 3,371 s of CPU a corner in the .ci/run of commit e285519, schematic, against 40 CPU-minutes (tdc_cost, pending). Two planted faults are caught in CI, in the logic (logic bench) and in the corrector (dcc bench at ss). The circuit fault frac_leg_three_units (the DCO's modulator leg drawn with three fine units) moves the model's bandwidth out of its row at every corner (12.84, 24.41 and 12.13 MHz at tt, ss and ff in signoff sim runs of the model bench on a patched copy, outside CI), and the layout fault is not built: nothing analog is drawn, so it is a slip in the logic's layout flow, caught by a flow row, and comes with the flow in CI (pending layout_flow_fault).
   * - R13
     - Every logic output through a kit buffer is about 550 devices, more than the loop budget holds.
     - moderate
     - Outputs that change during a run go through kit buffer cells, and bits held for the whole run come from a bridge through 1 kohm.
     - device count printed by each bench (loop_devices)
   * - R14
     - The code weight read 9 per period while a nine-stage ring passes 18 inverter delays a period.
     - moderate
     - A step is two inverter delays, a ring of S stages holds S steps a period, and the code is S x count + phase.
     - tdc bench, held errors of one, two and three ring periods at every corner, which now must read saturated (R25; misread saturations 0 at every corner in the .ci/run of commit e285519, schematic)

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation, gave five more cases. Each was checked with the shortest run that shows it, and those that held for the plan are kept below. Their rows are the project's own, in signoff/rasvel.toml, beside the specification's.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No bench measured the retime flop's margin away from 6.0 GHz. A chain delay near a DCO period at 7.0 GHz lets the flop take either edge, so CKV hops by a whole DCO period, beyond the TDC's range.
     - serious
     - The divider bench finds where CKV moves to another DCO edge, at 3.5 and 7.0 GHz, and runs the whole chain at every ratio's locked frequency. The chain delay is far below a period, so no circuit change was needed.
     - divider bench, row retime_margin (at least 10 ps at every corner): 57, 40 and 43 ps at tt, ss and ff
   * - S2
     - The static phase error was the mean of six cycles started with REF and CKV aligned. A loop that really settles 20 ps off reads only 3.4 ps over those cycles.
     - serious
     - The cycles run starts at the phase the settling run ended on at the same corner, and the drift over the six cycles before the step is a row of its own.
     - loop bench, rows phase_error and phase_drift (at most 4 ps at ss): drift 1.19, 0.538, 0.989 ps at tt, ss and ff. The cycles run now starts at the phase that the zero-input code implies (R27), and the drift row shows whether the loop rests there.
   * - S3
     - Relock was measured from one phase at the end of the band search. Starting 2 ns away takes about 394 cycles against the 375 allowed.
     - serious
     - The relock rows take the longest relock over at least eight CKV phases spread over a reference period.
     - model bench: relock_up and relock_down are the longest over eight CKV phases spread over a reference period, 0.79 to 1.11 us at the three corners (signoff sim runs of the model bench outside CI, doc/model.md)
   * - S4
     - A band search drives the tile's spine at up to 13 GHz through clkbuf, outbuf and the corrector, and a tile that polls lock can read the old lock after a ratio write.
     - serious
     - The spine clock is gated without glitches from a ratio write until lock, the corrector's integrator is held meanwhile, and the write clears lock.
     - The logic clears lock at a ratio write (logic bench, change_14_to_28 and change_28_to_14). The corrector's latch-based clock gate stops the spine low while the logic's lock is low and holds the integrator meanwhile, and the dcc bench checks that enabling it after a hold gives no runt pulse and a duty in range within four cycles (0 cycles at ss in the .ci/run of commit 5f88a7d). The first enable after power-up is not in the bench and fails (doc/dcc.md).
   * - S5
     - In lock REF leads by about 20 ps inside the TDC. If CKV comes 18 ps early at the pins, REF leads by only 2 ps inside, the fast ring catches up on its first edge, and the plan flags saturation with the arbiter's sign, the wrong way for the loop, and discards the residue.
     - serious
     - Replaced by the held lead of R16: the slow ring leads by a constant number of steps after every conversion, a catch on the first fast edge is flagged and realigns the rings, and the decode subtracts the lead.
     - tdc bench, eight held errors from -100 to +100 ps at every corner (flagged codes inside the range 0, 16 and 0 at tt, ss and ff in the .ci/run of commit e285519, schematic, all 16 at +100 ps at ss)

Second round: the first loop as built
-------------------------------------

The first loop was reviewed again once it had run. The findings below come from that review, and the covering runs are those of the CI run named in the README (commit 59e9b3d, schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - One trim unit on one fast-ring stage was worth about 4.2 ps, more than the step, so the catch landed anywhere in a long flat stretch.
     - serious
     - Bits 3 and 4 load every stage alike. Bits 0 to 2 are spread over a few stages each by a placement search on the measured share of each load, which predicts every local step within 0.42 ps of the mean at every word.
     - tdc bench, local_step_spread_ps at the trimmed word: 0.056, 0.39, 0.3 ps at tt, ss and ff. The other words are not run in the bench.
   * - R16
     - The slow ring's head start was a delay rather than whole steps, so codes fell 4 to 7 LSB every 10 to 30 cycles and lock never rose at tt or ss.
     - serious
     - After every conversion the slow ring leads by a constant lead plus the residue. The lead is read in lead mode and preset in the decode, the first conversion after a realignment is dropped, and the first-edge and wrap flags realign the rings.
     - tdc bench (lead_lsb 7.375, 10.0 and 5.375 at tt, ss and ff, catch_spread_lsb 0.64, 1.48 and 1.16, in the .ci/run of commit e285519, schematic) and loop bench, settle run (lock_tt, lock: locked at every corner, cycles 43, 41 and 66)
   * - R17
     - A constant held error in a noiseless run gives a periodic code with no slope to fit.
     - serious
     - A held error of 3.7 ps plus a seeded dither of up to 2 steps on the REF edge. The slope is fitted to the code minus the known input over the step.
     - tdc bench's spectrum records (tdc_shaping): judged in the .ci/run of commit 210bf1b, and since run outside sign-off (make tdc-spectrum) on CI's time, see the README
   * - R18
     - The mean code's gain was about 25% off the trimmed step.
     - serious
     - R15 and R16 remove the causes the notes name, and the step is read from free-running rings (R24).
     - tdc bench (tdc_linearity 1.48, 7.63 and 1.19 LSB, tdc_range 3, 8 and 3 ps at tt, ss and ff in the .ci/run of commit e285519, schematic). The held means' best line has a step of 2.83 ps at tt against 2.946 ps from the free-running rings, so both rows are pending.
   * - R19
     - The dco bench loaded clkbuf with two small inverters while the loop loads it with both div2, the retime flop and outbuf, so the cycles run drifted 10.6 ps at ss.
     - serious
     - The dco bench loads clkbuf with the real next stages. The cycles run corrects its codes from its own pre-roll, adds the DCO's slow creep measured in one long run (doc/notes/dco-leg-creep.md) and primes the logic for three cycles before it measures.
     - loop bench, cycles run (phase_drift 1.19, 0.538, 0.989 ps at tt, ss and ff, phase_error 0.688, 2.06, 0.786 ps at tt, ss and ff)
   * - R20
     - The IP had no analog top.
     - moderate
     - spice/rasvel_core.sp joins the analog blocks, and the cycles run instantiates it. Its ports are in the README.
     - loop bench, cycles run
   * - R21
     - The tdc bench took 106 CPU-minutes a corner and ran outside CI.
     - serious
     - The tdc bench runs in CI again, with its held errors in parallel run folders. Its spectrum records run outside sign-off (make tdc-spectrum) until a cheaper TDC cycle makes room for them in CI's time.
     - CI run (bench CPU times in the README). The tdc bench is over its 40 CPU-minutes a corner, so tdc_cost is on the pending list.
   * - R22
     - A single periodogram over 128 codes fails a correct TDC about one time in three.
     - serious
     - A sine multitaper estimator averaged over records, tested on sequences of known order. The bench takes four records of 64 codes.
     - tests of the estimator (tests/test_measure.py) and tdc bench (tdc_shaping)
   * - R23
     - The fast ring must win the lead back in every conversion, so a large lead costs conversion time at ss.
     - serious
     - The lead is about seven steps, and a stop timer that tracks the rings ends any conversion at about 1.46, 1.58 and 1.40 ns at tt, ss and ff.
     - tdc bench (tdc_conversion 1.589, 1.875 and 1.236 ns at tt, ss and ff in the .ci/run of commit e285519, schematic). At ss +100 ps does not convert before the stop (doc/notes/tdc-stop-at-ss.md), so tdc_range is pending.
   * - R24
     - Counting whole ring periods over REF-high windows reads the step up to 1.5% off at ss.
     - serious
     - The bench reads the step from both rings' free-running periods at the trimmed word with interpolated crossings. The calibration mux's ring-period mode and the counter's clock mux serve the logic's trim search.
     - tdc bench (step_ps 3.057, 3.067, 2.975 ps at tt, ss and ff, period_mode_step_ps 2.97, 3.02, 2.87 ps at tt, ss and ff)
   * - R25
     - A sampler sees the lead only modulo the ring, so a whole slow period can read as an in-range code.
     - serious
     - A leading ring that runs more than half a ring before the lagging edge arrives sets the wrap flag, and the code reads saturated with the arbiter's sign.
     - tdc bench, one and two slow periods of each sign, three periods and plus and minus 300 ps (misread_saturations 0 at every corner in the .ci/run of commit e285519, schematic). The logic bench's wrap_one_ring case reads a one-period jump as saturated codes, realigns after each and relocks to the same phase, against the behavioural plant.
   * - R26
     - A Hann periodogram over 128 codes scatters by 4 dB/decade.
     - serious
     - Merged with R22. The estimator's tests show an ideal first-order sequence inside 17 to 23 dB/decade on at least 95% of seeds at 256 codes in one record, and an unshaped one outside on all.
     - tests of the estimator. The bench's four records of 64 read an ideal sequence inside the row on about 89% of seeds, a cost trade-off recorded in benches/tdc.py.
   * - R27
     - Benches share no results, and counted at 16 s a TDC cycle the benches came to about 950 CPU-minutes.
     - serious
     - abstol=1e-10 and 100 ohm before the input drivers cut a TDC cycle to about 14 s (doc/notes/tdc-simulation-cost.md). The loop bench takes the step from free-running rings and runs settle and cycles side by side.
     - CI run (README). Every TDC record was simulated twice until commit 361a24a (doc/notes/spice-double-run.md), and a full tdc bench has not been timed since, so tdc_cost and ci_time stay pending.
   * - R28
     - After the band search, phase acquisition alone takes longer than allotted.
     - moderate
     - After fine acquisition the divider is restarted from a REF edge.
     - rasvel_ctrl asserts div_restart after frequency acquisition, and the logic bench's plant restarts CKV from the next REF edge (relocks 14 to 28 and 28 to 14 within 50 ppm after 219 and 231 cycles). The model bench's divider restarts on div_restart. divn has no restart input yet, so the restart does not act on transistors (pending, divider_restart and model).
   * - R29
     - Ring-period mode leaves the rings' lead arbitrary, so the first offset code can be far off.
     - moderate
     - The rings are realigned and the first code dropped at every mode change.
     - The tdc bench realigns at the start of every deck and drops the first code. The logic realigns the rings and drops the codes around every change of cal or trim (rtl/sequencer.sv), checked by the logic bench's cold starts.
   * - R30
     - A binary band search comparing at mid-fine can end a whole band step from the target.
     - moderate
     - The last count picks the nearer of the two bracketing bands.
     - rtl/band_search.sv ends on the nearer bracketing band from its 32-cycle count. Logic bench cold starts at ratios 14, 24 and 28 and both ratio changes lock, and so do the model bench's sixteen relocks (signoff sim runs of the model bench outside CI, doc/model.md).

Third round: the repaired TDC, the logic, the model and the corrector
----------------------------------------------------------------------

The plan was reviewed a third time once the TDC had been repaired and the logic, the model and the corrector built (R31 to R40), then by one more reviewer with the specification and the limits (R41 to R44), and R45 came from reading the held records of the CI run of commit e32431d. The work on R32 to R34, R39, R42 and R43 is in this project now; each other row names the run that will cover it and says that it is not built yet. Those items are on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The trim's binary loads sit on 8, 5 and 3 of the 15 fast-ring stages for bits 0 to 2, so the local step varies around the ring by up to 0.39 ps at ss and 0.30 ps at ff, and at a carry loads of different sizes swap.
     - serious
     - Thermometer-coded units, each a load on every stage of the fast ring; the slow ring carries a fixed load of the same kind.
     - Not built yet: the TDC's thermometer trim is the work of the later issue on the TDC's linearity and trim. The tdc bench already prints local_step_spread_ps, the largest spread of the local step at the trimmed word; the row's 0.15 ps and tdc_mismatch at ss are judged once that trim is in.
   * - R32
     - Up to 36 simulations ran at once on 8 cores, each run's CPU time doubled, and one bench's wall-clock limit was eaten by the others.
     - serious
     - One pool of simulator slots for the whole CI run, as many as the cores, shared by every bench; cost counted in Newton iterations.
     - rasvel/slots.py, taken by every ngspice and Icarus run (rasvel/spice.py, benches/logic.py), with its tests (tests/test_slots.py). The throughput table in the README (make throughput) sets the slots to the cores. .ci/run prints the cores, the slots, each bench's CPU time and the wall time. The loop bench prints the iterations a cycle of its settling and cycles runs; the other benches do not print iterations yet.
   * - R33
     - The tdc bench needs about 230 CPU-minutes a corner and stops in CI before it judges any row; a reference cycle costs 2,830 to 3,320 iterations at the 4 ps limit.
     - serious
     - A reference cycle at 1,500 iterations or fewer (sources behind resistors, a consistent start, larger steps while the rings are stopped, fewer devices); saturating errors at 4 codes; the bench within 45 CPU-minutes a corner.
     - Each setting was run on held records at tt and ff and recorded with its iterations a cycle and its first-conversion error against a 1 ps reference (doc/notes/tdc-simulation-cost.md, Cost of a reference cycle by setting; make tdc-cost). None reaches 1,500 iterations at the accuracy the rings need: at 2 ps the plain limit costs 5,200 to 5,800 iterations a cycle, and a 2 ps pacer under a 4 ps limit 3,850 to 4,720 at tt but stops at ff. The tdc bench therefore takes the plain 2 ps limit, and its cost stays pending (tdc_cost). The case list of 4 codes a saturating error and the tdc bench in CI at every corner are the work of the later issue that lands the ff repairs and judges every tdc row and lock at ff in CI.
   * - R34
     - The mean code's gain is about 3% off the free-running step, and at 4 ps a single conversion is 0.2 to 0.6 LSB off a 1 ps reference.
     - serious
     - Trace the gain against the 1 ps reference; a tdc figure must move by less than 0.03 LSB and the conversion time by less than 10 ps when the step limit is halved, at each corner.
     - doc/tdc-accuracy.md (make tdc-accuracy): the halving check at tt, ss and ff on one held record, and the trace at tt. The gain and the bend are the circuit's, not the simulator's; they are mended in the later issue on the TDC's linearity and trim (tdc_linearity pending).
   * - R35
     - The lap-miscount mend and the ff repair were kept on a side branch, which a new machine loses.
     - moderate
     - Nothing is kept off main; a change that is not ready lands as a note with its netlist lines.
     - The branch did not reach this checkout and is lost. Its changes are described in words, without netlist lines, in doc/notes/tdc-lap-miscount.md and doc/notes/tdc-timestep-ff.md. They are to be redone and landed, with the loop bench at every corner, in the later issue that lands the ff repairs.
   * - R36
     - The settling run's codes rise at 2.59 ps an LSB at tt and 2.42 at ss against 3.06 ps in the model, so the transistor loop runs 15 to 20% faster than the model (agreement 17.15% at tt, 21.3% at ss).
     - serious
     - A linear TDC (R45); the model's TDC takes the conversion gain measured near the operating point, in the loop and model benches alike.
     - Not built yet: the later issues on the TDC's linearity and on agreement between model and transistors. Part of the gap was the settling run's 5 ps limit: with the settling run at the 2 ps the TDC needs, agreement read 9.5, 7.1 and 16.4% at tt, ss and ff in the .ci/run of commit 944e5bd (README), so the row is met, while the TDC's gain off its free-running step stays to be mended.
   * - R37
     - The decode sits between the TDC's pins and the code flop, setup slack −1.40 ns at slow, and the logic's 18,300 cells keep the flow out of CI.
     - serious
     - Register the raw TDC state at REF's fall; serial arithmetic for what runs once a calibration; about 6,000 cells routed within 20 minutes.
     - Not built yet: the later issue on the logic's cycle and the flow in CI. The flow rows stay pending.
   * - R38
     - The planted model fault reruns the whole model bench at every corner, 1,141 to 1,451 s each.
     - moderate
     - The model bench measures only what the model uses, within 10 CPU-minutes a corner.
     - Not built yet: the later issue that brings CI within 50 minutes. model_cost stays pending; the README has the model bench's CPU time.
   * - R39
     - The XSPICE devices cut trtol to 1 for the whole settling and cycles decks, whose TDC cycles cost about 30 s against 20 in the tdc bench.
     - moderate
     - Set xtrtol to 7, or record why not, with the iterations before and after.
     - doc/notes/loop-simulation-cost.md (make loop-cost, tt): xtrtol=7 saves 0.2% of the settling deck's iterations and 0.04% of the cycles deck's, since nearly every point sits at the step limit, so the decks leave it out (the option stays in model/loop.py and benches/loop.py). The 30 s against 20 came from the CPU time an iteration under CI's crowded load, not from more iterations.
   * - R40
     - The settling and cycles runs use rasvel_loop, not rasvel_ctrl, the top that ships.
     - moderate
     - Both runs use rasvel_ctrl, started from its presets.
     - Not built yet: the later issue on the logic in the loop runs (pending, settle_sequencer).
   * - R41
     - A thermometer trim with R31's resolution and ±3 sigma reach needs 200 or more loads, and five random seeds reach only about 1.5 sigma.
     - serious
     - The step trimmed within about 5% with 8 to 12 gate-load units, the device count costed, and the reach at ±3 sigma shown once with fixed offsets.
     - Not built yet: the later issues on the TDC's linearity and trim and on its matching.
   * - R42
     - The CI budget was estimated, not built from case lists; 390 CPU-minutes is 49 minutes on 8 cores with perfect packing and 195 on 2.
     - serious
     - Every budget is the case list times the iterations a cycle measured at the bench's step limit; the flow's threads take slots; the plan states what CI takes on 4 and 2 cores.
     - The iterations a cycle at the chosen 2 ps limit are measured for the TDC's held records, modes and rings (doc/notes/tdc-simulation-cost.md) and for the settling deck (doc/tdc-accuracy.md, Cost at the chosen limit), where the budgets are counted from them. The README gives CI's wall time, cores and each bench's CPU time from a .ci/run on a clean clone. The flow is not in CI, so its threads take no slots yet.
   * - R43
     - At 4 ps a conversion is 0.2 to 0.6 LSB off, so the halving check may need about 1 ps while the rings run, above R33's 1,500 iterations for a whole cycle.
     - serious
     - The halving check comes first and sets the limit while the rings run; the cost follows from iterations at that limit.
     - doc/tdc-accuracy.md: the check chose 2 ps (passing at tt and ss, 0.015 LSB over at ff, and not resolved at 16 codes; pending, step_limit_check), and the tdc bench, the loop bench's trim, settling and cycles decks and the model bench's ring decks run at 2 ps. Their iterations a cycle at 2 ps are recorded there.
   * - R44
     - With the raw TDC state registered at REF's fall, a sequencer that drops the first code by count keeps one decoded against the state before realignment.
     - moderate
     - Everything that counts codes after a mode change is aligned to its measurement; the logic bench gets a case with an arbitrary ring lead at each mode change.
     - Not built yet: the later issue on the logic's cycle.
   * - R45
     - Held records at tt read 0.53 to 1.73 LSB below the line of the free-running step, and −0.54 to +0.39 LSB from their own best line between −40 and −15 ps; four of eleven records read one code throughout.
     - serious
     - The accuracy check tells whether gain and bend are the simulator's; what remains is mended in the TDC, and the tdc bench prints the best-line step, offset and residuals and the residue's fraction a record.
     - doc/tdc-accuracy.md, Trace at tt: the held +100 ps record reads 0.81, 0.79 and 0.78 LSB off the line of the free-running step at 4, 2 and 1 ps, and at 1 ps the local step inside a conversion depends on the gap between the rings' edges (2.6 to 3.0 ps near small gaps, 3.1 ps at 40 to 110 ps), so the gain and the bend are the circuit's. The mend and the bench's new figures are the work of the later issue on the TDC's linearity and trim.
