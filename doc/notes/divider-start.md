# TSPC cells have no operating point

A probe with four div2 instances on one clock (tt, schematic) failed its operating point: gmin stepping and source stepping both failed, then the transient operating point. With one or two instances it got through only after source stepping failed. The dynamic nodes of a TSPC stage float while the clock holds them, so the DC problem has no unique answer.

We start every divider run from zero with uic instead. A probe showed that `.option rshunt=1e9` also gives an operating point, which a larger deck can use if uic does not suit it.

Starting from zero brought a second fault. In timing_14 (tt) div_out rose at 70 ps, before the first clock edge. Every inverter output starts low, so an inverter whose input is also low pulls its output up for a few picoseconds. The divn clock buffer did this and gave the counter flops a false edge. The bench now presets the clock nets, the inverters after them and the counter state to the levels they have with the clock low (QUIET and PRESET in benches/divider.py). A deck that holds these cells and starts with uic needs the same presets, or its first count will be wrong.

The chain decks no longer start with uic. At ff, 125 C and 0.665 V the uic start lost the first count (doc/notes/crossed-divider-uic-kick.md), so they now start from an operating point with every flop's inner nodes held at their levels for a low clock and a 1 Gohm shunt on every node. Only the retime window decks still start with uic.
