# Behavioural model

The behavioural model of Rasvel is an ngspice deck with a Verilog-A DCO and divider, compiled by OpenVAF, and the logic in Icarus through d_cosim. Two decks use it. The loop bench's settle and behavioural runs start rasvel_loop from preset codes (note Behavioural loop). The model bench runs rasvel_ctrl itself, so the trims, band search, fine-gain measurement, gain scaling, frequency acquisition, divider restart and phase lock are the logic's own, and it judges the bandwidth, peaking and relock rows.

## Model bench

The bench is a command bench (benches/model_bench.py, bench `model`) with every leaf block in its cell list. At its corner it first runs the block benches through the corner's header and netlist, in its own run folder, then one model run, which it reads for every figure.

| Part | What runs | What the model takes from it |
|---|---|---|
| divider | the divider bench's measurement (divider.measure) | retime delay, divider limit |
| dco | every band at fine 0 and 63, and the fine law near 6.0 GHz (dco.measure_bands, dco.fit) | period at fine empty and full in every band, modulator share |
| tdc rings | both rings free-running at words 0 and 31 and around the 3.0 ps word (tdc.trim_word) | slow-ring position, step at words 0 and 31 and at the word nearest 3.0 ps |
| model | the deck below, about 8200 reference cycles in one run | every figure |

The bench fails when the DCO's top band lies above the divider's measured limit, because the model divider counts at any frequency.

### Deck

- The DCO is va/dco.va with no output capacitance, since nothing reads its output. It drives its frequency on node `freq`.
- The divider is va/model_divider.va. It integrates f/N into CKV's phase and f/4 into ckd4. A hold from the logic resets CKV's phase, so that CKV rises `trestart` after the hold falls. `trestart` is the retime delay plus half a DCO period at 6.0 GHz, the mean wait for the first DCO edge after REF.
- model/model_cosim.sv holds rasvel_ctrl, the TDC model of the logic bench (model/plant_tdc.sv) and a case list that writes the CTRL register. The TDC model answers every calibration mode (ring-period, lead and zero-input), and keeps the held lead, the residue, saturation and wrap flags. Its step follows two lines through words 0, the trimmed word and 31 from the ring runs.
- The step limit is 50 ps, and `$bound_step` in the divider shrinks it to 0.25 ps at each CKV rise (note Time step of the model bench).
- The run stops when the case list ends (`stop when` on the logic's done output), so its length is set by counts of reference cycles.

The held lead (7.125 LSB) and the TDC's built-in skew (3.5 LSB) come from the tdc bench at tt in the CI run of commit 0083244. They need TDC conversions on transistors, which the bench cannot afford. The logic measures both itself in lead mode and zero-input mode, so they set only the codes it finds.

### Case list

1. Reset, then CTRL is written with ratio 24 and enable. The logic trims, searches the band, measures the fine gain and locks.
2. Three phase steps at ratio 24, 48 cycles after lock and 160 cycles apart.
3. Ratio 14, then three steps. Ratio 28 (the first relock up), then three steps.
4. Ratio 14 (the first relock down), then seven more pairs of 28 and 14, each held 64 cycles after lock.

The logic and the TDC model see REF through a delay in model_cosim.sv. A phase step lowers the delay by 80 ps, so REF leads CKV by more and the codes stay on REF's side of the TDC's zero. Every ratio write raises it by 1.25 ns (5/16 of a period), so the eight relocks each way start at eight REF phases spread evenly over a period. The searches start from like locked states, so CKV ends each band search at a different phase of REF, which the divider restart must bring in.

### Figures

The DCO's cycle count at every REF edge is the integral of v(freq), by the same trapezoid rule that the DCO's own integrator uses.

- bandwidth and peaking. The excess phase of the DCO at each REF edge, from the last edge before a step, gives its step response. The transfer function is the transform of its cycle-to-cycle change over 159 cycles, over the step, averaged over the three steps at a ratio. The bandwidth is where it falls through -3 dB above its peak. The sampled-loop equations (sampled_response in model/loop.py) are evaluated beside it, with the logic's own scaled kp and ki and with the loop gain G = T Kf / (f step) of the model's DCO law at the locked band and fine word and of the TDC step at the trimmed word. The row takes the ratio whose bandwidth lies farthest outside 6 to 10 MHz, or nearest an edge, and the largest peaking.
- relock. The DCO frequency is averaged over each sliding window of 32 reference cycles. The relock time runs from the REF edge before the ratio write to the end of the window after which every window is within 50 ppm of the new ratio, up to the next event. The row takes the longest of the eight cases each way.

Step-backs that ngspice asks of Icarus are accepted only at the logic's clock edges (note Step-backs in the model bench). The bench prints the kp, ki and G at ratio 24 and the trimmed step, which the jitter estimate takes.

## Results

Figures of the model (schematic block benches, behavioural loop). The rows were judged in the .ci/run of commit 06d94a0 on a clean clone:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth (MHz), worst ratio | 6 to 10 | 9.60 (ratio 14) | 9.62 (ratio 14) | 8.32 (ratio 14) |
| bandwidth at 14, 24, 28 (MHz) | | 9.60, 8.97, 9.03 | 9.62, 8.53, 7.94 | 8.32, 8.14, 8.19 |
| sampled-loop bandwidth at 14, 24, 28 (MHz) | | 9.62, 9.30, 9.00 | 9.65, 8.65, 7.93 | 8.13, 7.95, 7.90 |
| peaking (dB), largest | at most 2 | 0.94 | 1.18 | 0.97 |
| relock_up (us), longest of 8 | at most 1.5 | 0.768 | 1.084 | 0.868 |
| relock_down (us), longest of 8 | at most 1.5 | 1.028 | 0.92 | 0.896 |
| jitter (ps rms), estimate | at most 5 | 0.745 | | |
| trimmed word found by the logic | | 8 | 12 | 4 |
| CPU, whole bench (s) | | 1451 | 1234 | 1141 |

Every ratio's bandwidth lies within 4% of the sampled-loop equations with the same gains. Ratio 14 is the widest at tt and ss, as the sampled-loop equations with the logic's gains at that ratio also give (9.62 and 9.65 MHz). Until commit 5b543a5 the modulator took the fine fraction about 1.5 reference cycles after the thermometer took the integer, and every integer crossing of the fine word then threw CKV by up to 8 ps, which read as 11.45 MHz at tt and ratio 24 (doc/notes/logic-fraction-lag.md).

The gain scaling holds the loop gain kp G within 10% of its value at ratio 24 at every ratio and corner, as it should, since G grows with the ratio.

In a sign-off run the block benches are shared with the dco, divider and tdc benches (rasvel/shared.py), so the model bench mostly waits for their results, and they run side by side, so the planted fault's run of this bench is shorter too. In the .ci/run of commit e285519 the bench took 413, 219 and 267 s of CPU at tt, ss and ff against the plan's 10 CPU-minutes, the noise budget 181 s of it at tt. Before the sharing it took 19 to 24 CPU-minutes a corner, the block benches about half of it.
