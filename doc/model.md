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

Figures of the model (schematic block benches, behavioural loop). The rows were judged in the .ci/run of commit e37c480 on a clean clone:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth (MHz), worst ratio | 6 to 10 | 11.45 (ratio 24) | 6.43 (ratio 28) | 8.64 (ratio 14) |
| bandwidth at 14, 24, 28 (MHz) | | 8.39, 11.45, 8.73 | 9.17, 7.91, 6.43 | 8.64, 7.44, 8.12 |
| sampled-loop bandwidth at ratio 24 (MHz) | | 9.30 | 8.64 | 7.95 |
| peaking (dB), largest | at most 2 | 0.96 | 1.16 | 0.96 |
| relock_up (us), longest of 8 | at most 1.5 | 0.78 | 0.992 | 0.872 |
| relock_down (us), longest of 8 | at most 1.5 | 1.128 | 1.136 | 0.924 |
| jitter (ps rms), estimate | at most 5 | 0.745 | | |
| trimmed word found by the logic | | 8 | 12 | 4 |
| CPU, whole bench (s) | | 1506 | 1283 | 1183 |

The tables below come from earlier `signoff sim signoff/rasvel.toml model` runs at each corner, outside CI, with a TDC change that was later taken back (doc/notes/tdc-timestep-ff.md) and before the noise budget was added. At tt the logic then found trim word 7 instead of 8, which moves the bandwidths by up to 1 MHz. The cause traced below holds in both.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bandwidth (MHz), worst ratio | 6 to 10 | 10.43 (ratio 24) | 9.59 (ratio 14) | 8.76 (ratio 14) |
| peaking (dB), largest | at most 2 | 1.08 (ratio 28) | 1.21 (ratio 28) | 0.96 (ratio 24) |
| relock_up (us), longest of 8 | at most 1.5 | 0.792 | 1.024 | 0.972 |
| relock_down (us), longest of 8 | at most 1.5 | 1.076 | 1.108 | 0.868 |

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth at 14, 24, 28 (MHz) | 8.03, 10.43, 8.05 | 9.59, 7.70, 6.66 | 8.76, 7.64, 8.14 |
| sampled-loop bandwidth at 14, 24, 28 (MHz) | 9.08, 8.78, 8.51 | 9.65, 8.64, 7.93 | 8.13, 7.93, 7.89 |
| peaking at 14, 24, 28 (dB) | 0.98, 0.86, 1.08 | 0.96, 1.09, 1.21 | 0.94, 0.96, 0.90 |
| sampled-loop peaking at 14, 24, 28 (dB) | 0.90, 0.91, 0.96 | 0.86, 0.91, 1.00 | 0.96, 0.97, 0.97 |
| kp/ki at 14, 24, 28 (codes) | 104/31, 61/18, 52/16 | 58/17, 34/10, 29/9 | 194/58, 113/34, 97/29 |
| loop gain G at 14, 24, 28 | 1.37, 2.27, 2.60 | 2.56, 4.03, 4.41 | 0.67, 1.14, 1.32 |
| relock up, 8 cases (us) | 0.72 to 0.792 | 0.696 to 1.024 | 0.756 to 0.972 |
| relock down, 8 cases (us) | 0.76 to 1.076 | 0.76 to 1.108 | 0.72 to 0.868 |
| trimmed word, step (ps) | 7, 3.056 | 12, 3.068 | 4, 2.978 |
| model run (reference cycles) | 8244 | 8317 | 8294 |
| CPU: divider, dco, rings, model (s) | 142, 286, 59, 471 | 232, 480, 63, 436 | 217, 330, 57, 401 |
| CPU, whole bench (s) | 920 | 1202 | 998 |

The bandwidth row is missed at tt, at ratio 24, where the sampled-loop equations with the same gains give 8.78 MHz. About 20 cycles after each step the code error jumps from -0.6 to -3.6 LSB within one cycle while the fine word moves by 2/32 of an LSB, and the loop answers with a ringing of about ±3 ps. All three steps show the same codes.

The jump is real CKV phase. The TDC model converts it correctly, and the measurement returns the sampled-loop bandwidth within 0.1 MHz at all three ratios when it is given the sampled loop's own step response. The cause is the timing of the logic's fine word, whose fraction reaches the DCO about 1.5 reference cycles after its integer part:

- The thermometer is registered from the loop filter's next word at clk, but the modulator copies `fine_word[4:0]` at the same edge, which is still the word of the cycle before. The copy then needs two or three ckd4 cycles to cross to the modulator.
- When the word crosses an integer, the DCO meanwhile runs on the new integer with the old fraction, so up to 31/32 of a fine LSB is missing or added for about 6 ns.
- In the first step at ratio 24 of the tt run, the word fell from 227 (7 + 3/32) to 221 (6 + 29/32) at cycle 1678. The modulator kept the fraction 3 until 6715.2 ns, the DCO ran on 6 fine units at 6.0117 GHz for 5.8 ns, and the next CKV edge came 7.8 ps early. The TDC's input fell from 7.8 ps to 0.0 ps and its code by 3 LSB.
- The locked word at ratio 24 lies 3 to 5/32 above an integer, so the ringing after a step crosses it. Over the three steps, the word crosses an integer 9 times after the eighth cycle at ratio 24 and 3 times at each of ratios 14 and 28.
- The large first swing of every response crosses one or two integers as well, which steepens the rise at ratio 24.

Because of this, the model's response differs from the loop that the gains were designed for, and the figures above stand until the modulator takes the fraction at the same time as the thermometer takes the integer. Note that a fix must not delay the integer instead. With the whole word moved to ckd4, the jumps disappear but the word lands about half a cycle later, and the sampled loop with that latency reads 10.0 MHz at ratio 24.

The gain scaling holds the loop gain kp G within 10% of its value at ratio 24 at every ratio and corner, as it should, since G grows with the ratio. The simulated and the sampled-loop bandwidths differ by up to 16% (ratio 28 at ss), and the simulated one is the lower at ss.

The bench costs 15 to 20 CPU-minutes a corner against the plan's 10. The block benches take 50 to 65% of it, and the model run 400 to 470 s (48 to 57 ms a reference cycle).
