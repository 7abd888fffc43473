# Fine fraction a cycle behind the integer

The model bench read a bandwidth of 10.43 MHz at tt at ratio 24, against 8.78 MHz from the sampled-loop equations with the same gains, while ratios 14 and 28 read 8.03 and 8.05 MHz. About 20 cycles after each phase step the code error jumped by 3 LSB in one cycle with the fine word almost still, and the loop rang on it by about ±3 ps.

## Cause

rasvel_ctrl registers the thermometer from fine_next[10:5] at the clock edge, but the modulator copies its fraction from fine_word[4:0], which at that edge still holds the previous word. The copy then crosses to ckd4 through the toggle synchronizer, two or three ckd4 cycles more. rasvel_loop has the same one-cycle lag. When the fine word crosses an integer (227 to 221 in 1/32 units in the tt run, 7 + 3/32 to 6 + 29/32), the thermometer drops a unit at once while the fraction stays at its old value for about 6 ns. The DCO runs 0.8 LSB slow for that time, CKV comes 7.8 ps early, and the code drops by 3.

Ratio 24 locks at a word just above an integer, so its responses cross integers 9 times after the eighth cycle, against 3 times at ratios 14 and 28. The behavioural TDC and the measurement are right: the measurement returns the sampled loop's own bandwidth to within 0.01 MHz from its step response.

## Fix

The modulator now copies the loop filter's next fraction (fine_next[4:0]) at REF's rise, half a period before the clk rise that loads the thermometer with the same word's integer. Its toggle synchronizer takes two or three ckd4 cycles, 1.3 to 2.0 ns at 6.0 GHz, so the fraction reaches the DCO within about 0.7 ns of the integer instead of a reference cycle plus 2 ns later. rasvel_loop takes the same change. Neither the loop latency nor the gains change.

Loading the fraction directly (without the held copy) still left about 3 ps of ringing, and moving the thermometer to ckd4 as well removed the jumps but added half a cycle of latency (10.72, 10.48 and 9.36 MHz at ratios 14, 24 and 28). Both were tried on patched copies of rtl/ in the tt model deck and dropped.

| Ratio | Before (CI run of commit e37c480) | After | Sampled-loop equations |
|---|---|---|---|
| 14 | 8.39 MHz | 9.54 MHz | 9.62 MHz |
| 24 | 11.45 MHz | 8.81 MHz | 9.30 MHz |
| 28 | 8.73 MHz | 8.99 MHz | 9.00 MHz |

The "after" figures are from the model bench at tt (`signoff sim signoff/rasvel.toml model --corner tt`, commit 5b543a5), outside CI. The logic bench still passes every case, with the relocks 14 to 28 and back ending within 50 ppm 208 and 226 cycles after the write.
