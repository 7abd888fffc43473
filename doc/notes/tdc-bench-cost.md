# TDC bench too slow for CI

The tdc bench at tt took about 106 CPU-minutes (about 16 s a reference cycle over the trim, 23 held errors of 17 cycles, 33 zero-input cycles and the 128-cycle spectrum), four times its budget of 25. In the first sign-off run its three corners had not finished after 35 minutes and slowed the loop bench, which carries the lock rows, by a factor of about two.

The bench now runs outside CI, as `make tdc CORNER=tt` (configuration sweeps/tdc.toml), and its rows stand on the pending list with the figures of the recorded run. It returns to CI once its cost is back near budget: the per-cycle cost is set by the 4 ps step limit that the rings need to avoid "timestep too small".

## Back in CI

The tdc bench runs in CI again. A reference cycle now costs about 14 s of CPU instead of 16 to 50 (abstol=1e-10, see the note on TDC simulation cost), the spectrum runs as four records of 64 codes in parallel run folders, the trim search takes about four free-running runs instead of seven, and the lead and zero-input means take 8 codes each. The bench still costs several times its budget of 40 CPU-minutes a corner. README gives the CPU time of the last CI run.
