# CI timed out when every simulation waited at one priority

The .ci/run of commit 1d71cf0, the first with the simulator slots (rasvel/slots.py), did not end within CI's 7,200 s. Every run then waited at one priority and was served in the order it began to wait, and signoff started every bench at once. The tdc bench, which cannot end within CI (pending, tdc_cost), kept four runs a corner waiting, so it took its share of the eight slots for its whole 60 minutes, and the loop bench's settling runs, the sign-off's longest, started late. Before the pool, the tdc bench had run at nice 10 and yielded its cores.

Fix: slot priorities (rasvel/spice.py, set_priority). The loop bench's settling run and its cycles run's chain take the highest, the tdc bench the lowest, so it takes only slots that no other run waits for, and everything else the middle one. The .ci/run of commit 944e5bd then took 4,576 s and that of commit 2b99b5e 4,341 s, with the settling runs at the 2 ps limit, twice as costly as before.
