# DCO frequency settling after start

The ring starts from an operating point with one node forced low. The floating nodes of the open band and fine legs then move by a few millivolts over the first nanosecond, and the top band (all legs open) runs about 0.4% fast at first. It settles in about 1.5 ns (band 0, fine 0, tt). Lower bands, with more legs closed, settle faster.

The band sweep measures after 0.6 ns, which is close enough for the range and overlap. Runs that need 0.3 MHz (the fine law and the codes for a target) measure after 1.5 ns over 24 periods. A deck that starts the loop on these codes should give the ring the same 1.5 ns before the phase it measures.
