# Reset edge at time 0 in Icarus

In a standalone Icarus run of `loop_cosim` with `rst_n` low from time 0, `lock` stayed unknown to the end. The asynchronous resets wait on `negedge rst_n`, and the port is set to 0 before those processes start, so no edge is ever seen. The d_cosim shim sets its inputs the same way.

The wrappers now hold their internal reset high for the first 1 fs and then follow `rst_n`, which gives every flop one falling edge. The outputs are unknown only for that femtosecond.
