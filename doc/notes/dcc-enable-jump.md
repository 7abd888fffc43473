# Duty jump after enable

In the enable case of the dcc bench at ss (seed 101, 60% input), the duty rose from 51.1% before the hold to 52.4% about ten cycles after the enable, and took more than 20 cycles to come back.

While the clock is gated the spine is low and its complement was high, so the resistor ends of the two averages sat at the rails. When the pass gates closed again, the charge on those ends and on the pass gates moved avgp down by 16 mV and avgn up by 14 mV. The integrator took the 30 mV step as a short duty and pulled vctl down by 7 mV before the averages recovered.

The complement is now a NOR of the spine and the inverted latched enable, so both resistor ends are low during the hold. Both averages then jump the same way at the enable and the integrator, being differential, ignores the step. In the same case the duty then peaked at 51.8% after the enable and was inside the row from the first cycle.
