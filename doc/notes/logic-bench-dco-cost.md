# Cost of the logic bench's DCO

The first plant DCO worked out its period from the band table at every half period: the band lookup, two divisions and a count of the fine bits. Alone, with a held code at 6.0 GHz, it took 0.90 s of CPU for 4000 reference cycles in Icarus, where a bare toggle at the same rate took 0.15 s (best of three runs each, on a machine busy with other simulations). Over the ten cases, about 22000 reference cycles, that is 5 s of CPU for the DCO alone.

We now work out the period only when band, fine or frac changes, and the ring loop just waits half of it. The same run takes 0.27 s, about 1.5 s over the ten cases. The retime flop also schedules CKV only when its level changes rather than on every DCO edge, which saves a few percent more. The whole bench, ten cases, the reset test and both builds, takes about 13 to 20 s of CPU with the logic as it stands.
