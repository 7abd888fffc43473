# Loop gains with 1.5 cycles of latency

We first set the gains from the continuous type-II equations for 8 MHz and a damping of 1.3. The sampled loop, with the word written 1.5 reference cycles after the sample, then had a closed-loop bandwidth of 13.2 MHz and 1.05 dB of peaking, because the latency widens the response at this damping.

`model/loop.py` now keeps the damping in the ratio of the two gains and finds the natural frequency by bisection on the sampled loop's response. At 6.0 GHz (6 MHz per fine LSB, 3.0 ps step) this gives kp = 97/1024 and ki = 29/16384 fine LSB per code LSB, 8.0 MHz and 0.96 dB (model, tt).
