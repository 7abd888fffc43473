# TDC lap count read across a late counter edge

The period counter counts rising edges of slow-ring node 0 (fast-ring node 0 in fast ring-period mode) through a clocked inverter, and its buffered clock is the q0 output, which the logic reads as node 0 of the held ring. The logic takes count and phase together at REF's falling edge. After a catch the rings are held until the next conversion, so that read comes 0.4 to 1.9 ns into the hold, and count and q0 must be settled and agree by then.

## What we saw

With the change described in the note on TDC records stopped at ff, the loop bench's cycles run at ss read 109 at its eighth conversion, where its neighbours read about 4. We reran that deck (loop bench cycles run, ss, schematic, the same cells and a logic image built from the same RTL) to 36.5 ns with the TDC's nodes written out, at about 16 CPU-minutes. It read the same codes (0, 0, 0, 91, 5, 3, 4, 4, 109). The eighth conversion went as follows.

| Event | Time | Levels |
|---|---|---|
| REF rises at the TDC | 32.724 ns | |
| caught rises | 33.267 ns | |
| en_s falls and the slow ring is held | 33.359 ns | node 0 at 0.29 V and rising, node 14 low, node 1 at 0.60 V |
| hold | 33.4 to 34.7 ns | node 0 creeps from 0.31 to 0.35 V, ckm slides from 0.67 to 0.16 V |
| Schmitt trigger output crosses half supply | 34.688 ns | 1.33 ns into the hold |
| q0 crosses half supply | 34.717 ns | |
| REF falls and the logic takes the code | 34.724 ns | |
| count0 crosses half supply | 34.792 ns | |

The logic read q0 high, a ring just past node 0 on a new lap, with the count of the lap before. That total is 15 steps short, and since the decode takes the change modulo 120, the code read 4 - 15 + 120 = 109. The ninth code (18) carried the lap back.

## Cause

The counter's clock edge raced REF's fall. The ring stopped with node 0 partway up, right at the trip point of the counter's input inverter. At ss and 125 °C the floating node crept up by about 40 mV in 1.4 ns, and ckm, on the steep part of that inverter's curve, followed it slowly down to the Schmitt trigger's lower threshold. The Schmitt trigger resolves a node held halfway, but not one that keeps moving, so the counter clocked at a time set only by leakage. A read in the ripple that follows (about 70 ps to count0 and about 200 ps to count2 at ss) sees q0 and the count on either side of that edge.

The hazard is in the circuit as it stands, without the ff change, and the targeted deck below shows the same late edges there. The ballast of the ff change only carried this conversion's stopped stage a little further, into the band. The band is the one held position with node 0 partway up, held between about 0.27 and 0.34 V at ss, which is about 5 ps of stop time in a slow-ring lap of 562 ps. At ff and -40 °C a held node moves by only a few mV in 2 ns, and we saw no late edge there.

## Fix, not yet in the TDC

The mend below is kept on the branch tdc-lap-mend. It has been run only in the targeted deck, not in the loop bench or the tdc bench, so the TDC as it stands still has the hazard.

- tdc_counter. A hold signal rises once both ring enables are low. It cuts both clock paths at their rails, and a keeper then closes a latch with the clock inverter. ckm, q0 and the count stay where node 0 stood, whatever the held node does afterwards, and a halfway ckm resolves within a few ps. The hold rises through a 200 nm pull-up stack, about 60 ps (ff) to 160 ps (ss) after the enables fall, so ckm first settles on node 0 as it stopped and the count takes node 0 at the same threshold as before. Either enable releases the hold within about 15 ps. The Schmitt trigger is now a plain inverter, since the latch does its work. A realignment pulls ckm high, as it pulls node 0 of both rings low.
- tdc. The counter takes en_s, en_f and rlb. en_s and en_f carry the same two added gates, so their loads stay equal.
- The three parts of the ff change (tdc_arbiter, tdc_ring, tdc_calmux) are applied again on the same branch.

| | Before | After |
|---|---|---|
| counter devices | 69 | 78 |
| TDC devices | 722 | 731 |
| node 0 rise to q0 rise, ss | 93 ps | 81 ps |
| node 0 rise to q0 rise, ff | 47 ps | 41 ps |

The tdc bench's ring deck instantiates tdc_counter directly, so it must pass the new ports.

A first version cut each path with its own ring's enables at the stop itself. It never miscounted, but it latched ckm as it was at the stop, which lags node 0 by the clock path. It read node 0 as not yet risen for every stop up to 32 ps (ss) and 24 ps (ff) after node 0 crossed half supply, about a step late at one position in fifteen. For that reason the hold is now delayed.

## Targeted deck

The deck holds the slow ring with its fifteen samplers and the counter, as in the TDC, with the enables driven from a real edge through two inverters and the arbiter's enable stage (8 and 16 fins). The ring starts from the realigned pattern and is stopped near the third rise of node 0, at up to 25 stop times per deck, with one more ring left running whose node 0 gives the reference edge. The hold lasts 2 ns. For every ps of the hold from 0.35 to 1.95 ns after the stop, q0, nodes 1 to 14 and the count are decoded as the logic decodes them, and a read two or more steps from the hold's final total counts as a miscount. All runs are schematic.

| Cells | Corner | Stops after node 0 crossing | q0 edges later than 200 ps into the hold | Reads that miscount |
|---|---|---|---|---|
| as drawn, without the ff change | ss | +0 to +7 ps, 1 ps apart | 687 to 1,747 ps after the stop, for stops at +4 to +7 ps | 77 to 78 ps of each of those holds |
| with the ff change | ss | -34 to +14 ps, 2 ps apart | 1,369, 605 and 259 ps, for stops at +4, +6 and +8 ps | 125, 124 and 34 ps |
| with the ff change | ff | -24 to +12 ps, 1.5 ps apart | none (latest 119 ps) | none |
| ff change and fix | ss | -16 to +32 ps, 2 ps apart | none (latest 175 ps) | none |
| ff change and fix | ff | -12 to +24 ps, 1.5 ps apart | none (latest under 100 ps) | none |

The miscounting reads were one or two laps short. With the fix, node 0 reads as risen from stops at +10 ps (ss) and +7.5 ps (ff), with node 0 held at 0.36 and 0.42 V, the same threshold as without the hold to within one stop step. The latest q0 edge comes from node 0 held at the clock inverter's threshold, which ckm follows slowly until the hold closes. The count then ripples for up to about 200 ps at ss, so it is settled about 0.38 ns into the hold.

## Not run

- The tdc bench and the loop bench, at any corner, with the fix. The loop bench needs about 100 CPU-minutes a corner, and the fix must pass it at tt, ss and ff before it goes into the TDC.
- A whole-TDC deck with the fix, so the hold's effect on a conversion with the arbiter and calibration mux is not simulated here.
- Fast ring-period mode and the realignment pulse with the fix.
- Mismatch samples.
