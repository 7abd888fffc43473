# vctl leaking up while the clock is gated

With a 25 kohm tail resistor and 10 kohm averages, tried on the way to the changes of the notes Integrator tail starved by mismatch and Corrector loop ringing at ss and -40 C, the enable case of the dcc bench at ss passed, but vctl drifted up by 16.8 mV/µs during the second hold, against 6.5 mV/µs before.

While the clock is gated the integrator still sees the held averages, which differ by whatever ripple and gating step they caught. In the second hold they differed by 49 mV instead of 36 mV, so integ rose to 0.578 V, 87 mV below the supply. The pmos of the pass gate between integ and vctl then had only 87 mV of reverse gate bias, and an slvt device leaks enough there to move the 240 fF. Each change alone raised the drift, to 9.5 mV/µs for the tail resistor and 8.3 mV/µs for the averages.

The pmos of the pass gate is now rvt, and the nmos stays slvt. In the same case the drift fell to 1.6 and 1.8 mV/µs over the two holds, and with the final 30 kohm tail and 14 kohm averages the bench at ss read 1.83 mV/µs. The rvt pmos conducts where vctl is high, at the top of its range, and the slvt nmos still passes the bottom.

All figures here come from the schematic, in dcc bench runs (`signoff sim signoff/rasvel.toml dcc` at the corner named, with `--at` for a crossing) and single cases of its decks, outside CI.
