# Co-simulation ports wider than 32 bits

The first behavioural loop run hung at 0.5 ns, the first falling edge of REF, with ngspice idle and no error. We reduced it to a one-bit toggle on a co-simulated module: any module whose output port carried more than about 25 set bits hung at its first output change. The Icarus shim of d_cosim moves one 32-bit VPI word a port, so the 63-bit fine port was read past its end.

The wrappers now split the thermometer into `fine_high[62:32]` and `fine_low[31:0]`, and every port of a co-simulated top stays at 32 bits or less. The node order in the deck is unchanged (fine62 first).
