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
     - tdc bench, held errors of +100 and -100 ps (tdc_range). The bench runs outside CI (make tdc) and has run at tt only, where the row is missed; it is on the pending list.
   * - R2
     - After catch-up both rings run on for the stop delay, so the fast ring gains about 12 ps each conversion at ss, and codes of the wrong sign appear from -33 to -7 ps.
     - serious
     - The fast ring is disabled earlier than the slow one, from the same detect signal, so both advance the same number of steps. A catch-up on the first fast edge is flagged and the rings realign.
     - tdc bench, held errors every 5 ps from -40 to +10 ps, run at tt only and outside CI. No conversion in that span ended on its first fast edge, but the code is flat from -40 to -20 ps, so the rows stay pending.
   * - R3
     - The step trim counted only slow-ring periods while the trim loads sit on the fast ring, so the search could not see its own effect.
     - serious
     - In ring-period mode the counter counts the ring under test. A trim that can't reach its target sets cal_fail.
     - tdc bench trims the fast ring by timing both rings' edges directly, since calmux has no ring-period mode yet. The logic's trim and its cal_fail case are later work. Both are on the pending list.
   * - R4
     - With the offset trimmed before the step, a 27 ps skew read at 5.2 ps is 5.2 LSB and at 3.0 ps 8.9 LSB, so the loop locks 11 ps off at ss.
     - serious
     - The offset trim runs after the step trim.
     - loop bench: the trim finds the step before the offset at every corner, and the cycles run at ss gives phase_error (10.5 ps, missed and pending)
   * - R5
     - No conversion ended beyond the range: +150 ps at ss converts after the code is taken, and past +440 ps the catch-up runs into the next REF edge.
     - serious
     - A stop timed from REF ends any conversion, flags saturation with the sign and realigns the rings. The TDC model does the same.
     - tdc bench, held errors of +300 and -300 ps (outside CI, tt only). The first-edge flag and the ring realignment are not built, and the model relock rows are later work; both are on the pending list.
   * - R6
     - Counting CKV resolves 1/M in M cycles, so a band decision needs about 220 cycles, and a wrong one ends at a fine rail and restarts the search.
     - serious
     - The band search counts DCO/4 in a Gray counter. Bands and fine array are sized in capacitance for at least 10% overlap. A fine word at a rail steps the band by one.
     - dco bench (band_overlap). Band search and relock rows are later work (pending).
   * - R7
     - A top of 9.5 GHz at tt is 7.09 GHz at ss, and the search measures at mid-fine, so ratio 28 never locks at ss.
     - serious
     - The tt top is 10 GHz or more, the divide-by-2 works above the ff top, and the end check tries the fine rail before cal_fail.
     - dco bench at ss (range_high). Model relock_up at ss is later work (pending).
   * - R8
     - PI gains scaled by (N/N_cal)^2 run 8x too hot at N = 28 after a calibration at 14.
     - serious
     - The fine gain is estimated as K_cal (f/f_cal)^2 and the PI gains scale as f/K_fine.
     - Later work: model bandwidth and peaking at ratios 14, 24 and 28 (pending).
   * - R9
     - The code is valid at 1.8 ns and taken at 2.0 ns, leaving 0.2 ns for decode and filter, about -0.3 ns of setup slack.
     - moderate
     - The code is registered at REF's falling edge and the DCO word at the next one, 1.5 cycles of latency, and the gains are set with it.
     - rtl/loop_filter.sv and the settle run, which closes the loop with that latency. flow_setup is later work (pending).
   * - R10
     - From 50 ps at 8 MHz the error stays within 2 LSB only from cycle 29 to 49, so a 32-cycle detector asserts past a 60-cycle run.
     - serious
     - The settle run starts from 30 ps and lasts 96 cycles. Locked means the flag is asserted and held and the error stays within 2 LSB over the last 32 cycles.
     - loop bench, settle run (lock_tt, lock). The runs hold the phase, but at tt and ss the flag never rises, for TDC code drops; both rows are pending.
   * - R11
     - Ten transistor cycles started from codes fitted to the behavioural DCO drift 7 ps a cycle, so the mean error over ten cycles is 21 to 27 ps.
     - serious
     - The model takes 1/f as linear in the fine code. The cycles run starts from the transistor DCO's own codes for 6.0 GHz, found to 0.3 MHz with short DCO runs. Static error and spur come from the six cycles before the phase step, the correction from the six after it.
     - loop bench, cycles run (phase_error, spur, correction, count)
   * - R12
     - The TDC bench was never costed and came to about two hours a corner.
     - serious
     - Benches are costed in device-cycles, the TDC bench runs its held errors in parallel workers and takes its spectrum at a small error, and planted faults aim at short benches.
     - bench CPU times recorded in the README. The tdc bench still took 106 CPU-minutes at tt, four times its budget, so it runs outside CI (make tdc) and its rows are pending.
   * - R13
     - Every logic output through a kit buffer is about 550 devices, more than the loop budget holds.
     - moderate
     - Outputs that change during a run go through kit buffer cells, and bits held for the whole run come from a bridge through 1 kohm.
     - device count printed by each bench (loop_devices)
   * - R14
     - The code weight read 9 per period while a nine-stage ring passes 18 inverter delays a period.
     - moderate
     - A step is two inverter delays, a ring of S stages holds S steps a period, and the code is S x count + phase.
     - tdc bench, held errors of one, two and three ring periods (outside CI, tt only, pending)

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
     - loop bench, rows phase_error and phase_drift (at most 4 ps at ss). At ss the drift row reads 10.6 ps, so the case holds for this loop too, and both rows are pending.
   * - S3
     - Relock was measured from one phase at the end of the band search. Starting 2 ns away takes about 394 cycles against the 375 allowed.
     - serious
     - The relock rows take the longest relock over at least eight CKV phases spread over a reference period.
     - Not built yet: the model bench (on the pending list, with this rule)
   * - S4
     - A band search drives the tile's spine at up to 13 GHz through clkbuf, outbuf and the corrector, and a tile that polls lock can read the old lock after a ratio write.
     - serious
     - The spine clock is gated without glitches from a ratio write until lock, the corrector's integrator is held meanwhile, and the write clears lock.
     - Not built yet: the corrector and the logic's register block and sequencer (on the pending list, with this rule)
   * - S5
     - In lock REF leads by about 20 ps inside the TDC. If CKV comes 18 ps early at the pins, REF leads by only 2 ps inside, the fast ring catches up on its first edge, and the plan flags saturation with the arbiter's sign, the wrong way for the loop, and discards the residue.
     - serious
     - The slow ring's stop carries a larger load, so it stops about 30 ps after the fast ring and starts every conversion ahead of it. The decode subtracts that head start (six steps at tt). In the held errors from -40 to +10 ps at tt no conversion ended on its first fast edge. The transfer there is still wrong (the code is flat from -40 to -20 ps and then jumps), so the case stays open and its rows are on the pending list.
     - tdc bench, held errors every 5 ps from -40 to +10 ps
