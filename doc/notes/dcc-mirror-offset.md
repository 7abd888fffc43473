# Integrator offset from its mirror

In the dcc bench at ss, seed 101 read 51.5% at 50% input and 52.4% at 60%, against 49.9% without mismatch. Runs of the same seed with the offsets kept on one group of devices at a time put 1.4% of the 1.7% in the integrator, and there the mirror's two sides differed by 34 mV on average over their four devices, against 2.6 mV for the eight-device input pair.

The mirror was four rvt pmos a side with no degeneration, near threshold, so its transconductance was about half the input pair's and its offset reached the input at half weight. Every device in this bench carries its own 15 mV sigma regardless of size, so wider devices would not help.

The mirror is now four slvt pmos a side with a 30 kohm source resistor each side. The resistors have no offset and cut the mirror's share by about 3.6. slvt keeps the mirror node near 0.36 V despite the resistors' drop, where the integrator's gain is highest for the range vctl needs. Seed 101 then read 50.3% at 50% input and 51.0% at 60%.
