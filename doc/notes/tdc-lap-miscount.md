# TDC lap count read across a late counter edge

The period counter counts rising edges of slow-ring node 0 (fast-ring node 0 in fast ring-period mode) through a clocked inverter, and its buffered clock is the q0 output, which the logic reads as node 0 of the held ring. The logic takes count and phase together at REF's falling edge. After a catch the rings are held until the next conversion, so that read comes 0.4 to 1.9 ns into the hold, and count and q0 must be settled and agree by then.

## What was seen

With the ff repair of doc/notes/tdc-timestep-ff.md, the loop bench's cycles run at ss read 109 at its eighth conversion, where its neighbours read about 4. That deck was rerun to 36.5 ns with the TDC's nodes written out (loop bench cycles run, ss, schematic, the same cells and a logic image built from the same RTL, about 16 CPU-minutes). It read the same codes (0, 0, 0, 91, 5, 3, 4, 4, 109). The eighth conversion went as follows.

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

The hazard was in the counter before the ff repair as well, and the targeted deck below shows the same late edges with the cells of that time. The ballast of the ff repair only carried this conversion's stopped stage a little further, into the band of stop times that node 0 holds partway up, about 5 ps of a 562 ps slow-ring lap at ss. At ff and -40 °C a held node moves by only a few mV in 2 ns, and no late edge was seen there.

## Fix

The counter's clock is held and latched while both rings are stopped.

- tdc_counter. A hold signal rises once both ring enables are low. It cuts both clock paths at their rails (Npx, Nnx), and a keeper then closes a latch with the clock inverter, so ckm, q0 and the count stay where node 0 stood, whatever the held node does afterwards. The hold rises through a stack of two 200 nm p-devices, about 52 ps (ff) to 125 ps (ss) after en_s falls, so ckm first settles on node 0 as it stopped. Either enable releases it within 9 ps (ff) to 14 ps (ss). The Schmitt trigger is now a plain inverter, since the latch resolves a halfway ckm. A realignment pulls ckm high (Npr), as it pulls node 0 of both rings low.
- tdc. The counter takes en_s, en_f and rlb. Each enable drives one p-device and one n-device of the hold gate, so their loads stay equal.
- tdc_arbiter, tdc_ring and tdc_calmux carry the ff repair.

| Port | Direction | Meaning |
|---|---|---|
| en_s, en_f | in | ring enables from the arbiter, the hold rising once both are low |
| rlb | in | realignment pulse, active low, which sets ckm high |

| | Before | After |
|---|---|---|
| counter devices | 69 | 78 |
| TDC devices | 722 | 731 |
| node 0 rise to q0 rise, ss | 93 ps | 74 ps |
| node 0 rise to q0 rise, ff | 47 ps | 38 ps |

A first version cut each path with its own ring's enables at the stop itself. It never miscounted, but it latched ckm as it was at the stop, which lags node 0 by the clock path. It read node 0 as not yet risen for every stop up to 32 ps (ss) and 24 ps (ff) after node 0 crossed half supply, about a step late at one position in fifteen. For that reason the hold is delayed.

## Targeted deck

The deck holds 26 copies of the slow ring with its fifteen samplers and the counter, as in the TDC. Each copy's enables come from a real edge through two inverters, the arbiter's two run inverters and its enable stages (8 and 16 fins), so en_f falls 16 ps (ff) to 29 ps (ss) before en_s. en_f also carries the fast ring's header and footer gates. A realignment pulse and the .ic start every ring from the realigned pattern, and each copy is stopped near the third rise of node 0 at its own time. The last copy is stopped 60 ps after the others and its node 0 gives the reference crossing. The hold lasts 2 ns. For every ps of the hold from 0.35 to 1.95 ns after the stop (en_s at half supply), q0, nodes 1 to 14 and the count are decoded as the logic decodes them (ring_steps in benches/tdc.py), and a read two or more steps from the hold's final total counts as a miscount. The rings then run again for 0.45 ns, with en_f rising before en_s, which releases the hold while the slow ring is still stopped, and the total is read again 0.5 ns after the second stop.

All runs are schematic, with the 2 ps step limit and `.options method=trap abstol=1e-10` of benches/tdc.py, one ngspice run a deck, at 7,284 to 8,443 Newton iterations and about 8 CPU-minutes a deck with its first two-copy run. "Before" is the cells of commit 597b855 (Schmitt trigger, no ff repair), "after" the cells as landed.

| Cells | Corner | Stops after the node 0 crossing | Read as risen from | Latest q0 edge after the stop | Latest count edge | Reads that miscount |
|---|---|---|---|---|---|---|
| before | ss | -16 to +32 ps, 2 ps apart | +6 ps in the end, +12 ps at 0.35 ns | 1,522, 843 and 353 ps, for stops at +6, +8 and +10 ps | 1,599 ps | 77 in each of those three holds |
| before | ff | -12 to +24 ps, 1.5 ps apart | +7.6 ps (0.40 V) | 106 ps | 186 ps | none |
| after | ss | -16 to +32 ps, 2 ps apart | +10.0 ps (0.42 V) | 183 ps | 260 ps | none |
| after | ff | -12 to +24 ps, 1.5 ps apart | +7.6 ps (0.41 V) | 78 ps | 129 ps | none |

The miscounting reads were one lap short. With the hold, the threshold at which a stop reads as risen is the one the counter had early in the hold, and it does not move later. The latest q0 edge comes from node 0 held at the clock inverter's threshold, which ckm follows slowly until the hold closes. The count is settled 0.26 ns into the hold at ss. After the restart every copy advanced by 12 or 13 steps at ss and 19 or 20 at ff, and the totals rose with the stop time by one step at most, so no lap was gained when the hold was released over a node held partway up.

The deck was generated by a script kept outside the project. Its essential lines, for one copy k, are below. The cells come from the corner's netlist, and the stop source `{stop}` is set from a first two-copy run so that en_s crosses half supply at the chosen offset from the reference crossing.

```
Vrl rl_src 0 PWL(0 0 50p 0 65p {vdd} 150p {vdd} 165p 0)
Rrl rl_src rl {100*rscale}
Crl rl 0 {cwire}
Vrlb rlb_src 0 PWL(0 {vdd} 50p {vdd} 65p 0 150p 0 165p {vdd})
Rrlb rlb_src rlb {100*rscale}
Crlb rlb 0 {cwire}

Vrunk runk_src 0 PWL(0 0 300p 0 315p {vdd} {stop} {vdd} {stop+15p} 0 {stop+2.05n} 0
+ {stop+2.065n} {vdd} {stop+2.5n} {vdd} {stop+2.515n} 0)
Rrks runk_src rk_g {100*rscale}
Crkg rk_g 0 {cwire}
Nprk1 rk_m rk_g vdd vdd pmos_rvt nfin=2 l=21n
Nnrk1 rk_m rk_g 0 0 nmos_rvt nfin=2 l=21n
Nprk2 runfk rk_m vdd vdd pmos_rvt nfin=2 l=21n
Nnrk2 runfk rk_m 0 0 nmos_rvt nfin=2 l=21n
Npmk runmk runfk vdd vdd pmos_rvt nfin=1 l=21n
Nnmk runmk runfk 0 0 nmos_rvt nfin=1 l=21n
Npsk runsk runmk vdd vdd pmos_rvt nfin=2 l=21n
Nnsk runsk runmk 0 0 nmos_rvt nfin=2 l=21n
Npgsk1 enbsk vdd vdd vdd pmos_rvt nfin=8 l=21n
Npgsk2 enbsk runsk vdd vdd pmos_rvt nfin=8 l=21n
Nngsk1 enbsk vdd gsk 0 nmos_rvt nfin=16 l=21n
Nngsk2 gsk runsk 0 0 nmos_rvt nfin=16 l=21n
Npgsk4 ensk enbsk vdd vdd pmos_rvt nfin=16 l=21n
Nngsk4 ensk enbsk 0 0 nmos_rvt nfin=16 l=21n
Npgfk1 enbfk vdd vdd vdd pmos_rvt nfin=8 l=21n
Npgfk2 enbfk runfk vdd vdd pmos_rvt nfin=8 l=21n
Nngfk1 enbfk vdd gfk 0 nmos_rvt nfin=16 l=21n
Nngfk2 gfk runfk 0 0 nmos_rvt nfin=16 l=21n
Npgfk4 enfk enbfk vdd vdd pmos_rvt nfin=16 l=21n
Nngfk4 enfk enbfk 0 0 nmos_rvt nfin=16 l=21n
Ndumsk1 vdd ensk vdd vdd pmos_rvt nfin=3 l=21n
Ndumsk2 0 ensk 0 0 nmos_rvt nfin=3 l=21n
Ndumfk1 vdd enfk vdd vdd pmos_rvt nfin=3 l=21n
Ndumfk2 0 enfk 0 0 nmos_rvt nfin=3 l=21n
Nfootk 0 enfk 0 0 nmos_slvt nfin=60 l=21n
Nheadk vdd enbfk vdd vdd pmos_slvt nfin=45 l=21n
Xrk vdd 0 ensk enbsk vdd vdd vdd vdd vdd rl rlb ph0_k ph1_k ... ph14_k tdc_ring
Xsi_k vdd 0 phi_k 0 0 vdd caughtk tdc_sampler        (i = 0 to 14)
Xck vdd 0 ph0_k 0 0 0 ensk enfk rlb cnt0_k cnt1_k cnt2_k q0_k tdc_counter
```

Every other net of a copy (runmk, runsk, gsk, gfk, enbsk, ensk, enbfk, enfk, the ring nodes, caughtk, q0_k and the count) has `{cwire}` to ground. The .ic sets node i of every ring to i mod 2 times vdd, the stopped levels of the enable chain, and the counter's hold, holdb and ckm. The cells before the change take the counter without its three enable ports.

## Whole TDC

Held records of 6 codes at +30 and -20 ps, with the realigned first conversion, and the calibration in lead and zero-input modes (8 codes each) ran through at ss and ff (schematic, outside sign-off, 2 ps limit) with the functions of benches/tdc.py, at the trim words of the CI run of commit 06d94a0 (12 at ss, 4 at ff). The same runs with the cells and benches of commit 597b855 gave the same lead and offset, the same -20 ps codes, and +30 ps codes with the same mean at ss (15.33) and a mean of 14.50 against 14.33 at ff. No conversion was flagged, and every sign was right.

| Corner | Step at the word | Lead, offset | +30 ps codes | -20 ps codes | Iterations a cycle, +30 and -20 ps |
|---|---|---|---|---|---|
| ss | 3.077 ps | 9.375, 3.750 | 15, 16, 15, 16, 15, 15 | -3, -3, -4, -3, -4, -3 | 5,370 and 5,156 |
| ff | 2.978 ps | 5.375, 3.125 | 15, 14, 14, 15, 14, 14 | -4, -5, -5, -5, -4, -5 | 5,344 and 5,191 |

The codes subtract the lead rounded to a whole LSB, as the logic does. The slowest conversions took 1.27 ns at ss and 0.58 ns at ff. The ring-period modes (4 windows) read a step of 3.167 ps at ss, from the same advances as before the change, and 3.014 ps at ff, where each ring's advance moved by one step against the cells before (2.889 ps). One step is the resolution of 4 windows.

## Loop bench at ss

The loop bench ran once at ss with the TDC as landed (`signoff sim signoff/rasvel.toml loop --corner ss`, schematic, 4,018 s of CPU). It met every row.

| Figure | Result |
|---|---|
| settling run | locked at cycle 40 (model at 41), 6,180 iterations a cycle |
| count errors | 0 |
| correction | right sign |
| spur | -45.7 dBc |
| phase error | 1.37 ps |
| phase drift | 1.65 ps |
| agreement | 13.06% |
| cycles run | 7,231 iterations a cycle, 1,070 devices |

The cycles run read 0, 0, 0, 90, 4, 5, 3, 3, 3, 3, 3 and, after the 20 ps step, -4, -3, -2, -2, 0, 0. The 90 is the conversion after the start, which the logic drops, as the 91 of the earlier run. The record's last line (-7 at 69.0 ns) is written where the deck's REF source falls at the end of the run, 0.25 ns into a conversion, and it is not a code.

## Not run

- The targeted deck at tt.
- The loop bench at tt and ff, and the tdc bench, with the TDC as landed.
- Mismatch samples.
