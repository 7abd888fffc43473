# Saturated codes after a divider restart

In the first relock runs of rasvel_ctrl around the logic bench's plant at tt, a ratio change from 14 to 28 took 485 reference cycles to lock. The band search and the frequency acquisition had found band 3 at fine 22.3, close to the final word of 22.6, and the divider was restarted. Twelve cycles later the loop reported a loss of lock with the fine word at 0. The sequencer stepped the band to 2 as a rail recovery, found the target out of that band's reach, stepped back to band 3 and acquired again, which cost 207 cycles. A change from 14 to 24 ended the same way, on band 4 instead of band 5.

The restart puts CKV one DCO period or less behind REF, so the first conversions can lie beyond the TDC's range and read saturated. The decode gives a saturated code at full scale (511), and the loop filter's proportional path turns that into a kick of about 50 fine LSB with the wide gains. A few such codes drove the word to its rail, and eight cycles there count as a rail loss although the band was right.

rasvel_ctrl now hands a saturated code to the loop filter at 40 LSB (120 ps, just beyond the range) with the arbiter's sign. The loop slews out of saturation at about 30 ps a cycle and the integrator does not wind up. The decode, the loop filter and rasvel_loop are unchanged, so the co-simulation runs keep their behaviour. The same change from 14 to 28 now locks in 276 cycles with no band step, and every ratio change between 14, 24 and 28 locks in 237 to 309 cycles.
