# Divider chain upset by its uic start when fast and hot

At ff with 0.665 V and 125 C (passives -20%), no count run of the divider bench counted right, from the 20 GHz of the first bisection step down to 2.5 GHz. In every run div_out had one rising edge fewer than expected, and ckd4 rose about 100 ps after the start, before ckd2 had risen.

## Cause

The chain decks started with uic from presets of the clock nets, the flop outputs and the counter state, as described in the note on the divider's start from zero. uic starts every other node at 0 V, and that left two hazards at the start.

- The flops' inner nodes had no preset. With the clock low, stage 2 of a TSPC flop precharges b, and while b is still near 0 V the stage 3 pull-up is on and raises the held output. In the 4.5 GHz count deck at the crossing, the counter's q0b and q1b rose from 0 to 0.34 V within 5 ps and stayed there, and xd2b's inner nodes gave the early ckd4 edge at 101 ps. The counter thus left its preset state before the first clock edge, and the first count was lost.
- The internal drain and thermal nodes of the BSIM-CMG devices also start at 0 V, and no preset can reach them. The first step of the transient moves them to their bias and pushes charge through the device capacitances onto the nets. A probe of two inverters with the input held low and the outputs preset at their levels showed the first output drop from 0.665 to 0.574 V in the first 10 as at this crossing, and from 0.70 to 0.614 V at tt. In the count deck the first step, 10 fs long, left ck, ckd2 and ckd4 at about 0.2 V.

At the other corners and crossings the same start left the counter state intact. Holding the inner nodes under uic was enough for the 4.5 GHz deck at this crossing, but the kick remained, with ck at 0.3 V after the first step. A real divider does not start this way, and its first count after power-up is not defined anyway.

## Fix

The chain decks now start from an operating point, with the same presets held and every TSPC flop's inner nodes (s1, a, s2, b and s3) held as well. Those are set for a low clock and for the flop's data in the preset state, since a TSPC stage has no operating point of its own. The transient then starts exactly at the preset levels.

At ff (0.735 V, -40 C) that operating point failed at first. ngspice reported a singular matrix at the thermal nodes of some flop devices, and gmin and source stepping both failed. The decks therefore set rshunt=1e9, the 1 Gohm shunt on every node that the note on the divider's start from zero had found to give an operating point. It leaks under 1 nA, which moves a held node by under 1 mV in the longest hold of a count run.

In scratch runs at the crossing, without the shunt, the count decks of the two search moduli counted right at 20, 12, 4.5 and 2.5 GHz. The bench's results at the crossing are in Crossed corners, Results. At the sign-off corners the divider bench (schematic, `signoff sim` with the final start) gave the figures below, against those of the old start in the .ci/run of commit e37c480.

| Corner | divider_fmax (GHz), old start | divider_fmax (GHz) | retime_margin (ps), old start | retime_margin (ps) |
|---|---|---|---|---|
| tt | 27.5 | 27.5 | 56.95 | 56.94 |
| ss | 19.5 | 19.5 | 39.58 | 39.59 |
| ff | 35.5 | 35.5 | 42.94 | 42.93 |

The retime window decks still start with uic. Their first data step comes four clock periods after the start, and CKV edges before it are not used.
