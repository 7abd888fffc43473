# DCO fixed load and corner spread

## Top band

A bare ring of 96-fin, 42 nm inverters with the switch arrays reached 23 GHz in the top band at tt, far above what the dividers need. The top is set by a fixed load on each stage. Ideal capacitors would move the top with the passive spread, and at ss (passives 20% large) the top fell to about 6.9 GHz in a hand estimate. We use gate load instead.

The first fixed load was a pair of MOS capacitors per stage (drain, source and bulk tied to a rail). The operating point then needed gmin stepping, with "singular matrix" at the internal thermal node of those devices, and the transient was less robust. A dummy inverter per stage (166 fins, 42 nm, output left on its wire load) gives the same load with no such warning.

## Bottom band

The ring stage is 1.34 times slower at ss and 1.3 times faster at ff when it drives a fanout load. In the bottom bands the load is almost all switched capacitance with slow edges, and the frequency moved by about 1.8 times from tt at both ss and ff on the early sweeps (tt, ss and ff probes of bands 0 and 31). To keep the bottom band at ff below 3.5 GHz, the range at tt is about 1.8 to 10.4 GHz.
