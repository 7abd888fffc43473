# Integrator stuck above 0.4 V

With 60% input at ss the spine duty fell from 61% to only 59.5% in 20 ns, with vctl creeping up at about 1.2 mV/ns although the averages were 115 mV apart and the integrator's tail current could slew its capacitor at about 30 mV/ns.

The integrator's output reached vctl through a single rvt nmos (nfin=1), the switch that holds vctl while the clock is gated. The 60% case needs vctl near 0.45 V, where that nmos has about 0.25 V of gate drive at ss and passes well under a microampere upwards.

The hold switch is now a pass gate of one slvt nmos and one slvt pmos. The same case settled at 51.5% within 12 ns. When the gate is open both devices see about 0.3 V of reverse gate bias, so vctl still holds.
