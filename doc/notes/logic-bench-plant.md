# Logic bench plant

The logic bench closes the loops of rasvel_ctrl around a behavioural plant in Icarus: the DCO, the dividers and the TDC, one module each (plant_dco, plant_divider and plant_tdc in model/, joined by plant). The plant is event-driven with real delays on a 1 fs grid and has no noise source, so every case gives the same codes on every run. Its parameters come from plusargs, so a case can move them.

## DCO

The period is linear in the number of high fine bits within a band, and frac adds one more fine load while it is high:

    T = T0(b) + (T63(b) - T0(b)) (n + frac) / 63

T0 and T63 are typed in from the dco bench at tt in the CI run of commit 0083244 (the band table it writes, dco_bands.json), band 0 at 10.421 GHz with the fine array empty and band 31 at 1.794 GHz with it full. The period is taken anew whenever the code moves and acts from the next half period. An unknown band runs band 31, so an X from the logic slows the loop down rather than stopping the oscillator.

## Dividers

- div2 toggles on every DCO rising edge and clocks divn and the second div2 (ckd4, 30 ps after the DCO edge).
- divn counts ckd2 rising edges down and reloads with mod at terminal count, so a new modulus acts at the next reload.
- The retime flop puts CKV up one DCO period after the terminal count, 20 ps after the DCO edge. CKV is high for two DCO periods.
- When div_restart is high at a rising edge of REF, the first DCO edge at or after that edge (plus restart_delay, 0 ps by default) gives CKV its next rising edge, and divn counts a whole modulus from there. The phase error after a restart is therefore 20 ps plus up to one DCO period, about 300 ps at most at 3.5 GHz.

The two delays are the defaults of the Verilog-A divider of the behavioural loop, not figures of a bench.

## TDC

In normal mode plant_tdc converts as the loop model's TDC does. A conversion starts on the first edge after the reset pulse (300 ps after REF falls), and CKV is seen tdc_skew late inside the TDC. The slow ring advances by the whole steps of the interval over the step plus the lead it held, and a catch leaves it tdc_lead steps plus the left-over fraction ahead of the fast ring. That residue gives the first-order shaping.

We added what the logic needs and the loop model does not:

- The samplers see the slow ring's lead only modulo the ring and only within half a ring period. An input of k slow-ring periods plus r catches after r over the step, as a small input would, and the slow ring's advance counts the k extra laps. A leading ring that ran more than half a ring period before the lagging edge arrived flags the conversion (wrap). Without the flag such an input reads as an in-range code.
- A catch on the first fast edge is flagged only when the rings held a lead. After a realignment they hold none, and a flag there would make the logic realign again on every cycle of lead mode.
- A conversion that has not caught when the stop timer fires (1.6 ns after REF) ends flagged, with the lead the fast ring had not won back left in the rings.
- When realign is high at the reset pulse, both rings go back to the start pattern with no lead, and the lap count is kept.
- The fast ring's position delay is the slow one's less the step at the trim word. The step is drawn as two straight lines through words 0, 7 and 31.

| cal[0] cal[1] cal[2] | Mode | What the plant does |
|---|---|---|
| 0 0 0 | normal | REF against CKV |
| 1 0 0 | zero input | REF on both inputs, the CKV path with its skew, so the code is the skew over the step |
| 1 1 0 | lead | REF on both inputs, skew matched and REF first, so the advance is the held lead |
| 0 0 1 | slow-ring period | the slow ring runs while REF is high and the counter counts its laps |
| 1 0 1 | fast-ring period | the fast ring runs while REF is high, the counter counts its laps and ph_s[0] is its node 0 |

In the ring-period modes a ring stops part of the way through a delay when REF falls and resumes from there, so windows add up without loss. Its outputs settle 100 ps after REF falls, after the logic has taken its sample, so each reading holds the window before last and the difference of two readings is one whole window.

| Plusarg | Default | Source |
|---|---|---|
| dco_scale | 1 | multiplies every band frequency |
| tdc_slow_position | 29.002 ps | tdc bench at tt, CI run of commit 0083244, free-running rings (rings_07) |
| tdc_step_first, tdc_step_middle, tdc_step_last | 3.9119, 3.0567, 0.0314 ps | the same run, rings_00, rings_07 and rings_31 |
| tdc_middle_word | 7 | the word the same run trimmed to |
| tdc_lead | 7.125 LSB | the same run, lead mode (lead_lsb) |
| tdc_skew | 10.698 ps | the same run's zero-input code less the lead (3.5 LSB) at the step of word 7 |
| tdc_stop | 1600 ps | the REF stop timer of the plan |
| tdc_read_delay | 100 ps | REF fall to settled outputs in ring-period modes |
| retime_delay, ckd4_delay | 20 ps, 30 ps | defaults of the Verilog-A divider |
| restart_delay | 0 ps | REF edge to the DCO edge that restarts the divider |

The word 8 run of the same bench (2.9371 ps) lies 0.2% from the line between words 7 and 31, and the slow position of the four runs spreads by 0.06%.
