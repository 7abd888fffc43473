# TDC ring load balance

In the first full deck the fast ring ran as slowly as the slow one at trim word 6 (414 ps periods on both, tt), and the caught line never rose. spice/tdc.sp gave every fast ring node an extra wire load, while the slow ring nodes, being ports, had none. That 0.15 fF is worth about 3 ps of step, as much as the whole trim range. The extra loads were removed, so both rings carry only the wire load of their own cell.

The sampler loads its clock (fast ring) side with three gates and its data (slow ring) side with two. On ring probes at tt this made the fast ring 1 ps a step slower than the slow one at equal trim. A 0.05 fF capacitor on the data input evens the two sides, so the trim range of 0 to 5.2 ps (tt) is centred on the 3.0 ps target.
