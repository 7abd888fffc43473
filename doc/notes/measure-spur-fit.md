# Spur fit picked up harmonics of the reference

The first version of `spur_dbc` removed the least-squares line from the TIE and then fitted a line and a tone at f_ref together. A phase tone at 2 or 3 times f_ref, with no content at f_ref at all, then read between -70 and -82 dBc over five to eight reference periods (`test_spur_ignores_other_tones` in tests/test_measure.py, 6.0 GHz edges with beta = 0.05). The reading fell as the record grew and rose with beta.

The cause is that a line is not orthogonal to a sine over whole periods. Removing the line takes part of every harmonic with it, and that part is in turn not orthogonal to the tone at f_ref, so the harmonics leak into the fundamental.

The line is now fitted together with every harmonic of f_ref that the edge rate can carry (11 at ratio 24). A periodic phase is then fully modelled and the line no longer borrows from it. The same tones now read below -220 dBc, and a tone at f_ref with harmonics beside it reads its own level within 0.1 dB.
