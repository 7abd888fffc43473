# Loop logic

The logic in rtl/ is synthesisable SystemVerilog with one top, rasvel_ctrl, clocked by the inverted REF. It trims the TDC, finds the band and fine word for the ratio, measures the fine gain and scales the PI gains by it, acquires frequency and then phase, and reports lock. The PI loop itself is the one the loop bench verifies on transistors: the TDC decode (tdc_decode), the loop filter (loop_filter), the modulator (dsm) and the lock detector (lock_detect). The code is registered at REF's falling edge and the DCO word at the next one, so the loop latency stays 1.5 reference cycles. rasvel_loop is the same loop core driven from preset codes, and the settle and cycles runs use it through model/settle_cosim.sv and model/loop_cosim.sv.

| Module | Role |
|---|---|
| rasvel_ctrl | top: decode, loop filter, lock detector, modulator, TDC mode control and output registers |
| sequencer | start-up and relock states, held words, lead, offset, cal_fail |
| registers | register block |
| trim_search | step trim from ring-period windows |
| ring_position | held ring position from node levels and lap count |
| code_mean | sum of the codes in lead mode or zero-input mode |
| gray_counter | ckd4 Gray counter, two-flop synchronizer into the REF domain, 16-bit extension |
| window_counter | ckd4 edges over a window of REF cycles after a word change |
| bracket_search | bisection of a 5-bit code, with guessed bounds that are checked and widened |
| band_search | band search at mid fine and choice of the nearer bracketing band |
| band_memory | band stored for each ratio and the start bracket of a later search |
| fine_gain | fine gain and fine word for the ratio from two long counts |
| gain_scale | fine gain estimated for the ratio, PI gains |
| frequency_lock | frequency acquisition on ckd4 counts, band step at a fine rail |
| divider | restoring divider, one bit a cycle |
| rasvel_loop | loop core from preset codes, for the co-simulation runs only |

## Registers

The port is 32 bits wide. A write is taken at clk with reg_write high, and reg_rdata follows reg_addr without a clock.

| Address | Name | Fields |
|---|---|---|
| 0 | CTRL | [4:0] ratio (reset 24), [8] enable (reset 0) |
| 1 | STATUS, read only | [0] lock, [1] loss_of_lock, [2] cal_fail, [3] bad_write, [7:4] sequencer state |
| 2 | BAND | [4:0] band in use when read, override band when written, [8] override |
| 3 | FINE | [10:0] fine word in use when read (6 integer and 5 fraction bits), override word when written, [16] override |
| 4 | TDC, read only | [4:0] step trim word, [11:8] held lead in steps, [30:16] offset code in 1/32 LSB, signed |
| 5 | GAIN, read only | [11:0] fine gain measured at start-up, [21:12] kp in 2^-10, [31:22] ki in 2^-14 fine LSB per code LSB |

A CTRL write whose ratio is not even and within 14 to 28 is refused whole. It changes nothing and sets bad_write. An accepted CTRL write clears loss_of_lock and bad_write. loss_of_lock is set when lock drops while it was asserted. cal_fail holds until CTRL is written with enable set. mod follows CTRL.ratio/2 one edge after the write, and the divider takes it at its next reload.

The fine gain in GAIN is the count of ckd4 edges gained over 512 reference cycles when the fine word falls by 32 LSB, so one unit is 61.04 kHz per fine LSB. kp and ki are the nominal gains for the ratio in use.

| State | Code | Meaning |
|---|---|---|
| PARKED | 0 | enable low, loop held, lock low |
| STEP_TRIM | 1 | step trim in the ring-period modes |
| LEAD | 2 | held lead in lead mode |
| OFFSET | 3 | offset code in zero-input mode |
| BAND_SEARCH | 4 | band search |
| FINE_GAIN | 5 | fine-gain measurement, start-up only |
| FREQUENCY | 6 | frequency acquisition |
| RESTART | 7 | divider restart from a REF edge |
| PHASE_WIDE | 8 | phase acquisition in the wide gear |
| PHASE_NOMINAL | 9 | nominal gear, waiting for lock |
| LOCKED | 10 | lock asserted |
| RETUNE | 11 | one cycle after a ratio change or a BAND override write |
| OPEN | 12 | FINE override set, loop open |
| FAILED | 15 | cal_fail, lock never asserted |

## Start-up

After reset the loop is parked until CTRL is written with enable set. The sequence then runs in the order below. With the logic bench's plant at tt it reaches lock about 1580 reference cycles (6.3 µs) after the write.

- Step trim. The slow ring's advance over 32 REF high windows is read once in slow-ring period mode, and the fast ring's for each trial word in fast-ring period mode. Each reading takes 35 cycles: the mode or word reaches the TDC one edge after the request with a realignment, the first window is dropped, and 32 windows are summed as count and held phase. With A the summed advance in positions, step = 64000 ps (1/A_slow - 1/A_fast), and the logic compares 64000 (A_fast - A_slow) with 3 A_slow A_fast, so no division is needed. The word is found by bisection (five or six words), the nearer of the two words that bracket 3.0 ps is kept, and cal_fail is set unless its step is within 3% of 3.0 ps. A target beyond either end word fails the same test.
- Held lead. Lead mode, 16 codes after the two dropped at the mode change, decoded with no lead, rounded to whole steps. A saturated or negative code, or a lead over 15 steps, sets cal_fail.
- Offset trim. Zero-input mode, 32 codes after the two dropped, decoded with the held lead. Their sum is the offset code in 1/32 LSB, the target the loop locks to.
- Band search. Described below. At start-up nothing is stored, so the bisection covers all 32 bands.
- Fine gain. Two 512-cycle counts in the band found, at fine 16 and fine 48. Their difference is the fine gain, and with the period linear in the fine word the word for the ratio is 16 + 32 (C16 - Ct) C48 / (Ct (C16 - C48)), with Ct = 128 N. A word beyond the array steps the band towards it before frequency acquisition.
- Divider restart and phase lock, as in a relock.

Ring-period modes run the counted ring through REF's high window and stop it as REF falls, where clk samples. The logic therefore captures the held levels and count at REF's rise (clk falling) in these modes, 2 ns after the window ends and before the next one starts. In fast-ring period mode the levels are {ph_f[14:1], ph_s[0]}, since q0 is node 0 of the counted ring. Every change of cal or trim realigns the rings, and the code converted across the change and the next one are dropped.

## Band search and frequency acquisition

A band bit adds capacitance, so a higher band is a slower DCO. The search counts ckd4 edges in the REF domain, with a target of N/4 edges a reference cycle, and every count starts once the new word has reached the DCO (three cycles of overhead).

- Trials are 8-cycle counts at fine 32. The bisection keeps the highest band found at or above the target and the lowest band found below it.
- A band stored for the ratio starts the search one band either side of it, and two trials usually settle it. With no band stored for the ratio, the nearest stored ratios above and below bound the search. Such bounds are guesses and are measured before the search ends, and a wrong one is widened by a doubling stride.
- The last count is 32 cycles at the bracketing band that the 8-cycle counts put nearer the target. It is kept unless the other band's 8-cycle count, scaled by 4, is nearer still.
- When the bisection ends beyond band 0 or band 31, the end band is counted at its fine rail (fine 0 or fine 63.97), and cal_fail is set if the count is still off.
- The band in use at lock is stored for the ratio.

Frequency acquisition starts from the search's 32-cycle count. With the fine gain estimated for the ratio as K_cal (N/N_cal)², a count d edges high over W cycles asks for d × 2^19 / (W × gain) more fine in 1/32 LSB. A 64-cycle count then corrects the word, and it is repeated (up to three counts a band) while it is more than 3 edges off. A word beyond the array steps the band towards it and re-centres the fine word, at most twice before a new band search.

## Phase acquisition, gears and lock

- The divider is restarted from a REF edge (div_restart high for one cycle) and the rings are realigned in the same cycle, so phase acquisition starts within about a DCO period. The two codes across the restart are dropped, and the loop filter starts from the acquired word.
- The PI gains are kp = 396.9 N / gain_N and ki = 118.5 N / gain_N (kp in 2^-10, ki in 2^-14), with gain_N the fine gain estimated for the ratio. They give 8 MHz and a damping of 1.3 with 1.5 cycles of latency at the trimmed 3.0 ps step, and scale as N_cal/N for the same band law.
- The wide gear uses twice kp and four times ki (about 22 MHz, 1.3 dB of peaking in the model's sampled loop). It shifts to the nominal gear after 8 consecutive codes within 2 LSB of the target, or after 128 cycles.
- A saturated code reaches the loop filter at 40 LSB with its sign rather than at full scale, so a restart that begins out of range does not kick the fine word to a rail.
- Lock is asserted by lock_detect after 32 codes within 2 LSB. A saturated TDC for 4 cycles or the fine word at a rail for 8 is a loss. A rail steps the band by one towards it, re-centres the fine word and acquires frequency again. A saturation loss in lock restarts the divider from the last word held in lock, and during acquisition it acquires frequency again. Four restarts without lock start a new band search, and after three such searches the next one is not made and cal_fail is set.

| Phase of a relock | Cycles | Budget |
|---|---|---|
| band search from a band stored for the ratio | about 65 | 100 |
| band search with no band stored for the ratio | 90 to 105 | 100 |
| frequency acquisition, one 64-cycle count | 70 | 50 |
| divider restart | 3 | |
| wide gear to the shift | about 20 to 90 | 150 with the nominal gear |
| nominal gear to lock | about 50 | |

## Frequency change and overrides

A CTRL write with a new valid ratio while enabled clears lock at the write, loads the new modulus, rescales the gains and relocks from a band search that starts from the stored or bounding bands. Writing enable 0 parks the loop and keeps the trims, the gain and the stored bands, and writing enable 1 again runs the whole start-up.

A BAND write that sets or clears the override, or changes the band under it, relocks in the same way. While the override is set the search only counts that band, and a rail does not step it. FINE override opens the loop: the DCO gets the written word and lock is low until the override is cleared, after which the loop relocks as after a ratio change.

## Glitch-free words

Every output leaves from a flop on clk, so band, fine, mod, trim, cal, realign, div_restart and lock change once a cycle, 2 ns away from any REF rise. frac leaves from the modulator's flop on ckd4. The modulator copies the loop filter's next fraction at REF's rise, and its toggle synchronizer takes two or three ckd4 cycles, so the new fraction reaches the DCO near the clk rise that loads the thermometer's integer (doc/notes/logic-fraction-lag.md).

- The fine thermometer is itself 63 flops, loaded from the loop filter's next word, so no decoding follows the flops and the word still changes on the edge after the code.
- The band is binary and only changes while the loop is open: during the band search, the fine-gain measurement and frequency acquisition, or as the single registered step of a rail recovery, which leaves lock first.
- cal and trim change only between calibration steps, each change realigns the rings, and the codes around it are dropped.

## Logic bench

The logic is checked in Icarus around a behavioural plant of the analog side: the DCO, div2, divn, the retime flop and the TDC with its trim and calibration modes (model/plant.sv and its three blocks). benches/logic.py builds rtl/*.sv with the plant and the testbench benches/logic_bench.sv, runs each case below as its own vvp run, and judges the frequency and the relock time from each run's cycle record. It also builds and runs the reset test (benches/reset_bench.sv). signoff runs it once, with no corner, as the bench logic, which gives the rows logic_failures, logic_cases and logic_reset.

It prints a line for each check of each case (PASS or FAIL, with what was seen), the names of the failed cases, then:

| Figure | Meaning |
|---|---|
| failures | failed checks summed over the cases. A case that crashes, ends at its cycle limit or prints no verdict counts as one more |
| cases | cases run |
| reset_unknowns | output bits seen X or Z in the reset test |
| relock_14_to_28_cycles, relock_28_to_14_cycles | REF cycles from the ratio write to the end of the 32-cycle window after which the frequency stays within 50 ppm |
| cpu_s | CPU time of the bench's child processes (iverilog and vvp) |

### Plant

The plant has no noise source, so every run gives the same codes. Its figures are typed in from the dco and tdc benches at tt in the CI run of commit 0083244, and a case moves them with plusargs.

| Part | Model | Figures and their source |
|---|---|---|
| DCO | period linear in the fine loads within a band, frac one more load | the 32 bands at fine 0 and fine 63, dco bench at tt (10.421 GHz at band 0 empty to 1.794 GHz at band 31 full) |
| dividers | div2, divn reloading with mod at terminal count, retime on a DCO edge, ckd4 = DCO/4 | retime 20 ps and ckd4 30 ps after the DCO edge, the behavioural divider's defaults |
| divider restart | div_restart high at a REF edge gives CKV's next edge on the first DCO edge after it, and a whole modulus from there | restart_delay 0 ps |
| TDC rings | slow position 29.002 ps, fast position less the step of the trim word, two lines through words 0, 7 and 31 | tdc bench at tt, free-running rings: 3.9119, 3.0567 and 0.0314 ps |
| TDC conversion | held lead and residue, stop timer at 1.6 ns, first-edge catch and wrap flags, realignment at the reset pulse | lead 7.125 LSB (lead mode) and a CKV skew of 10.698 ps (zero-input code 3.5 LSB above the lead), tdc bench at tt |
| calibration modes | zero input, lead, slow-ring and fast-ring period (cal[0], cal[1], cal[2] = 100, 110, 001, 101) | counted ring free while REF is high, its outputs settled 100 ps after REF falls |

The samplers see the slow ring's lead only modulo the ring, so an input of one slow-ring period catches as a small one, and only the wrap flag marks it. A catch on the first fast edge is flagged only when the rings held a lead, that is, never on the conversion after a realignment.

### Cases

Every case starts from reset, writes CTRL with enable and its ratio, and runs by cycle counts only. Lock must come within 4000 REF cycles of the write and a relock within 3000. After lock the case checks that lock is held for 48 cycles, that cal_fail is clear and that STATUS, BAND and TDC agree with the ports, then does its own part. The frequency is the DCO's phase advance over the last 32 REF cycles of the run against N times REF, within 50 ppm.

| Case | Set-up | Checks beyond lock |
|---|---|---|
| cold_14, cold_24, cold_28 | cold start at the ratio | lock held 96 more cycles, frequency |
| change_14_to_28, change_28_to_14 | a CTRL write of the other ratio 48 cycles after lock | lock low within 2 cycles of the write, CTRL read back, relock, modulus, frequency, relock time to 50 ppm |
| trim_out_of_reach | every trim word's step at two thirds of the tt rings' (2.61 to 0.02 ps) | cal_fail set, lock never asserted over 3000 cycles |
| bands_too_slow | every band at 0.45 of its frequency (band 0 empty at 4.69 GHz), ratio 24 | cal_fail set, lock never asserted over 3000 cycles |
| wrap_one_ring | REF 435 ps early (one slow-ring period), so CKV arrives one ring late | the plant flags codes, each saturated code followed by realign, CKV - REF back within 6 ps of its value before the jump after 600 cycles, lock held at the end, frequency |
| reference_jump | REF 1 ns late | lock drops, STATUS.loss_of_lock seen, each saturated code followed by realign, relock, frequency |
| refused_writes | CTRL writes of ratio 15 and then 30 during lock | STATUS.bad_write set, CTRL and mod unchanged, lock held, no loss of lock, frequency |

### Reset test

The reset test drives every input of rasvel_ctrl, the clocks included, through X, Z and mixed words while reset is asserted, then drives them to known values (clocks running, rings at their start pattern, no write) while reset is still held, and releases it between clock edges. It looks at every output at the end of the held reset and once a cycle for 32 cycles after the release, with reg_rdata read at all eight addresses each time. An output bit that was X or Z at any look counts once.

### Results

The figures below come from `python3 benches/logic.py` at commit b10844b, which added the sequencer, band search and register block, with the plant at its tt figures. The plant has no noise, so the same commit gives the same figures in CI. Cycle counts are reference cycles after the CTRL write that the case makes.

| Case | Checks | What was seen |
|---|---|---|
| cold_14 | 8 passed | lock after 1676 cycles, -4.3 ppm |
| cold_24 | 8 passed | lock after 1592 cycles, +1.0 ppm |
| cold_28 | 8 passed | lock after 1609 cycles, -5.3 ppm |
| change_14_to_28 | 14 passed | lock low at the write, lock after 274 cycles, within 50 ppm from 219 cycles, -5.3 ppm |
| change_28_to_14 | 14 passed | lock low at the write, lock after 264 cycles, within 50 ppm from 231 cycles, -5.6 ppm |
| trim_out_of_reach | 2 passed | cal_fail after 232 cycles, no lock in 3000 |
| bands_too_slow | 2 passed | cal_fail after 393 cycles, no lock in 3000 |
| wrap_one_ring | 11 passed | 7 saturated codes, each followed by realign, CKV - REF -0.4 ps before the jump and -0.1 ps after, lock at the end, -0.4 ppm |
| reference_jump | 12 passed | lock dropped, loss_of_lock set, 8 saturated codes each followed by realign, lock 102 cycles after the jump, -0.4 ppm |
| refused_writes | 17 passed | bad_write set by both writes, CTRL and mod unchanged, lock held, -0.4 ppm |

The bench printed failures = 0, cases = 10 and reset_unknowns = 0. Both relocks are within the plan's 375 cycles. The whole bench took 13 to 20 s of CPU (iverilog and vvp), and each case between 1.1 and 2.9 s, the two cases that run 3000 cycles without lock being the longest.

### Planted fault

tests/faults/gain_ratio_inverted.patch inverts the ratio in the fine-gain law of gain_scale, so the gain after a ratio change is estimated as K_cal (f_cal/f)² instead of K_cal (f/f_cal)². A cold start calibrates at its own ratio and is not touched, but after a change from 14 to 28 the PI gains come out 16 times too large, and after 28 to 14 16 times too small. On a copy of the project with the patch applied, both ratio-change cases fail three checks each (relocked, frequency_50ppm and relock_50ppm), so the bench prints failures = 6 where the clean logic gives 0. After 14 to 28 the faulty logic sets kp to 766 where it should be 48, and after 28 to 14 to 6 where it should be 101. Neither relocks within 3000 cycles, and both end in the FAILED state with cal_fail set.
