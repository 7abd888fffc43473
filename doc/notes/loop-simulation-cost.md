# Loop bench simulation cost

The loop bench has two transistor decks. The settling deck holds the transistor TDC, retime flop and REF inverters around the Verilog-A DCO and divider, and the cycles deck holds all of rasvel_core. In both the logic runs in Icarus through d_cosim, and because of these XSPICE devices ngspice cuts trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices") unless `set xtrtol=7` is given in the .control block. This note gives what this cut and the decks' ideal sources cost, in Newton iterations a 4 ns reference cycle.

Neither of them sets the cost. Nearly every time point sits at the deck's step limit, 5 ps in the settling deck (800 points a cycle) and 2 ps in the cycles deck (2,000 points a cycle), so the truncation error hardly ever chooses the step, and Newton converges in 3.7 to 3.8 iterations a point with or without the sources behind resistors. The loop bench keeps both decks as they were. The decks can take `xtrtol`, and the cycles deck now prints its transient counts as the settling deck does.

## Short decks

`make loop-cost` (benches/loop_cost.py, tt, schematic) builds each deck as the loop bench does and runs it as drawn and with one setting changed at a time:

- Settling deck: 10 reference cycles (42.5 ns) at the 5 ps limit from a 30 ps start error. The Verilog-A DCO and divider take the plan's laws, and the TDC takes the trim that CI found at tt (word 7, step 3.057 ps, zero-input code less the lead 3.5 LSB, lead 7).
- Cycles deck: band 5, fine 7, which runs the DCO at 6.0 GHz at tt, at the 2 ps limit. The 7 ns pre-roll gives its last CKV edge, and a start run of 17.0 ns then has three REF edges placed on it.

With "sources", REF's PWL source in the settling deck drives the kit inverters through 100 ohm and a wire node, as in the tdc bench. Every supply of both decks is placed behind 1 ohm of grid with 10 pF of decoupling on the circuit side (a 10 ps time constant). In the cycles deck REF already comes through 200 ohm and a wire node, and the other sources drive only bridge inputs or resistors.

| Deck | Setting | Iterations a cycle | Points a cycle | Rejected points | Against the deck as drawn |
|---|---|---|---|---|---|
| Settling, 10 cycles | as drawn (trtol 1) | 3,085 | 839 | 7 | |
| | xtrtol=7 | 3,079 | 837 | 0 | phase at the pins up to 0.34 ps, 2 of 10 codes |
| | sources | 3,078 | 840 | 7 | phase up to 0.50 ps, 3 of 10 codes |
| Cycles, pre-roll | as drawn (trtol 1) | 7,757 | 2,024 | 2 | |
| Cycles, three REF edges | as drawn (trtol 1) | 7,704 | 2,030 | 2 | |
| | xtrtol=7 | 7,701 | 2,029 | 1 | CKV edges up to 0.02 ps |
| | sources | 7,718 | 2,030 | 2 | CKV 12.7 ps later each reference cycle |

With xtrtol=7 the log reads "Override trtol to 7 for xspice 'A' devices" instead of the cut. It saves 0.2% of the settling deck's iterations and 0.04% of the cycles deck's.

The sources change the iterations by less than 0.3% either way. At abstol=1e-10 these decks show none of the stalls that the TDC notes trace to source currents (at most 7 rejected points in a run). The supply resistance is not harmless, though:

- In the settling deck the supply droops by 0.14 mV on average and 0.58 mV at its peak.
- In the cycles deck the DCO and its clock buffer draw 1.24 mA, so vdd_dco sits 1.24 mV low (1.38 mV at its peak) and vdd 0.21 mV low. CKV then runs 0.32% slow, 12.7 ps a reference cycle, and the run no longer starts in lock from codes found with an ideal supply.

The bench took 1,819 s of CPU. The runs were made on commit 1d71cf0 with the bench and the xtrtol option that this note lands with.

## Full settling run

The settling run was run alone at tt (schematic), through the loop bench's settle_part outside signoff, as drawn and with xtrtol=7. It has the loop bench's length, a one-cycle start run and then 108 cycles with the 20 ps phase step after cycle 96, at the 5 ps limit. Both runs were made on commit 1d71cf0. The DCO and divider were fitted by the dco and divider benches' own functions at tt (band 5 at fine 7.125, 10.42 MHz a fine LSB, retime delay 11.71 ps, kp 57, ki 17). The TDC took the trim of the CI run at tt, as above.

| | CI run of commit 06d94a0 | As drawn | xtrtol=7 |
|---|---|---|---|
| Lock cycle | 44 | 55 | 58 |
| End phase (mean of the last 32 cycles before the step) | not at hand | -1.68 ps | -1.67 ps |
| Largest code error in those cycles | | 1.5 LSB | 1.5 LSB |
| Iterations | not at hand | 334,107 | 333,893 |
| Iterations a reference cycle | | 3,030 | 3,029 |
| CPU | 3,205 s | 2,980 s | 2,173 s |

Both runs locked. The lock flag rises 33 cycles after the last code outside the 2 LSB window, and in both runs that was a lone code of -2.5 LSB, at cycle 22 as drawn and at cycle 25 with xtrtol=7, with the phase at the pins near -3.8 ps. 50 of the 108 codes differ between the two runs and the phase differs by up to 1.2 ps before the step and 1.3 ps after it, because a code near a decision flips with a shift of a few tenths of a picosecond and the loop then follows another path. The lock cycle therefore moves by a few cycles with any change to the deck. The run as drawn locked 11 cycles later than the CI run, although the deck is the same. Its fitted DCO and divider may differ from the CI run's, which are not at hand, and the trim was taken as quoted (3.057 ps, 3.5 LSB), so that gap is not traced. The CPU times were read under different loads (8.9 and 6.5 ms an iteration).

## Where the cost is

A settling cycle costs about as many iterations as a TDC cycle in the tdc bench (2,830 to 3,320 at 4 ps). Run side by side on the same machine, a 3-cycle settling deck took 11.6 ms an iteration and the tdc bench's deck for a held +30 ps record of three codes (benches/tdc.py, trim word 7) took 10.1 ms, at 3,077 and 2,983 iterations a cycle. The oscillator and divider models, the bridges and the co-simulation thus add about 15% to a TDC cycle's CPU time. The 30 s a cycle of the CI run against 20 s in the tdc bench came mostly from the CPU time an iteration under CI's load, which was 9.6 ms for the settling run if it took as many iterations as here.

The whole settling run costs about 334,000 iterations, about 28 minutes at 5 ms, against its budget of 12 minutes at 1,500 iterations a cycle. Within these decks it gets cheaper only through a cheaper TDC cycle or a shorter run.

## Not run

- ss and ff.
- The whole loop bench, its model run, and so the step-response gap.
- The cycles run of 17 REF edges and the start runs with the codes the bench finds. The cycles figures come from start runs only.
- Both settings together, REF's resistor apart from the supply's, and any step limit other than the bench's.

## Later: the settling deck at 2 ps

The runs above used the settling deck's limit of the time, 5 ps. The TDC's step-limit check (doc/tdc-accuracy.md) then chose 2 ps while the rings run, and the settling deck now runs at 2 ps: about 6,300 iterations a cycle, twice the figures above (the limit_2ps setting of `make loop-cost`; benches/loop_cost.py keeps its other settling runs at 5 ps so that this note's table can be run again).

## Paced settling deck

In lock the TDC's input error is a few picoseconds, so its rings run for only 0.2 to 0.5 ns of each 4 ns cycle, and at a 2 ps limit nearly every point of the settling run sits at the limit while nothing in the TDC moves. The paced deck raises the limit and holds the step under 2 ps only where the TDC's step-limit check set it, with the eight-phase sine pacer of the TDC cost note ("TDC simulation cost", Chosen settings). Its amplitude is up:

- from 40 ps before every REF rise to 20 ps after it, from a PWL window on the REF source's times (the 20 ps step included),
- while div_out is high and CKV is still low, which opens the window about 0.12 ns before every CKV rise, because the retime flop raises CKV on the DCO edge after div_out rises,
- for about 0.2 ns after every rise of REF or CKV at the TDC, and while either ring enable (xtdc.en_s, xtdc.en_f) is high, with a 30 ps hold.

The sines run at 72 GHz across 1 pF. Their step follows the truncation error at trtol=7, so the deck sets `set xtrtol=7`. While the rings ran the step was 1.71 ps on average and never over 1.83 ps, and in the 40 ps before an input edge it never exceeded 1.93 ps. A 10-cycle trial at 96 GHz gave 1.29 ps on average and at most 1.37 ps.

The window also places a time point 10 fs either side of the DCO's clock start (50 ps). The DCO's phase starts there with a step of frequency, and trap integrates it over the step that straddles the start as if the frequency began at that step's midpoint, so CKV moves with the time grid near 50 ps by up to half a step. The first paced runs had a single time point at the start itself, where the frequency already counts, and they started 0.25 ps (4 ps limit) and 0.68 ps (6 ps limit) off the reference's phase and moved codes from cycles 3 and 2 on. The reference's step straddled the start 0.005 ps off centre. In the loop bench the one-cycle start run corrects such an offset anyway, since it uses the same deck.

### Runs against the reference

The reference is the settling run of the .ci/run of commit 73db282 at tt (schematic, 96 + 12 cycles from a 30 ps start error, the 20 ps step after cycle 96, lock at cycle 43). Each run below is its deck with only the step limit, xtrtol, the pacer and the saved vectors changed, so it has the same start phase, logic image and Verilog-A models. The runs were made outside sign-off through the simulator pool, two at a time. A cycle's iterations are the run's divided by its length in reference cycles (108.625 for the full runs). The CPU times were read with two runs at a time on a shared machine, and the reference's in CI.

| Run | Iterations a cycle | Accepted points | Rejected points | Largest step: rings running, before REF, before CKV | Lock cycle | Codes unlike the reference | Largest phase move before the step, after it | CPU |
|---|---|---|---|---|---|---|---|---|
| Reference: 2 ps, trtol cut to 1 | 6,271 | 219,978 | 5 | 2.0 ps | 43 | | | 2,600 s (CI) |
| 4 ps limit, 72 GHz pacer | 4,317 | 136,062 | 2,136 | 1.83, 1.78, 1.83 ps | 43 | 32 of 108, first at cycle 19 | 1.17 ps, 0.78 ps | 1,679 s |
| 6 ps limit, 72 GHz pacer | 3,575 | 105,863 | 2,916 | 1.83, 1.77, 1.93 ps | 43 | 26 of 108, first at cycle 38 | 1.23 ps, 0.68 ps | 1,325 s |
| Reference deck as is, first 12 cycles | 6,384 | 25,697 | 5 | 2.0 ps | | none | 0 | 274 s |
| 2 ps, xtrtol=7 only, first 48 cycles | 6,287 | 98,521 | 0 | 2.0 ps | 43 | 24 of 48, first at cycle 4 | 0.95 ps | 1,340 s |

Neither paced run stopped, and d_cosim was never asked to step back. Every code that moved did so by exactly one LSB, nearly always in pairs (one code low and the next high, or the reverse), because the TDC carries the residue of one conversion into the next. The mean code over all 108 cycles is 4.2315 in all three runs, and the mean phase over the last 32 cycles before the step is −1.85 ps in the reference, −1.67 ps at 4 ps and −1.66 ps at 6 ps. Over cycles 100 to 107 it is −6.33, −6.07 and −6.33 ps.

Up to its first moved code each paced run's phase at the pins stays within 0.06 ps of the reference's (0.03 ps at cycle 0). The conversion times were compared over the first 12 cycles against a 12-cycle rerun of the reference deck, which gave the reference's phases and codes exactly. In both paced runs the ring enables rose 0.12 to 0.15 ps earlier on average, and their mean high time (316 to 644 ps in a conversion) moved by less than 0.1 ps, by at most 3.6 ps in a single conversion. After the first moved code the loop follows a slightly different path, as the full settling runs above did with any change to the deck.

The run with only `set xtrtol=7` at 2 ps is a control. Its time grid straddled the clock start 0.23 ps off centre, its phase at cycle 0 was 0.21 ps above the reference's, and its first code moved at cycle 4. A start shift of a few tenths of a picosecond thus moves codes within a few cycles, so no change to the deck can be expected to keep every code, and the paced runs kept them longer than this control did. We therefore take codes that move by one LSB in pairs, with the same lock cycle and mean code, as the deck's own scatter and not as a loss of accuracy.

### Chosen setting

The loop bench's settling run now takes the 4 ps limit, the 72 GHz pacer and xtrtol=7, in its one-cycle start run and its main run. At tt it costs 4,317 iterations a cycle against 6,271, 31% less. The 6 ps limit saves more at tt, but the paced copy of the ff settling deck of the same CI run stopped with "timestep too small" at 0.78 ns, in the first reset, at 6 ps, while the 4 ps copy ran past it (that run was ended at cycle 29 to free the machine for CI, with no stop until then). If either run stops with "timestep too small", both are repeated without the pacer on the ladder of plain limits (today 2 ps only). A paced run may step d_cosim back by up to 2 ps, as the cycles run may, because of the pacer's rejected points. The loop bench prints the limit and pacer its settling run ended with (settle_max_step_ps, settle_pace_ghz). `make loop-cost` also runs the paced deck for its 10 cycles (the paced setting).

### Wider steps, tried once

A ten-cycle copy of the tt settling deck of the .ci/run of commit f0920d1, with the limit raised to 10 ps and a coarse pacer (31 GHz, about 4 ps steps) from 0.3 ns before each REF fall until 1 ns after it, as the tdc bench's wide records have, stopped with "timestep too small" at 1.62 ns, before the first REF rise of the run, with the cause unrecorded. The settling run keeps the 4 ps limit. Unlike the tdc bench's records, this deck is never still: the retime flop is clocked by the oscillator's 6 GHz output all through the cycle.

### Not run

- ss with the paced deck, and ff past cycle 29 outside CI.
- An 8 ps limit, and pacer frequencies other than 72 GHz over the whole run.
- The whole loop bench with the paced deck outside CI, `make loop-cost` with the paced setting, and the step-response gap.
