# Bandwidth at tt and ratio 24 above its row

In the .ci/runs of commits 944e5bd and 2b99b5e the model bench read 10.16 MHz at tt and ratio 24, against at most 10 MHz, while the sampled-loop equations with the logic's own gains (kp 61, ki 18) give 9.22 MHz. Every other ratio and corner lies within 6% of its equations (9.01 and 8.99 MHz at ratios 14 and 28 at tt; 7.42 to 9.42 MHz at ss and ff). In the CI run of commit 06d94a0 ratio 24 read 8.97 MHz at tt.

What changed between the two: the model bench's TDC step law now comes from ring decks at the 2 ps limit that the TDC's step-limit check chose (doc/tdc-accuracy.md), not 4 ps. The logic's own trim found word 8 at tt in both runs; at 2 ps that word's step reads 2.948 ps. A smaller step raises the TDC's gain by the same share, a few percent, which accounts for part of the rise but not for the 10% gap between the measured response and the equations at this one ratio. An earlier gap of this kind at ratio 24 (11.45 MHz against 9.30) came from the modulator taking the fine fraction late (doc/notes/logic-fraction-lag.md) and was mended; whether a remainder of it shows here has not been checked.

Cause: not traced. Fix: none yet. The row is on the pending list (bandwidth), and so is the planted fault that the row judges (frac_leg_three_units), which can catch nothing while the row fails without it. The loop's gains are to be set again with the TDC's conversion gain near its operating point (design review R36).
