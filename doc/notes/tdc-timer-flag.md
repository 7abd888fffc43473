# Stop timer flagged conversions that had already ended

In the first held run of the repaired arbiter (0 ps, tt) every code came out saturated. The stop timer's latch fired 1.46 ns after REF whether or not the rings had caught, and its output sets the saturation flag.

The latch now needs the catch line low as well, so it stops and flags only a conversion still running. Ring-period mode keeps the timer out too, since that mode runs for the whole REF high window.
