# Loop bench started late in CI

In a .ci/run with the model and dcc benches added, the loop bench at ff had not started after 17 minutes. signoff starts benches in the order of the limits file's rows (dco, divider, tdc, model, loop, dcc, logic) and runs as many at once as `-j` allows, by default one a core. The tdc bench's three runs took three of the eight places for their whole limit, although they run at a lower priority, so the loop bench at ff waited for a model run to end. Counted from there, CI would have ended near 115 minutes, against a hard limit of 120.

## Cause

A place is held by a run, not by the CPU it uses, so the tdc bench, which yields its CPU and cannot end in CI, still holds three places.

## Fix

The Makefile's signoff target passes `-j` twice the cores, so every bench starts at once and the loop bench, which takes longest, runs from the start. The tdc bench's limit is 60 minutes instead of 95. The next .ci/run (commit e37c480) took 4732 s in all.
