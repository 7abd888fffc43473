# Kit buffer view in the cycles run

The first cycles run at tt took the kit's BUFx2 from its extracted .sp view. That view carries capacitors of a few attofarads and resistors of tens of milliohms, and beside the ring DCO the transient crawled: 0.3 ns of simulated time had not finished after two minutes, and with KLU it stopped with "timestep too small" on a node inside the buffer.

The loop bench now copies BUFx2 from the kit's CDL at run time, with device names that the OSDI models take, into the run's own folder. The loop's own blocks are schematics without parasitics too, so the buffers are judged the same way. The same 0.3 ns then ran in 2 s.
