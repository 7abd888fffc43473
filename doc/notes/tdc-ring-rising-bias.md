# TDC trim loads act mostly on the rising edge

A trim load is a pmos_slvt capacitor whose channel inverts only while its ring node is low, so it slows the rising edge at its own node far more than the falling one. Of the delay that one load adds, 0.66 lands on the position that ends at its node, 0.29 on the next and 0.05 on the one after (ss). At ff the shares are 0.70, 0.26 and 0.04.

The first placement of the fine bits took shares of 0.62 to 0.66 and built every load from one or two 21 nm fins (3, 8 and 14 fins for bits 0 to 2). Bit 1 came out 13% heavy, and at word 0 at ss a local step sat 0.61 ps from the mean.

The fine loads are now placed and sized by a minimax search (a mixed-integer program solved with HiGHS through SciPy) with the shares measured at ss and ff. It allows one load per stage and bit, takes the 21 nm fin as the smallest load and weighs each corner by its word size. Each load is then set by its channel length. The search gives the worst local step over all words as:

| Fine loads | Worst deviation, predicted |
|---|---|
| 15 | 0.44 ps |
| 16 | 0.42 ps |
| 17 | 0.42 ps |

A smaller smallest load (sram or rvt capacitors) did not lower the 15-load figure. We use 16 loads:

| Bit | Stage (channel length in nm) |
|---|---|
| 0 | 0 (28), 7 (23), 12 (21) |
| 1 | 2 (26), 5 (34), 9 (32), 11 (21), 13 (32) |
| 2 | 1 (32), 3 (44), 4 (28), 6 (48), 8 (33), 10 (38), 12 (21), 14 (48) |

With a single fine bit switched off, the measured local steps follow the prediction within 0.03 ps at ss. With two of them off, the positions at the loads that stay on read up to 0.07 ps further from the mean than predicted, because a load weighs more in a lightly loaded fast ring. The worst measured deviations come from those words.
