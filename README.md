# Rasvel

Rasvel is a per-tile clock generator for an ASAP7 many-core accelerator. It is an all-digital PLL that multiplies a 250 MHz reference by an even ratio from 14 to 28 into a three-stage ring DCO (3.5 to 7.0 GHz) and drives the tile's clock spine. The phase detector is a vernier gated-ring-oscillator TDC: a slow and a fast gated ring hold their phase between conversions, so the quantization error is first-order noise-shaped. TSPC dividers, a DCO-clocked retiming flop and SystemVerilog control close the loop. spice/rasvel_core.sp joins the analog blocks. The nominal operating point is ratio 24 (6.0 GHz).

```
 ref ──► TDC ──code──► logic (clk = ref inverted) ──band, fine, frac──┐
          ▲               │  mod, trim                                │
          ckv             ▼                                           ▼
 retime ◄──div_out── divn (÷7..14) ◄── div2 (÷2) ◄──┬── clkbuf ◄── DCO ring
    ▲                                  │            │
    └──────────── ck ──────────────────┼────────────┴──► outbuf ──► dcc ──► spine (100 fF)
                                       └──► div2 (÷2) ──ckd4──► delta-sigma modulator
```

## Results

Every figure below comes from a `.ci/run` of commit e285519 on a clean clone on a machine with 8 cores, which runs the tests and `signoff run signoff/rasvel.toml`, except tdc_shaping, which comes from the `.ci/run` of commit 210bf1b, the last that ran the tdc bench's spectrum records. The block, loop, corrector and tdc figures come from the schematic, with ideal passives spread by corner. The model figures come from the behavioural loop of the model bench, whose parameters the same bench measured on the schematic at the same corner, and the jitter is an estimate from simulated sensitivities (see Model below). The logic rows come from the logic bench, which closes the loop around a behavioural plant and has no corner. Rows not met are on the pending list (signoff/pending) with their reasons.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.5 | 1.794 | 0.9992 | 3.33 | dco | met |
| range_high (GHz) | at least 7.0 | 10.42 | 7.547 | 13.99 | dco | met |
| band_overlap (%) | at least 10 | 17.29 | 17.74 | 15.14 | dco | met |
| divider_fmax (GHz) | at least 7.7 | 27.5 | 19.5 | 35.5 | divider | met |
| retime_margin (ps), own row | at least 10 | 56.94 | 39.59 | 42.93 | divider | met |
| tdc_linearity (LSB) | at most 0.1 | 1.484 | 7.627 | 1.192 | tdc | missed, pending |
| tdc_range (ps) | at least 100 | 3 | 8 | 3 | tdc | missed, pending |
| tdc_shaping (dB/decade) | 17 to 23 | 14.28 | 4.494 | 14.25 | tdc, spectrum records | missed in the .ci/run of commit 210bf1b, pending; the records now run outside sign-off (make tdc-spectrum), so CI does not judge the row |
| tdc_conversion (ns) | at most 2.0 | 1.589 | 1.875 | 1.236 | tdc | met |
| tdc_step (ps), stretch at ss | at most 2 | | 2.930 | | tdc | stretch, missed, gates nothing |
| bandwidth (MHz) | 6 to 10 | 9.379 | 10.22 | 8.250 | model | missed at ss, pending |
| peaking (dB) | at most 2 | 1.013 | 1.055 | 0.9785 | model | met |
| relock_up (us) | at most 1.5 | 0.78 | 0.988 | 0.848 | model | met in the model only, whose divider restarts; fails with divn, which has no restart input yet (pending divider_restart) |
| relock_down (us) | at most 1.5 | 1.036 | 0.912 | 0.924 | model | met in the model only, whose divider restarts; fails with divn, which has no restart input yet (pending divider_restart) |
| jitter (ps rms), at tt | at most 5 | 0.7462 | | | model, estimate | met |
| jitter_stretch (ps rms), at tt | at most 4 | 0.7462 | | | model, estimate | stretch, met |
| lock_tt, lock | locked (1) | 1 | 1 | 1 | loop, settle | met |
| count_tt, count (count errors) | 0 | 0 | 0 | 0 | loop, cycles | met |
| correction_tt, correction | right sign (1) | 1 | 1 | 1 | loop, cycles | met |
| spur (dBc) | at most -32 | -51.81 | -45.70 | -73.91 | loop, cycles | met |
| phase_error (ps), at ss | at most 8 | | 1.365 | | loop, cycles | met |
| phase_drift (ps), own row at ss | at most 4 | | 1.650 | | loop, cycles | met |
| power (mW), at tt | at most 32 | 1.580 | | | loop, cycles run plus corrector | met |
| duty (%), at ss | 47.5 to 52.5 | | 51.19 | | dcc, five seeds | met |
| logic_failures | 0 | 0 | | | logic, no corner | met |
| logic_cases | at least 6 | 10 | | | logic, no corner | met |
| logic_reset (unknown outputs) | 0 | 0 | | | logic, no corner | met |
| agreement (%) | at most 20 | 10.9 | 10.43 | 12.83 | loop, settle and model | met |
| tdc_mismatch (LSB), at ss | at most 0.1 | | not built | | | pending |
| flow_violations, flow_setup, flow_hold, flow_derate | | outside CI | | | flow (make flow) | pending |

The tdc bench's held, saturating and spectrum records and the loop bench's settling run now run under a 4 ps limit, with a sine pacer that holds the step under 2 ps from 40 ps before each input edge until both rings stop (doc/notes/tdc-simulation-cost.md, doc/notes/loop-simulation-cost.md). That takes about 30% of their Newton iterations off, and it brought the tdc bench's spectrum records back into the sign-off run, so shaping was judged at every corner for the first time. It missed at 14.28, 4.49 and 14.25 dB/decade (pending, tdc_shaping). On the slower machine of the later .ci/runs, CI did not end within its 120 minutes with them, so they run outside sign-off again (`make tdc-spectrum`), and no CI run judges shaping until a cheaper TDC cycle makes room for them. At ss the quantization error jumps by more than one LSB at times, which a first-order shaped error cannot do, so the residue is not carried whole there. Conversion is met, and linearity and range miss because the mean code's gain is about 4% off the step read from the free-running rings at tt (best line 2.83 against 2.946 ps) and +100 ps reads saturated at ss (pending, tdc_linearity). At ff the held records now run under the wide setting (Step limits below), which moved the +3 ps mean by 0.06 LSB and left the +8 ps mean 0.501 LSB off its line, so range reads 3 ps there against 8 before. The settling run locks at every corner (cycles 43, 41 and 66) and agreement reads 10.9, 10.43 and 12.83%. At ff it locks at cycle 66 against 56 in the 2 ps run of commit 73db282, since any change to the settling deck moves single codes and the loop then follows a slightly different path (doc/notes/loop-simulation-cost.md). The bandwidth at ss and ratio 14 reads 10.22 MHz, where the sampled-loop equations with the logic's own gains give 10.31 (pending, bandwidth). The planted fault that guards the bandwidth row can therefore catch nothing at present (pending, frac_leg_three_units).

Other figures of the same run.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| TDC trim word | 8 | 13 | 4 | tdc |
| TDC step from free-running rings (ps) | 2.946 | 2.930 | 2.978 | tdc |
| largest local-step spread (ps) | 0.224 | 0.361 | 0.341 | tdc |
| held lead, lead mode (LSB) | 7.375 | 10.0 | 5.375 | tdc |
| zero-input code less the lead (LSB) | 3.375 | 4.0 | 3.125 | tdc |
| step from ring-period mode, 4 windows (ps) | 2.950 | 3.167 | 3.014 | tdc |
| held errors' best line: step (ps), offset (LSB), largest residual (LSB) | 2.833, 3.398, 0.967 | 3.156, 2.945, 4.135 | 2.934, 3.078, 0.945 | tdc |
| tdc bench without the spectrum records: Newton iterations, a reference cycle | 744,095; 3,820 | 778,024; 3,994 | 699,761; 3,593 | tdc |
| DCO and clkbuf power at 6.0 GHz (mW) | 0.8737 | 0.5349 | 1.495 | dco |
| loop power, cycles run (mW) | 1.017 | 0.635 | 1.703 | loop |
| corrector and 100 fF spine, 6.0 GHz from outbuf (mW) | 0.564 | 0.5378 | 0.600 | loop |
| settling run: lock cycle | 43 | 41 | 66 | loop |
| settling run: CKV - REF over the 32 cycles before the step (ps) | -1.70 | -1.18 | -1.60 | loop |
| settling run, cycles run: Newton iterations a reference cycle | 4,322; 7,666 | 4,462; 7,231 | 4,263; 8,172 | loop |
| model: bandwidth at ratios 14, 24, 28 (MHz) | 9.38, 9.37, 8.81 | 10.22, 9.16, 8.00 | 8.25, 8.15, 8.22 | model |
| model: sampled-loop bandwidth at 14, 24, 28 (MHz) | 9.55, 9.23, 8.93 | 10.31, 9.20, 8.42 | 8.12, 7.93, 7.85 | model |
| model: trim word the logic found | 8 | 13 | 4 | model |
| jitter by source at tt: DCO, modulator, reference, TDC (ps rms) | 0.722, 0.129, 0.102, 0.093 | | | model |
| duty, five seeds at 40, 50 and 60% input (%) | | 49.12 to 51.19 | | dcc |
| devices: TDC, DCO and clkbuf, corrector, cycles run | 731, 95, 52, 1070 | | | tdc, dco, dcc, loop |

The logic bench ran its ten cases against rasvel_ctrl and failed no check (doc/logic.md). The ratio changes 14 to 28 and 28 to 14 are within 50 ppm 208 and 226 cycles after the write.

The jitter is an estimate from the DCO's simulated impulse sensitivity and BSIM-CMG's default device noise (the kit's cards carry no noise parameters), not a measured random jitter (doc/jitter.md).

![DCO tuning curves at tt](doc/img/dco_tuning_tt.png)

![Settling run at tt](doc/img/lock_tt.png)

![Phase noise by source at tt](doc/img/phase_noise_tt.png)

The tuning plot is drawn from the dco table at tt of the CI run of commit 59e9b3d (benches/plot_dco.py), whose dco figures this run repeats, and the lock plot from the settling run's table at tt of the CI run of commit 944e5bd (benches/plot_lock.py), which was not drawn again. The phase noise plot comes from a stand-alone run of benches/jitter.py at tt on the schematic (benches/plot_noise.py), with gains a little different from the model bench's, which gave 0.774 ps.

### Cost

CPU time of each bench in the .ci/run of commit e285519 (ngspice and Icarus runs included, as each bench prints it), on a machine with 8 cores and 8 simulator slots:

| Bench | tt | ss | ff |
|---|---|---|---|
| dco | 172 s | 226 s | 183 s |
| divider | 111 s | 119 s | 118 s |
| tdc | 3285 s | 3371 s | 3234 s |
| loop | 3541 s | 3594 s | 3598 s |
| model | 413 s | 219 s | 267 s |
| dcc (ss only) | | 359 s | |
| logic (no corner) | 12 s | | |

That .ci/run took 3,620 s (60 minutes) of wall time, the sign-off's benches 2,931 s of it and the planted faults 651 s, and .ci/run's total of the bench CPU times it read is 22,822 s. A bench's CPU time counts only the runs it made itself, so each block measurement shared between benches counts where it was first asked for: in this run the DCO and divider runs fell to the dco and divider benches and the TDC's trim and calibration to the tdc bench, and the loop bench's and the model bench's own block times read 0 s (38 s for the model bench at ff). CPU times move by up to 20% between runs of the same decks and grow with the machine's load; the Newton iterations, which do not, are the costs the plan counts in.

The tdc bench runs about 195 reference cycles a corner (trim, calibration, ring-period mode, eight held errors of 16 codes and six saturating errors of 4) at 3,593 to 3,994 iterations a cycle, 0.70 to 0.78 million iterations a corner. Its four spectrum records of 64 codes, about 0.76 million iterations more a corner, run outside sign-off (`make tdc-spectrum`, pending tdc_shaping). The loop bench's settling runs, 109 reference cycles each at 4,263 to 4,462 iterations a cycle, took 2,113 to 2,247 s of CPU each. The loop bench ended 43 to 45 minutes after the sign-off started, and the tdc bench, whose records are served last, 46 to 49 minutes after. The plan's budgets are 45 CPU-minutes a corner for the tdc and loop benches, 10 for the model bench and 50 minutes of wall time for CI on 8 cores. The model bench now keeps its budget (219 to 413 s a corner), since it reads its block measurements from the other benches; the others stand on the pending list (tdc_cost, loop_cost, ci_time). From the same CPU times, CI would take at least 95 minutes on 4 cores for the benches alone (22,822 s over 4), nearer two hours with the planted faults, and at least 3.2 hours on 2, past CI's hard limit of 120 minutes.

The .ci/run of commit 210bf1b, the last with the spectrum records in the sign-off run, took 4,622 s on a machine whose iterations cost about a fifth less CPU than this run's (tdc bench 1.69 to 1.84 million iterations and 6,046 to 6,387 s of CPU a corner, loop bench 3,573 to 3,719 s, 32,310 s for all benches). The .ci/runs of commits f0920d1 and 20ce9cc (clean clones, 8 cores, empty HOME), with the spectrum records still in, ran on a machine whose Newton iterations cost about twice the CPU of that run's (5.9 ms an iteration for a held TDC record run alone, 7.8 ms beside seven others), and neither ended: the tdc bench stopped at its 110 minutes at every corner, so no TDC row had a value, and CI took 7,710 and 7,444 s, past its 7,200. In the second, with the block measurements shared and the tdc bench's wide records, the other benches took 22,658 s of CPU against 26,159 in the first (dco 241, 347 and 260 s at tt, ss and ff, divider 182, 201 and 229 s, loop 6,795, 6,652 and 5,978 s, model 576, 299 and 354 s, dcc 522 s, logic 22 s), with the same figures, the planted faults 792 s against 1,050, and the tdc bench had 33 of its 54 held, saturating and spectrum records done when it stopped (pending ci_time).

### Simulator slots

Every ngspice and Icarus run of the sign-off, the planted faults' copies included, takes a slot of one pool for the whole machine (rasvel/slots.py): a lock file a slot in one folder outside the project, as many slots as the cores unless RASVEL_SLOTS says otherwise. Waiting runs are served by priority, then by how long they have waited. The loop bench's settling run and its cycles run's chain go first, since they set the sign-off's wall time, and the tdc bench's records go last, since each holds a slot for about ten minutes; every other run is in between. signoff starts every bench at once (`-j 64`), and the pool, not signoff, sets how many simulations run.

The pool has as many slots as the cores because of this benchmark (`make throughput`, benches/throughput.py): one held TDC record of three codes at tt (word 7, +30 ps held, 4 ps step limit, 722 devices) run as 1 to 16 copies at once, each its own ngspice and run folder, started together outside the pool, on a machine with 8 cores. It ran with the code of commit ee8a1cc on an otherwise idle machine; it is a benchmark, not a timed test.

| Copies at once | Newton iterations a second, whole machine | CPU time an iteration, each run | Wall time |
|---|---|---|---|
| 1 | 142 | 7.04 ms | 86 s |
| 2 | 266 | 6.86 to 7.52 ms | 92 s |
| 4 | 591 | 6.24 to 6.76 ms | 83 s |
| 8 | 1,047 | 6.25 to 7.63 ms | 93 s |
| 16 | 1,114 | 6.78 to 7.47 ms | 176 s |

Past one run a core the machine gains 6% and every run takes twice the wall time. Here the CPU time of an iteration did not grow with the load, unlike the plan's first measurement (Simulation cost), so a bench's CPU time read from a run with no more simulations than cores is a cost. Costs are counted in Newton iterations, which ngspice prints with `rusage` (rasvel/spice.py reads them).

### Block measurements shared between benches

The dco, loop and model benches all need the DCO's bands, the loop and model benches its fit, the divider, loop and model benches the divider's figures, the tdc, loop and model benches the TDC's trim from its free-running rings, and the tdc and loop benches its lead and zero-input calibration. In a sign-off run the first bench to ask runs each of these at its corner, at normal slot priority at least, and the others wait on a lock and read its result (rasvel/shared.py). The results lie under the run's own build folder, which signoff empties at the start of every run, under a key made of the corner and a hash of the model header, of the measured cells' subcircuits as the asking bench's own netlist holds them, and of every source the benches read, so the same decks are never run twice in one run and no result is read by a bench whose circuit or sources differ. Every bench that asks reads its own netlist for that key: in the .ci/run of commit 20ce9cc, before the key read it, the model bench at ss read all its blocks from the others and never read its netlist, so signoff took none of its figures there. A bench run alone with `signoff sim` measures for itself. A bench's CPU time counts the runs it made itself, so which bench carries a shared measurement's CPU time depends on which asked first; the total does not.

### Step limits

The tdc bench's trim, calibration and ring-period decks, the loop bench's TDC trim and cycles run, and the model bench's ring decks run at a 2 ps step limit, the limit from which halving moves a held TDC record's figure by less than 0.03 LSB and its mean conversion time by less than 10 ps at tt and ss (doc/tdc-accuracy.md, `make tdc-accuracy`; at ff it misses by 0.015 LSB, pending step_limit_check). The loop bench's settling run runs under a 4 ps limit with the pacer, which holds the step under 2 ps while the start paths and the rings run. The tdc bench's held, saturating and spectrum records run first under a 10 ps limit with the same pacer and a coarse one that holds the step near 4 ps from 40 ps before each REF or CKV fall until 1 ns after it, so that only the stretches where the whole TDC is still take longer steps (doc/notes/tdc-simulation-cost.md, Wide steps while the TDC is still). A record that stops with "timestep too small" runs again paced under 4 ps, then at 2 ps and 1.5 ps (at ff a stop at 2 ps ends the bench), and a paced settling run that stops runs again at 2 ps, whose stop fails the bench, since a repeat at a finer limit would not end within the loop bench's time. A cycles run or a 2 ps TDC deck that stops is repeated at 1.5 ps, never at a coarser limit. A TDC reference cycle costs 5,000 to 5,900 Newton iterations at 2 ps, 3,700 to 4,000 paced, and on the records that were run both ways 15 to 21% fewer under the wide setting (4% on a saturating record); the settings tried to cut it, none of which reached the plan's 1,500 at that accuracy, are in doc/notes/tdc-simulation-cost.md (`make tdc-cost`), and those for the loop decks in doc/notes/loop-simulation-cost.md (`make loop-cost`).

## Design

| Block | Ports | Design |
|---|---|---|
| dco | vdd_dco vss band[4:0] fine[62:0] frac out | three inverter stages of 96 fins at twice the minimum length, a dummy inverter on each stage as fixed load, five binary switched-capacitor bands, 63 thermometer fine loads and one more load toggled by the modulator |
| clkbuf | vdd_dco vss in out | two-inverter buffer, the ring's only load, driving both div2, the retime flop and outbuf |
| outbuf | vdd vss in out | two-inverter buffer from clkbuf to the corrector |
| dcc | vdd vss in en out | duty-cycle corrector: a current-starved inverter stage whose strengths follow an integrator of the RC averages of the spine and its complement, behind a latch-based clock gate that stops the spine low and holds the integrator while en (the logic's lock) is low (doc/dcc.md) |
| div2 | vdd vss ck out | TSPC divide-by-2, used for ckd2 and ckd4 |
| divn | vdd vss ck mod[3:0] out | TSPC loadable down-counter, modulus 7 to 14, reloading at terminal count |
| retime | vdd vss d ck q | TSPC flop on the DCO clock that turns div_out into CKV |
| tdc_calmux | vdd vss ref ckv cal[2:0] ref_o ckv_o, mode lines | input mux: normal, zero input (REF on both sides), lead mode (REF on both sides with the skew matched and REF forced first) and ring-period modes for either ring |
| tdc_arbiter | vdd vss ref ckv caught, mode lines, realign, en_s en_f, sampler clear, sign, sat, rl rlb | mutex, delayed starts routed by the winner, stop on the catch with the slow ring's stop delayed, first-edge and wrap flags, stop timer from REF, reset pulse and ring realignment |
| tdc_ring | vdd vss en enb trim[4:0] rl rlb ph[14:0] | gated 15-stage slvt ring, used twice. Bits 3 and 4 load every stage alike, bits 0 to 2 are spread by a placement search so every local step stays within 0.5 ps of the mean at every word. The slow ring carries every load |
| tdc_sampler | vdd vss phs phf clr clrb caught | flop that pulls the catch line when the fast node passes the slow one, cleared while the fast ring is stopped |
| tdc_counter | vdd vss cks ckf sel clr en_s en_f rlb count[2:0] ckq | 3-bit period counter of ring node 0, clocked by the slow ring or, in ring-period mode, by the ring under test. Its clock is held and latched once both ring enables are low, and realignment sets it |
| tdc | vdd vss ref ckv cal[2:0] trim[4:0] realign q0 phs[14:1] phf[14:0] count[2:0] sign sat | the TDC's blocks joined, with wire loads |
| rasvel_ctrl | see rtl/ and doc/logic.md | start-up sequencer, step trim in the ring-period modes, held lead and offset trim, band search on a ckd4 Gray counter, fine-gain measurement and gain scaling, frequency acquisition and change, TDC decode, PI loop filter with gear shifting and 1.5 cycles of latency, first-order delta-sigma modulator on five fractional fine bits clocked by ckd4, lock and loss of lock, register block |

The analog top is spice/rasvel_core.sp, which the loop bench's cycles run instantiates:

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V at tt, for everything except the ring |
| vdd_dco | supply | ring and clkbuf |
| ref | in | 250 MHz reference |
| band[4:0], fine[62:0], frac | in | DCO band, thermometer fine word and the modulator's bit |
| mod[3:0] | in | divn modulus, half the ratio |
| cal[2:0], trim[4:0], realign | in | TDC mode, fast-ring trim word and ring realignment |
| q0, phs[14:1], phf[14:0], count[2:0], sign, sat | out | TDC state for the decode (q0 is slow-ring node 0 as the counter saw it) |
| ckd4 | out | DCO/4, the modulator's clock |
| clk_out | out | DCO clock to the corrector and spine |

The TDC starts the slow ring on the leading edge and the fast ring on the lagging one, each through an equal six-inverter delay line, and the fast ring gains one step (3.0 ps after trim) a stage. The catch stops the fast ring at once and the slow ring a little later, so after every conversion the slow ring leads by the same lead of about seven steps plus the residue. The decode subtracts the lead, which the bench reads in lead mode (REF on both inputs with the skew matched) and the logic takes as a preset. A built-in skew of about 10 ps on the CKV side keeps REF first in lock, and the zero-input code is the code the loop locks to. A catch on the first fast edge, a leading ring more than half a ring ahead (wrap), or a stop by the timer from REF flags the code as saturated with the arbiter's sign. The logic then realigns both rings at the next reset and drops the next code.

The logic registers the TDC code at REF's falling edge and writes the DCO word at the next one, so the word changes 2 ns away from any measurement. The settling and cycles runs use rasvel_loop, the same loop core driven from preset codes, which the loop bench finds at each corner from the block benches. The start-up sequencer, trims, band search, gain scaling and frequency change of rasvel_ctrl are checked by the logic bench around a behavioural plant (doc/logic.md), and the closed-loop runs do not run them yet (pending list, part settle_sequencer).

The registers are listed in doc/logic.md. Every word to the circuits leaves from a flop on the inverted REF. The fine word is a 63-flop thermometer loaded from the loop filter's next word, the binary band changes only while the loop is open, and cal and trim change only between calibration steps, with the rings realigned and the codes around the change dropped.

## Closed-loop runs

A transistor run of the whole loop from a phase error to lock would take far longer than 30 minutes a corner, so two runs stand in for it, and every loop figure names its run:

- settle: the transistor TDC and retime flop with the logic in Icarus, around the Verilog-A DCO and divider fitted at the corner to the dco and divider benches, 96 reference cycles from a 30 ps phase error, then a 20 ps phase step (REF moved late) and 12 cycles more. The presets (band and fine word for 6.0 GHz, the TDC's trim word, lead and zero-input code, and the PI gains) come from the block benches at the same corner. Locked means the lock flag is asserted and held, the code error stays within 2 LSB and no code is dropped over the last 32 of the 96 cycles before the step.
- model: the same run with the TDC model (model/tdc_model.sv) in place of the transistor TDC, with the step, zero-input code and lead that the TDC trim measured. The agreement row is the largest gap between its response to the phase step and the settling run's over the 12 cycles after the step, each run taken against its own mean over the 8 cycles before it, as a share of the step.
- cycles: rasvel_core on transistors with the logic in Icarus, started in lock from the transistor DCO's own codes for 6.0 GHz. The codes are found to 0.3 MHz with short DCO runs and then corrected from the frequency of the run's own pre-roll and from the DCO's slow creep (doc/notes/dco-leg-creep.md). Three reference cycles prime the logic's reset synchronizer, the decode's dropped first code and the modulator (doc/notes/loop-modulator-start.md), and the next REF edges are placed on CKV at the TDC's pins, the phase that the zero-input code implies. Twelve cycles are then measured: the first six give the count, the static phase error, its drift and the spur, and a 20 ps phase step follows, after which six cycles give the correction and its sign.

Logic outputs that change during the cycles run (the modulator bit and the fine bits within six codes of the preset) reach the DCO through kit buffer cells. Bits held for the whole run come from the bridge through 1 kohm, about a kit buffer's drive.

## Model

The model bench (benches/model_bench.py) runs the dco and divider block benches and the TDC's free-running rings at its corner, side by side (in a sign-off run they are shared with the dco, divider and tdc benches, see Block measurements shared between benches), fits the Verilog-A DCO and divider to them, and runs rasvel_ctrl in Icarus around them in one ngspice run of about 8,200 reference cycles, so the trims, band search, fine-gain measurement and gain scaling are the logic's own. It gives the bandwidth and peaking at ratios 14, 24 and 28 from 80 ps phase steps, and the relocks from 14 to 28 and back at eight CKV phases spread over a reference period (doc/model.md). At tt it also runs the noise budget: the DCO's impulse sensitivity from charge kicks in a transient of the transistor ring, its device noise from .noise at bias points of the cycle, and the TDC, modulator and reference terms through the loop's transfer functions (doc/jitter.md). The kit's model cards carry no noise parameters, so BSIM-CMG's default noise sets the device terms, and the jitter is an estimate from simulated sensitivities, not a measured random jitter.

The logic also goes through the kit's stock OpenROAD flow (`make flow`, doc/flow.md). Its detailed routing takes over an hour on two cores, so it runs outside CI, and the flow rows stand on the pending list.

## Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and the named row must then fail.

| Fault | Where | Caught by |
|---|---|---|
| gain_ratio_inverted | rtl/gain_scale.sv scales the gains by the ratio the wrong way up | logic bench, logic_failures |
| dcc_complement_from_driver | spice/dcc.sp takes the complement's average from the driver node instead of the complement | dcc bench at ss, duty |
| frac_leg_three_units | spice/dco.sp draws the modulator's leg like a band leg, with a fine unit on each of the three stages, so the toggled bit carries three fine units; the fine-gain measurement counts at whole words and never sees it | model bench at tt, ss and ff, bandwidth |
| layout fault | not built: nothing analog is drawn, but the logic goes through the kit's OpenROAD flow to a routed layout that the flow rows judge, so the fourth fault is a slip in that flow (for example a setting that leaves the 5% derate out), caught by a flow row; it comes with the flow in CI (pending layout_flow_fault) | |

The three patches were each caught in the .ci/run of commit 06d94a0 (faults check, 1117 s). In the .ci/run of commit 944e5bd (faults check, 660 s) gain_ratio_inverted and dcc_complement_from_driver were caught, and frac_leg_three_units could catch nothing, since the bandwidth row it fails already failed without it (pending).

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine (`signoff help`). The project needs it: `signoff run signoff/rasvel.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in signoff/rasvel.limits.toml. Only SIGNOFF PASS on its last line is signed off. Until every row is met, the run ends SIGNOFF OPEN, and signoff/pending lists each unmet row and each part not built yet, with its reason.

## Getting started

On a fresh machine with the tools on the PATH (ngspice, OpenVAF, Icarus Verilog, signoff and the ASAP7 kit under PDK_ROOT), two commands do all the set-up themselves:

| Command | What it does |
|---|---|
| `make lock` | the main job: the loop bench at the typical corner (block benches, settling run and transistor cycles), then the plot of the settling run in doc/img/lock_tt.png |
| `make flow` | the logic through the kit's stock OpenROAD flow at the slow and fast corners, outside CI (doc/flow.md) |
| `make crossed` | the dco, divider and dcc benches once at the crossed corners (slow and cold, fast and hot at low supply, passives against transistors), outside CI, into doc/crossed-corners.md |
| `make check` | the tests: builds the Verilog-A models and the co-simulation images, runs the unit tests, then `signoff run` whole; .ci/run calls the same target |

Both create a Python virtual environment (.venv) with NumPy, SciPy, Matplotlib and pytest. .ci/run also prints the machine's cores, each bench's CPU time and the wall time. A single bench can be run while designing with `signoff sim signoff/rasvel.toml BENCH --corner tt`.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, tdc.sp joining the TDC's blocks and rasvel_core.sp joining the analog blocks |
| rtl/ | synthesisable SystemVerilog of the loop logic (top rasvel_ctrl) |
| va/ | Verilog-A DCO and divider of the behavioural loop |
| model/ | the behavioural loop and the settling run, with their co-simulation wrappers, and the logic bench's behavioural plant |
| benches/ | the dco, divider, tdc, loop, model, dcc and logic benches that signoff runs, the noise budget's simulations (jitter.py), the flow script and the plot scripts |
| flow/ | the OpenROAD flow's configuration, constraints and timing script |
| rasvel/ | ngspice runs, the measurement code (edges, TIE, spur, phase, counts, TDC statistics, spectrum slope, duty, relock, closed-loop response) and the noise budget |
| tests/ | unit tests of the measurement code, the tdc bench's timing and the logic, with their inputs in tests/cases/ |
| doc/ | design review table, design notes and plots |
