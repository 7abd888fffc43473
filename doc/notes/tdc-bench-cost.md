# TDC bench too slow for CI

The tdc bench at tt took about 106 CPU-minutes (about 16 s a reference cycle over the trim, 23 held errors of 17 cycles, 33 zero-input cycles and the 128-cycle spectrum), four times its budget of 25. In the first sign-off run its three corners had not finished after 35 minutes and slowed the loop bench, which carries the lock rows, by a factor of about two.

The bench now runs outside CI, as `make tdc CORNER=tt` (configuration sweeps/tdc.toml), and its rows stand on the pending list with the figures of the recorded run. It returns to CI once its cost is back near budget: the per-cycle cost is set by the 4 ps step limit that the rings need to avoid "timestep too small".
