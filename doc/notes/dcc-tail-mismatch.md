# Integrator tail starved by mismatch

At ff with every resistor and capacitor at +20% (0.735 V, -40 C), case s505_d40 of the dcc bench was still moving in its measured cycles and read 48.37%, so the bench stopped. Its vctl fell from the start value at a steady 5.5 mV/ns and took 15.2 ns to arrive, where the other seeds arrived within 7.2 ns. At ff with 0.665 V and 125 C the same seed read about 1.4 points below the other seeds at each input duty, and 47.31% at 40% input.

We reran the case outside the bench with a zero-volt source in series with the tail device. The tail carried 1.9 µA while its bias diode carried 8.4 µA, and 7.2 µA flowed in the tail of the same case without mismatch. The tail was one rvt device mirrored from one diode, both near threshold, and seed 505 drew threshold offsets 46 mV apart in the direction that weakens the tail. Because the bench gives every device its own offset regardless of size, a wider pair would not have helped. At a quarter of the current the mirror's source resistors drop about 35 mV instead of 130 mV, so they divide the mirror's offset far less, which we take to be why the seed read low at the fast and hot corner.

The tail is now a 30 kohm resistor to ground, which carries no offset. The bias resistor and both devices of the old mirror are gone, so the corrector has 52 devices. Its value was set together with the averages (note Corrector loop ringing at ss and -40 C). The bench figures at each crossing are in Crossed corners, section Results.

All figures here come from the schematic, in dcc bench runs (`signoff sim signoff/rasvel.toml dcc` at the corner named, with `--at` for a crossing) and single cases of its decks, outside CI.
