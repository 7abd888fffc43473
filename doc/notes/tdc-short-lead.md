# TDC codes dropped with a shorter slow-ring stop delay

To shorten conversions, the two inverters that delay the slow ring's stop were made stronger, and the lead the decode subtracts fell from 7.1 to 4.9 LSB (tt, lead mode). The held errors then gave codes spread over four or more LSB (0 ps: 5, 4, 4, 6, 4, 6, 5, 2), where the slower delay had given codes within one LSB (5, 4, 5, 4, 4, 5). The catch and the fast ring's stop take about 65 ps, in which the fast ring gains back about 2.5 LSB, so the shorter delay left some conversions with the fast ring level with the slow one or ahead of it.

The stop delay is back to its slower sizing. Conversions are shortened elsewhere.
