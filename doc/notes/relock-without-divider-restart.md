# Relock and cold start without the divider restart

rasvel_ctrl asserts div_restart after frequency acquisition, so that phase acquisition starts near zero phase error rather than anywhere in the reference period. The model bench's divider and the logic bench's plant restart on it, and the relock rows are met in the model on that account. divn has no restart input, so on the chip the restart does nothing.

Without it, the divided clock's phase against REF after frequency acquisition is arbitrary, and PHASE_WIDE starts with the TDC saturated. Four saturated codes are a loss of lock, which sends the loop back to FREQUENCY, and four such attempts start a new band search. After three searches the loop ends in FAILED with cal_fail.

This was seen when the fault was reported, with rasvel_ctrl in Icarus around a behavioural plant fitted to the schematic DCO, dividers and TDC at tt, ss and ff, and a divider that ignores div_restart as divn does, so the figures below are from a model, not the schematic. That bench is not in the repository. At ratio 24 from reset and on CTRL writes from 14 to 28 and back, the sequencer cycled through FREQUENCY, RESTART, PHASE_WIDE and FREQUENCY about every 78 cycles. Relock from 14 to 28 took 1.56 µs at tt and 3.14 µs at ff, and from 28 to 14 it took 2.81 µs at tt and 1.76 µs at ff, against 1.5 µs. At ss the loop did not lock at ratio 14 in the first place. Of five cold starts a corner from different REF phases, one at each corner ended in cal_fail, and the others locked after 1,581 to 2,945 cycles. With a divider that restarts, every case locked and relocked within 0.70 to 0.97 µs.

The mend is the restart input on divn (pending, divider_restart). Until it is built, the relock rows are met in the model only.
