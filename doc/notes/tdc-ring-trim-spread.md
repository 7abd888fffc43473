# TDC ring trim over the corners

The ring has 15 gated stages of slvt devices, a 3-fin pull-up and an 8-fin pull-down at 46 nm between a 3-fin and a 4-fin enable at 21 nm. The trim loads are pmos_slvt capacitors with the gate on a ring node and source, drain and bulk on a trim bit. Bits 3 and 4 load every stage alike (39 nm and 79 nm, one fin). Bits 0 to 2 load a few stages each (see the note on the rising-edge bias). The slow ring is the same cell with every bit high.

## Targets that pull apart

- The slow ring's position delay must be at least 20.7 ps at ff, and the fast ring at the 3.0 ps word at most 34 ps at ss. The ring may therefore be at most 1.79 times slower at ss than at ff.
- A word may be worth about 0.15 ps at ss, and 28 words must still reach 3.0 ps at ff. The trim may therefore be at most 1.40 times stronger at ss than at ff, and less when the step at word 31 is negative at ff.

The old stage missed both. With rvt devices of 3 fins at 21 nm, loaded by the samplers, the position delay was 25.1 ps at ss and 13.4 ps at ff (1.87), and one 21 nm rvt fin on every stage was worth 0.81 ps at ss and 0.53 ps at ff (1.54).

## What lowered the spread

Each figure below comes from both rings run together with their samplers:
- slvt stages. The bare ring spread fell to 1.68, and to 1.58 with 42 nm channels.
- Heavy MOS loading, since an inverted MOS capacitor is larger at ff.
- slvt trim capacitors with long channels. In one ring the full trim range spread 1.28 with slvt loads, 1.31 with lvt, 1.34 with rvt and 1.35 with sram.
- A weak pull-up. The loads slow mostly the rising edge, and the range spread went from 1.28 with a 7-fin pull-up and 4-fin pull-down to 1.24 with 3 and 8 fins and a 3-fin pull-up enable.

A 6-fin enable made the range spread slightly worse with long channels (1.30 against 1.28) and loads the arbiter's drivers more, so the enables stay at 3 and 4 fins.

## Result

The tdc bench trims the ring at every corner and prints the word, its step from both rings' free-running periods and the largest local-step spread. The README gives the figures of the last CI run.
