# Corrector loop ringing

With 40% input at ss, seed 505 overshot to 51.7%, swung back to 48.5% and was still moving by 0.4% over the last 30 of 120 cycles, so the bench stopped on its settling check. The ringing period was about 45 cycles at 6 GHz, and each swing was about a third of the one before.

The RC averages had a time constant of about 1.15 ns at ss (20 kohm and 40 fF, spread by the corner), which took about 45 degrees of phase at the loop's crossover on top of the integrator's 90.

A 5 kohm resistor in series with the integrating capacitor damped the loop but left about 60 mV of ripple on vctl, which moved the 40% and 60% cases apart by a further 0.8%. We halved the averaging capacitors to 20 fF instead, which halves the lag. The same case then overshot by 0.6% and settled within 60 cycles. The larger ripple on the averages did not move the settled duty by more than 0.1%.
