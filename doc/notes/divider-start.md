# TSPC cells have no operating point

A probe with four div2 instances on one clock (tt, schematic) failed its operating point: gmin stepping and source stepping both failed, then the transient operating point. With one or two instances it got through only after source stepping failed. The dynamic nodes of a TSPC stage float while the clock holds them, so the DC problem has no unique answer.

We start every divider run from zero with uic instead. A probe showed that `.option rshunt=1e9` also gives an operating point, which a larger deck can use if uic does not suit it.

Starting from zero brought a second fault. In timing_14 (tt) div_out rose at 70 ps, before the first clock edge. Every inverter output starts low, so an inverter whose input is also low pulls its output up for a few picoseconds. The divn clock buffer did this and gave the counter flops a false edge. The bench now presets the clock nets, the inverters after them and the counter state to the levels they have with the clock low (QUIET and PRESET in benches/divider.py). A deck that holds these cells and starts with uic needs the same presets, or its first count will be wrong.
