# Fast ring started late from its enable's extra load

The samplers' clear inputs hung on the fast ring's enable pair, fifteen gates more than the slow ring's enables carried. In lead mode, with both rings started from one edge, the fast ring started 5.9 ps after the slow one (tt).

The clear now comes through its own two inverters from the fast enable, and the slow enable carries a dummy of the same size. Lead mode then starts both rings within 0.1 ps at the start-routing output.
