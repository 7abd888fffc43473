# Logic through the stock flow

The loop logic (rasvel_ctrl and the modules under it in rtl/) is taken through the kit's stock OpenROAD-flow-scripts on asap7 to a routed and extracted layout, and timed at the slow and fast corners of the standard cells. rasvel_loop is left out, since only the co-simulation runs use it. The flow's own files are in flow/: config.mk, the constraints (constraint.sdc) and the timing script (timing.tcl). benches/flow.py runs it (`make flow`). It is not a bench of the sign-off configuration yet: its detailed routing alone takes over an hour on two cores, more than CI has, so the flow rows stand on the pending list and are not judged in CI.

## Flow settings

- Synthesis reads the SystemVerilog with read_slang and maps it at the slow corner (CORNER = WC: SS cells, 0.63 V, 100 C).
- Placement, clock tree, repair and routing see both corners (CORNERS = slow fast, from the WC and BC NLDM libraries), with 20 ps of setup and hold margin.
- 45% core utilization, placement density 0.60, RVT cells, seed 42 (OR_SEED) and 2 cores (NUM_CORES).
- After the flow, `make drc` runs the platform's KLayout deck on the final GDS. flow/timing.tcl then times 6_final.odb with the flow's RCX extraction (6_final.spef) and clocks propagated, in one session for each corner with only that corner's libraries loaded, so that each corner keeps its own ckd4 period and clock latencies.

## Constraints

The SDC is in ps and fF, the units of the asap7 libraries. clk is REF inverted, so a REF rise is a falling clk edge. Every path is derated by 5% (0.95 early, 1.05 late).

| Port or clock | Constraint | Why |
|---|---|---|
| clk | 4000 ps | REF at 250 MHz |
| ckd4 | 530 ps at slow and 285 ps at fast, asynchronous to clk | the DCO's top at the corner (7.55 GHz at ss and 13.99 GHz at ff in the dco bench of the CI run of commit 7448126) divided by 4, since the band search visits those bands. The flow repairs both corners to 285 ps |
| ph_s, ph_f, count, sign, sat | input delay 1800 ps (max) and 0 (min) after the clk fall | the code is valid 1.8 ns after REF rises. In the ring-period modes the levels are taken at REF's rise, when the rings may start to move |
| reg_write, reg_addr, reg_wdata | input delay 800 ps (max) and 0 (min) after the clk rise | register bus on clk |
| reg_rdata | output delay 800 ps (max) and 0 (min) to the clk rise | read through reg_addr with no clock |
| band, fine, mod, trim, cal, realign, div_restart, lock | output delay 500 ps (max) and 0 (min) to the clk fall | the words leave on the clk rise and must be settled 0.5 ns before the next REF rise |
| frac | output delay 0 to the next ckd4 rise | one fine load toggled once a ckd4 cycle |
| rst_n | false path | asserted asynchronously, released through the synchronizer of each clock |

Inputs are driven by BUFx2 and outputs carry 2 fF.

## Figures

The bench prints these as `key = value` lines, and fails when the flow fails or when a report it reads is missing or cannot be parsed.

| Figure | Meaning |
|---|---|
| violations | route_violations plus drc_violations, the row flow_violations |
| route_violations | violations left by the detailed router (5_route_drc.rpt) |
| drc_violations | KLayout DRC markers on the final GDS (6_drc_count.rpt) |
| setup_slack_ns, hold_slack_ns | worst slack over both corners, the rows flow_setup and flow_hold |
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | worst slack at each corner |
| derate_pct | derate read back from the constraints, the row flow_derate |
| cells, area_um2 | standard cells of the routed logic and their area, without fill, decap and tap cells |
| cpu_s | CPU time of the bench and every tool it ran |

## Results

The figures below come from a run of these settings stopped after global routing (5_1_grt.odb), timed by flow/timing.tcl at each corner with parasitics estimated from the global routes instead of the RCX extraction. The whole script, run as a sign-off bench with `signoff sim` at tt, was stopped after 71 minutes on 2 cores (about 7400 CPU seconds) in the detailed router's fourth pass, so no routed figure, router count or KLayout DRC count has been read yet.

| Figure | slow | fast |
|---|---|---|
| setup slack (ns) | -1.404 | -0.560 |
| hold slack (ns) | 0.060 | 0.022 |
| derate (%) | 5 | 5 |
| cells | 18319 | |
| area (um2) | 2117.6 | |

Synthesis gives 17559 cells and 2026 um2. Placement, the clock tree and repair add the rest, among them 587 hold buffers inserted after the clock tree. The detailed router left 3476, 384 and 250 violations after its first three passes.

## Failing paths

Setup fails at both corners, and every failing path lies in the RTL, not in the flow settings. These paths were read from the same run after global routing.

- TDC decode (tdc_decode). From ph_s and count through the ring-position decode, the lap multiply, the wrap subtraction, the lead and the sign to u_decode.code and u_decode.last_total. The decode is about 1.8 ns of logic at the slow corner and 0.9 ns at the fast one, against the 0.2 ns between a valid code and REF's fall, and gives -1.40 ns at slow and -0.55 ns at fast. A fix would register the raw ph_s, count, sign and sat at REF's fall and decode from those flops, so that the decode and the loop filter share the following full cycle and the word still changes at the next fall.
- Frequency acquisition (frequency_lock). From the ckd4 count's second synchronizer flop (u_gray.second) through the Gray decode, the count extension and the adders of the fine correction to u_frequency.fine and u_frequency.proposed, in one cycle, -0.35 ns at slow. Registering the extended count (edges) before frequency_lock uses it, or spreading the correction over two cycles, would close it.
- Step trim (trim_search). From the held levels taken at REF's rise (held_level, on the falling clk) through the ring-position decode to u_trim.sum, u_trim.slow_total and u_trim.fast_total, in half a cycle, -0.11 ns at slow. The sums could be taken one cycle later from a copy of the levels on the rising clk.

The ckd4 domain meets its period at both corners (530 ps at slow, 285 ps at fast).
