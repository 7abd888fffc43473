# Time step of the settle run

The settle deck limits the step to 5 ps. At 1 ps it costs 3.4 times as much (234 s against 69.5 s of CPU for the first 14.5 ns at tt, with the same codes). Larger limits end with "timestep too small":

- 10 ps and 20 ps fail at 97 ps, during the start from `uic`, and with the first 300 ps paced at 1 ps they still fail near 0.4 ns.
- 7 ps fails at 10.5 ns.

Without `uic` the operating point does not converge. The behavioural deck keeps 1 ps, because there CKV reaches the TDC model through a bridge and a crossing is only seen at a time point.
