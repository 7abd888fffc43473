# Rasvel datasheet

Rasvel is a per-tile clock generator for an ASAP7 many-core accelerator. It is an all-digital PLL that multiplies a 250 MHz reference by an even ratio from 14 to 28, which gives 3.5 to 7.0 GHz in 500 MHz steps (6.0 GHz at ratio 24), and drives the tile's 100 fF clock spine through a duty-cycle corrector. It is designed for tiles that retune often for voltage and frequency scaling.

The phase detector is a vernier gated-ring-oscillator TDC. Its step is the delay difference between a slow and a fast gated ring, trimmed to 3.0 ps by a 5-bit word on the fast ring's switched loads. The rings hold their phase between conversions, so the quantization error is first-order noise-shaped. A three-stage inverter ring with five binary capacitor bands and a 63-unit thermometer fine array is the DCO. A TSPC divide-by-2 and a TSPC loadable down-counter (modulus 7 to 14) divide it, and a DCO-clocked flop retimes the divided clock into CKV. The loop logic is synthesisable SystemVerilog clocked by the inverted reference.

This is a pre-layout design. Everything analog is hand-written SPICE on the asap7 predictive 0.7 V FinFET models with ideal passives, and the logic has been through the kit's stock OpenROAD flow up to global routing. Nothing analog is drawn.

| Condition | Range |
|---|---|
| supply (vdd, vdd_dco) | 0.665 to 0.735 V, 0.70 V typical |
| temperature | -40 to 125 °C |
| corners | tt at 0.70 V and 25 °C, ss at 0.665 V and 125 °C, ff at 0.735 V and -40 °C |
| passives | ideal, ±20% spread with the corner (1.2 at ss, 0.8 at ff) |
| wire load | 0.15 fF on every local net |
| mismatch | 15 mV sigma threshold offset, fixed seeds |
| reference | 250 MHz |

## Block diagram

```
              trim, cal, realign
          ┌───────────────────────────────┐
          ▼                               │
 ref ───► TDC ──code──► rasvel_ctrl ──────┴── band, fine, frac ──► DCO ring
          ▲                ▲   │   ▲                                  │
         ckv          ckd4 │   │   └── register bus                   ▼
          │                │   ▼ mod                                clkbuf
        retime ◄─div_out───┼── divn ◄──── ckd2 ──┬── div2 ◄───────────┤
          ▲                │                     │                    │
          │                └──────── div2 ◄──────┘                    │
          │                                                           │
          └──────────────────────────── ck ───────────────────────────┤
                                                                      ▼
                                         spine (100 fF) ◄── dcc ◄── outbuf
                                                             ▲
                                                          en (lock)
```

The analog blocks are joined in the subcircuit rasvel_core. The corrector (dcc) sits outside it, between outbuf and the spine, and its enable is the logic's lock output.

## Pins

### rasvel_core

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V typical, every block except the ring |
| vdd_dco | supply | DCO ring and clkbuf, at vdd in every run so far |
| ref | in | 250 MHz reference |
| band[4:0] | in | DCO band, binary. A higher band adds capacitance and is slower |
| fine[62:0] | in | DCO fine word, thermometer |
| frac | in | one extra fine load, toggled by the delta-sigma modulator |
| mod[3:0] | in | divn modulus, half the ratio |
| cal[2:0] | in | TDC mode (normal, zero input, lead, slow-ring period, fast-ring period) |
| trim[4:0] | in | TDC step trim word |
| realign | in | ring realignment at the next reset pulse |
| q0, phs[14:1], phf[14:0] | out | held ring levels of the slow and fast rings (q0 is slow-ring node 0 as the counter saw it) |
| count[2:0] | out | slow-ring lap count |
| sign, sat | out | arbiter's sign and the saturation flag |
| ckd4 | out | DCO/4, clock of the modulator and the band-search counter |
| clk_out | out | DCO clock to the corrector |

### rasvel_ctrl

| Pin | Direction | Function |
|---|---|---|
| clk | in | REF inverted |
| rst_n | in | reset, asynchronous assertion, active low |
| ckd4 | in | DCO/4 |
| ph_s[14:0] | in | slow ring levels, ph_s[0] from q0 |
| ph_f[14:0] | in | fast ring levels |
| count[2:0], sign, sat | in | lap count, sign and saturation flag of the TDC |
| reg_write | in | register write strobe, sampled on clk |
| reg_addr[2:0] | in | register address |
| reg_wdata[31:0] | in | write data |
| reg_rdata[31:0] | out | read data, combinational from reg_addr |
| band[4:0], fine[62:0], frac | out | DCO word |
| mod[3:0] | out | divn modulus |
| trim[4:0], cal[2:0], realign | out | TDC trim, mode and realignment |
| div_restart | out | high for one cycle to restart the divider from the next REF edge |
| lock | out | lock flag, also the corrector's enable |

Every output leaves from a flop on clk, so the words change 2 ns away from any REF rise. frac leaves from the modulator's flop on ckd4. Note that divn has no restart input yet, so div_restart acts on the behavioural divider of the model only, and so the chip cannot yet relock within 1.5 µs.

### dcc

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | corrector supply and ground |
| in | in | clock from outbuf |
| en | in | spine enable (lock), asynchronous to in |
| out | out | clock spine, 100 fF |

## Registers

The register port is 32 bits wide. A write is taken at clk with reg_write high, and reg_rdata follows reg_addr without a clock.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0 | CTRL | read, write | [4:0] ratio (reset 24), [8] enable (reset 0) |
| 1 | STATUS | read | [0] lock, [1] loss_of_lock, [2] cal_fail, [3] bad_write, [7:4] sequencer state |
| 2 | BAND | read, write | [4:0] band in use (read) or override band (write), [8] override |
| 3 | FINE | read, write | [10:0] fine word in use (read) or override word (write), 6 integer and 5 fraction bits, [16] override |
| 4 | TDC | read | [4:0] step trim word, [11:8] held lead in steps, [30:16] offset code in 1/32 LSB, signed |
| 5 | GAIN | read | [11:0] fine gain at start-up (61.04 kHz per fine LSB a unit), [21:12] kp in 2^-10, [31:22] ki in 2^-14 fine LSB per code LSB |

A CTRL write with an odd ratio or one outside 14 to 28 is refused whole and sets bad_write. An accepted CTRL write clears loss_of_lock and bad_write. The sequencer states are listed in Loop logic, section Registers.

## Operation

### Start-up

After reset the loop is parked (lock low, spine gated) until CTRL is written with enable set. The sequencer then runs:

1. Step trim. The slow and fast ring periods are read in the ring-period modes, and the trim word nearest a 3.0 ps step is found by bisection. cal_fail is set unless the step is within 3% of 3.0 ps.
2. Held lead. In lead mode the TDC reads its own lead, rounded to whole steps.
3. Offset trim. In zero-input mode the mean code gives the offset that the loop locks to.
4. Band search. ckd4 edges are counted against N/4 a reference cycle, bisecting all 32 bands at mid fine.
5. Fine gain. Two 512-cycle counts at fine 16 and 48 give the fine gain and the fine word for the ratio. The PI gains are scaled by the measured gain.
6. Frequency acquisition on 64-cycle ckd4 counts.
7. Divider restart from a REF edge, then phase acquisition in the wide gear and the nominal gear.

With the logic bench's behavioural plant a cold start locks 1592 to 1676 reference cycles (6.4 to 6.7 µs) after the write. These lock times need the divider restart. divn has no restart input yet, and without it a relock misses 1.5 µs and a cold start can end in cal_fail. The start-up sequence has run on the logic bench and in the model bench, but not in the transistor closed-loop runs, which start from preset codes.

### Lock and loss of lock

Lock is asserted after 32 codes within 2 LSB of the target. The loop drops lock when the TDC saturates for 4 cycles or the fine word sits at a rail for 8. A rail steps the band by one towards it and acquires frequency again. A saturation loss restarts the divider from the last word held in lock. After four restarts without lock a new band search is made, and after three such searches cal_fail is set and the loop stays in FAILED until CTRL is written with enable set. loss_of_lock is set when lock drops while it was asserted.

### Ratio change

A CTRL write of a new valid ratio while enabled clears lock at the write, loads the new modulus (taken by divn at its next reload), rescales the PI gains and relocks from a band search that starts from the band stored for the ratio, or from bands bounding it. The trims and the fine gain are kept. In the logic bench the changes 14 to 28 and 28 to 14 are within 50 ppm 219 and 231 reference cycles after the write, and the model's relock times are in the performance table.

Writing enable 0 parks the loop and keeps the trims, the gain and the stored bands. A BAND override write relocks in the same way. A FINE override opens the loop with lock low, and the loop relocks as after a ratio change when the override is cleared.

### Spine gating

The corrector gates the spine with a latch-based clock gate on en (lock). The latch is transparent while in is low, so a change of en while in is high waits for the next low phase and the spine never carries a shortened pulse. While en is low the spine stays low and the integrator and both RC averages are held, so the duty is right from the first pulse after lock. This holds after a hold. At the first enable after power-up the integrator starts from its power-up level, and the first spine cycles are far from 50% duty (this case fails). In the dcc bench at tt and ss the duty was back within 47.5 to 52.5% no later than the fourth cycle after the enable, for holds of 30 cycles. At two crossed corners (slow and cold, and fast and hot at low supply) it took 6 and 5 cycles (note Duty after the enable at the crossed corners). A hold as long as a relock (1.5 µs) was not simulated. By the measured drift of vctl (1.8 mV/µs at ss) it would cost about 0.6% of duty for the first cycles (Duty-cycle corrector, section Limits).

## Performance

Every figure below names its run. The rows are the specification's, with the project's own rows retime_margin and phase_drift. Rows not met or not measured stand on the pending list of the sign-off configuration, whose reasons are repeated here in short.

| Run | What was run |
|---|---|
| CI | `.ci/run` of commit e285519 on a clean clone, judged by signoff (schematic, or the model where the Source column says so) |
| CI of commit 210bf1b | the earlier `.ci/run` of commit 210bf1b, the last that ran the tdc bench's spectrum records |
| jitter | stand-alone run of benches/jitter.py at tt, schematic DCO with its loads, outside sign-off (plot only) |
| flow | the flow script stopped after global routing, estimated parasitics, outside CI |

The loop figures come from two runs that together stand in for one transistor run from a phase error to lock. The settling run has the transistor TDC and retime flop with the logic, around a behavioural DCO and divider fitted at the corner, for 96 cycles from a 30 ps phase error and 12 more after a 20 ps phase step. A model run repeats it with the TDC model in place of the transistor TDC, for the agreement row. The cycles run has rasvel_core all on transistors, started in lock, for three priming and twelve measured reference cycles with a 20 ps phase step after the sixth.

| Row | Limit | tt | ss | ff | Worst margin | Source | Run |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.5 | 1.794 | 0.9992 | 3.33 | 0.17 GHz (ff) | schematic, dco bench | CI |
| range_high (GHz) | at least 7.0 | 10.42 | 7.547 | 13.99 | 0.547 GHz (ss) | schematic, dco bench | CI |
| band_overlap (%) | at least 10 | 17.29 | 17.74 | 15.14 | 5.14 points (ff) | schematic, dco bench | CI |
| divider_fmax (GHz) | at least 7.7 | 27.5 | 19.5 | 35.5 | 11.8 GHz (ss) | schematic, divider bench | CI |
| retime_margin (ps) | at least 10 | 56.94 | 39.59 | 42.93 | 29.6 ps (ss) | schematic, divider bench | CI |
| spur (dBc) | at most -32 | -51.81 | -45.70 | -73.91 | 13.70 dB (ss) | schematic, loop bench, cycles | CI |
| phase_error (ps), at ss | at most 8 | 0.004 | 1.365 | 0.186 | 6.64 ps (ss) | schematic, loop bench, cycles | CI |
| phase_drift (ps), at ss | at most 4 | 0.647 | 1.650 | 0.021 | 2.35 ps (ss) | schematic, loop bench, cycles | CI |
| lock | locked | 1 (cycle 43) | 1 (cycle 41) | 1 (cycle 66) | met | schematic TDC, behavioural DCO, loop bench, settling | CI |
| count (errors) | 0 | 0 | 0 | 0 | met | schematic, loop bench, cycles | CI |
| correction | right sign | 1 | 1 | 1 | met | schematic, loop bench, cycles | CI |
| power (mW), at tt | at most 32 | 1.580 | 1.173 | 2.303 | 30.4 mW | schematic, loop bench cycles run plus corrector | CI |
| duty (%), at ss | 47.5 to 52.5 | | 51.19 | | 1.31 points (ss) | schematic, dcc bench, 5 seeds | CI |
| bandwidth (MHz) | 6 to 10 | 9.379 | 10.22 | 8.250 | missed by 0.22 MHz (ss) | model | CI |
| peaking (dB) | at most 2 | 1.013 | 1.055 | 0.9785 | 0.94 dB (ss) | model | CI |
| relock_up (µs) | at most 1.5 | 0.78 | 0.988 | 0.848 | 0.51 µs (ss), met in the model only, whose divider restarts; fails with divn, which has no restart input yet (pending divider_restart) | model | CI |
| relock_down (µs) | at most 1.5 | 1.036 | 0.912 | 0.924 | 0.46 µs (tt), met in the model only, whose divider restarts; fails with divn, which has no restart input yet (pending divider_restart) | model | CI |
| jitter (ps rms), at tt | at most 5 | 0.7462 | | | 4.25 ps | estimate, model loop with schematic DCO sensitivity and .noise | CI |
| jitter_stretch (ps rms), at tt | at most 4 | 0.7462 | | | 3.25 ps | estimate, as above | CI |
| agreement (%) | at most 20 | 10.9 | 10.43 | 12.83 | 7.17 points (ff) | model against settling run, loop bench | CI |
| tdc_linearity (LSB) | at most 0.1 | 1.484 | 7.627 | 1.192 | missed by 7.53 LSB (ss) | schematic, tdc bench | CI |
| tdc_range (ps) | at least 100 | 3 | 8 | 3 | missed by 97 ps (tt and ff) | schematic, tdc bench | CI |
| tdc_shaping (dB/decade) | 17 to 23 | 14.28 | 4.494 | 14.25 | missed by 12.5 dB/decade (ss) | schematic, tdc bench spectrum records, now outside CI (make tdc-spectrum) | CI of commit 210bf1b |
| tdc_conversion (ns) | at most 2.0 | 1.589 | 1.875 | 1.236 | 0.125 ns (ss) | schematic, tdc bench | CI |
| tdc_mismatch (LSB), at ss | at most 0.1 | | not measured | | | bench not built | |
| tdc_step (ps), stretch at ss | at most 2 | | 2.930 | | missed by 0.93 ps | schematic, tdc bench | CI |
| logic_failures | 0 | 0 | | | met | logic bench | CI |
| logic_cases | at least 6 | 10 | | | 4 cases | logic bench | CI |
| logic_reset (unknown outputs) | 0 | 0 | | | met | Icarus reset test | CI |
| flow_violations | 0 | not measured | | | | OpenROAD flow | flow |
| flow_setup (ns), slow and fast | at least 0 | -1.404 (slow), -0.560 (fast) | | | missed by 1.404 ns | OpenROAD flow, after global routing | flow |
| flow_hold (ns), slow and fast | at least 0 | 0.060 (slow), 0.022 (fast) | | | 0.022 ns, not routed | OpenROAD flow, after global routing | flow |
| flow_derate (%) | at least 5 | 5 | | | met | flow constraints | flow |

Rows judged at one corner hold the other corners' figures for reference only. With the mutex and ring changes of doc/notes/tdc-timestep-ff.md and the counter hold of doc/notes/tdc-lap-miscount.md in the TDC, the settling run runs through and the loop rows are judged at every corner.

### Notes on the rows

- bandwidth. Missed at ss, where ratio 14 reads 10.22 MHz and the sampled-loop equations with the logic's own gains give 10.31 MHz, so the loop's gains are too high there. The logic's trim found word 13 at ss with the TDC as landed, against 12 before, when that ratio read 9.42 MHz. Every other ratio and corner reads 8.0 to 9.4 MHz. Before the modulator took the fine fraction with the integer, the model read 11.45 MHz at tt (doc/notes/logic-fraction-lag.md).
- tdc_linearity, tdc_range, tdc_shaping, tdc_conversion. The tdc bench holds eight errors from -100 to +100 ps for 16 codes each. The mean codes follow a line whose step is 2.83 ps at tt against 2.946 ps from the free-running rings (3.15 against 2.930 at ss, 2.93 against 2.978 at ff), and leave it by up to 0.97 LSB at tt, so linearity and range miss. At ss a +100 ps error catches after the stop timer and reads saturated, which sets the 7.63 LSB there. Four dithered records of 64 codes read 14.28, 4.49 and 14.25 dB/decade in the CI run of commit 210bf1b; they now run outside CI on its time (make tdc-spectrum). At ss the quantization error jumps by more than one LSB at times, which a first-order shaped error cannot do, so the residue is not carried whole from one conversion to the next there. The longest conversion is 1.88 ns at ss.
- tdc_mismatch. The five-seed bench at ss is not built yet.
- tdc_step (stretch). The step trimmed from the free-running rings is 2.930 ps at ss, close to the design's 3.0 ps target and above the 2 ps stretch.
- jitter. Met at 0.746 ps, from the model bench's noise budget at tt with the logic's own gains at ratio 24. It is an estimate from the DCO's simulated impulse sensitivity and BSIM-CMG's default device noise, since the kit's model cards carry no noise parameters, and not a measured random jitter (Jitter estimate).
- agreement. The largest gap between the settling run's and the model's responses to the same 20 ps phase step, over the 12 cycles after it, is 10.9% of the step at tt, 10.43% at ss and 12.83% at ff.
- power. Met at 1.580 mW at tt: the loop bench's cycles run (1.016 mW, every analog block of rasvel_core and the kit buffers that drive the changing DCO bits) plus its own run of the corrector and spine driven by outbuf (0.564 mW). The logic's power is not included.
- duty. Met at 51.19% at ss over five seeds. At the four crossed corners the corrector reads 47.78 to 48.95% at its worst case, inside the row (doc/crossed-corners.md).
- flow_violations, flow_setup, flow_hold. The detailed routing of about 18,300 cells did not end within 71 minutes on 2 cores, so the flow is not in CI and no routed figure has been read. Setup fails in the RTL itself: the TDC decode lies between the code inputs, valid 1.8 ns after REF rises, and the code flop at REF's fall (Logic through the stock flow, section Failing paths).

## Power

Supply power at 6.0 GHz, at each corner's supply.

| Block | tt (mW) | ss (mW) | ff (mW) | Run |
|---|---|---|---|---|
| DCO and clkbuf (vdd_dco) | 0.8737 | 0.5349 | 1.495 | dco bench, CI |
| rasvel_core, every analog block, with the kit buffers of the changing DCO bits | 1.017 | 0.635 | 1.703 | loop bench, cycles run, CI |
| TDC, dividers, retime, outbuf and those buffers (by difference of the two rows above) | 0.144 | 0.100 | 0.208 | as above |
| corrector and 100 fF spine | 0.564 | 0.5378 | 0.600 | loop bench's corrector run, CI |
| logic | not estimated | | | |
| total without the logic | 1.581 | 1.173 | 2.303 | rasvel_core plus corrector (cycles_power_mw) |

The corrector and spine draw 0.320 mW at 3.5 GHz and 0.600 to 0.611 mW at 7.0 GHz (dcc bench cases without mismatch, outside sign-off). The logic's power has not been estimated, because the flow has not been routed and no power analysis was run.

## Area

Nothing analog is drawn on this kit, so the analog area is an estimate from the netlists. The table below was made by benches/area.py from spice/*.sp, which counts each block's transistors, fins and gate lengths through its subcircuits. The method:

- Each transistor is folded into fingers of at most 8 fins. Its height is its fins per finger at the 27 nm fin pitch, and its width is one 54 nm contacted gate pitch per finger plus one for a diffusion break. A gate longer than the kit's 21 nm widens its pitch by the extra length. The table gives the mean gate length weighted by fins.
- The transistor area is doubled as an allowance for wells, taps, n-to-p spacing and local routing.
- The ideal capacitors are taken as metal finger capacitors at an assumed 2 fF/µm², at their nominal values. The wire loads on every net are routing and are not counted.
- The resistors (the corrector's only) are taken at an assumed 10 kohm/µm².

| Block | Instances | Devices | Fins | Mean length (nm) | Longest (nm) | Transistors (um2) | Capacitors (fF) | Capacitors (um2) | Resistors (kohm) | Estimate (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| dco | 1 | 91 | 3124 | 32 | 42 | 5.93 | 795.9 | 397.93 | 0 | 409.8 |
| clkbuf | 1 | 4 | 64 | 21 | 21 | 0.14 | 0.0 | 0.00 | 0 | 0.3 |
| div2 | 2 | 26 | 50 | 21 | 21 | 0.15 | 0.0 | 0.00 | 0 | 0.3 |
| divn | 1 | 143 | 245 | 21 | 21 | 0.71 | 0.0 | 0.00 | 0 | 1.4 |
| retime | 1 | 11 | 23 | 21 | 21 | 0.07 | 0.0 | 0.00 | 0 | 0.1 |
| outbuf | 1 | 4 | 48 | 21 | 21 | 0.10 | 0.0 | 0.00 | 0 | 0.2 |
| tdc | 1 | 731 | 1623 | 35 | 1700 | 5.82 | 9.8 | 4.88 | 0 | 16.5 |
| dcc | 1 | 52 | 2499 | 21 | 42 | 3.96 | 240.0 | 120.00 | 118 | 139.7 |
| total |  | 1062 | 7676 | 28 | 1700 | 16.89 | 1045.6 | 522.81 | 118 | 568.4 |

Most of the analog estimate is capacitor area, from the DCO's band capacitors (756 fF) and the corrector's integrator and averaging capacitors (240 fF). The capacitor area goes inversely with the assumed density, so at 1 fF/µm² the analog total would be about 1,090 µm².

The logic (rasvel_ctrl) is 18,319 standard cells of 2,117.6 µm² after global routing in the kit's stock OpenROAD flow, without fill, decap and tap cells. This is not a finished route, because the detailed router had 250 violations left after its third pass when it was stopped. At the flow's 45% core utilization the logic's core region is about 4,700 µm².

| Part | Area (µm²) | Source |
|---|---|---|
| analog blocks | 568.4 | estimate, benches/area.py |
| logic, standard cells | 2,117.6 | OpenROAD flow after global routing |
| total | 2,686 | |

## Plots

![DCO tuning curves at tt](img/dco_tuning_tt.png)

DCO tuning curves at tt, every band with the fine array empty and full (dco bench, schematic, CI run of commit 59e9b3d, whose dco figures commit 7448126 repeats).

![Settling run at tt](img/lock_tt.png)

Settling run at tt from a 30 ps phase error to lock, then a 20 ps phase step at cycle 96 (loop bench, schematic TDC with the behavioural DCO and divider, CI run of commit 06d94a0).

![Phase noise by source at tt](img/phase_noise_tt.png)

Phase noise at 6.0 GHz by source at tt, with the integration band in grey (jitter run, an estimate).

There is no plot of the TDC code spectrum yet.
