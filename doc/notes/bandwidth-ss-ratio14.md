# Bandwidth at ss and ratio 14

In the .ci/run of commit 73db282 the model bench read 10.22 MHz at ss and ratio 14, against at most 10. The sampled-loop equations with the logic's own gains there (kp 58, ki 17) give 10.31 MHz, so the model follows its equations and the loop's gains are too high at that ratio and corner. Ratios 24 and 28 read 9.16 and 8.00 MHz at ss.

With the TDC as landed in commit cd50372 (counter hold, mutex pull-downs, ring ballast) the logic's trim search in the model bench found word 13 at ss, where it found 12 before, when ratio 14 read 9.42 MHz against 9.59 by the equations. The ballast moved the free-running periods by about 0.2%, which may be enough to move the search by one word; that was not checked. Why the gain scaling then leaves ratio 14 above the equations' 10 MHz while ratios 24 and 28 stay below was not traced.

Not mended. The row stands on the pending list, and the loop's gains are set again with the TDC's conversion gain in the later issue on agreement between model and transistors.
