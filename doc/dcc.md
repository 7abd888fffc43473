# Duty-cycle corrector

The corrector (spice/dcc.sp, subcircuit dcc) takes the clock from outbuf and drives the tile's 100 fF clock spine. Its last stage is a current-starved inverter whose pull-up and pull-down are both set by one control voltage, vctl. A differential integrator compares the RC averages of the spine and of its complement and moves vctl until they are equal, which puts the spine's duty at 50% whatever the duty at its input. A latch-based clock gate stops the spine low while the loop relocks, and the integrator and both averages are held meanwhile, so the duty is right from the first pulse after the enable. This holds after a hold. At the first enable after power-up the integrator starts from its power-up level, and the first spine cycles are far from 50% duty (this case fails).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | corrector supply and ground |
| in | input | clock from outbuf |
| en | input | spine enable, the logic's lock output, asynchronous to in |
| out | output | clock spine (100 fF in the tile) |

## Design

The device count is kept low, because every device costs simulation time in the loop and dcc benches. The corrector has 52 devices, 24 of them in the integrator.

- Clock gate. A pass-gate latch with a weak keeper is transparent while in is low, so the latched enable (held) can only change between pulses. A NOR of the inverted clock and the inverted latched enable gives in AND held, and a 96-fin inverter drives the output switches from it. A change of en while in is high waits for the next low phase, so the spine never carries a shortened pulse. When disabled, the spine stays low.
- Starved output stage. The switches (400 fins each) sit between the output and the starving devices, an slvt pmos head of 600 fins and an rvt nmos foot of 700 fins, whose gates are both on vctl. A rise in vctl weakens the head and strengthens the foot, so the rising edge comes later and the falling edge earlier, and the duty falls.
- Complement. A NOR of the spine and the inverted latched enable, so the complement is high when the spine is low and low while the clock is gated (doc/notes/dcc-enable-jump.md).
- Averages. Each is 14 kohm and 20 fF, about 0.40 ns at ss, behind a pass gate that opens while the clock is gated.
- Integrator. A five-transistor amplifier with eight slvt input devices a side and four slvt mirror devices a side, each mirror side with a 30 kohm source resistor, and a 30 kohm resistor as its tail. It charges 200 fF through a pass gate that opens while the clock is gated. The spine's average drives the mirror side, so a duty above 50% raises vctl.

| Devices | Size | Reason |
|---|---|---|
| clock inverter | 10 fins each | drives the NOR and the latch pass gate, about 1 fF on outbuf |
| latch pass gate, keeper | 2 fins, keeper 1 fin at 42 nm | the enable driver and pass gate overpower the keeper |
| NOR | pmos 32 fins in series, nmos 16 | the stack needs twice the nmos |
| driver | 96 fins each | fanout of about 8 into the switches |
| switches | 400 fins each | wide enough that the starving devices, not the switches, set the current (doc/notes/dcc-spine-swing.md) |
| head, foot | slvt pmos 600, rvt nmos 700 | balance near vctl = 0.38 V at ss, inside the integrator's best range, with the spine reaching both rails |
| complement NOR | pmos 8 and 8 in series, nmos 5, disable nmos 2 | the pmos stack matches the 4-fin pmos of the inverter it replaced, whose 5-fin nmos centred the 40% and 60% cases at ss |
| average pass gates | slvt 2 fins each | a single nmos rectified (doc/notes/dcc-average-hold.md) |
| averages | 14 kohm, 20 fF | a longer lag let the loop ring at ss and -40 C, a shorter one moved the 60% cases up at ff and 125 C (note Corrector loop ringing at ss and -40 C) |
| input pair | 8 slvt devices a side, 2 fins at 42 nm | each device has its own threshold offset, so eight in parallel cut the pair's offset to about 7.5 mV |
| mirror | 4 slvt devices a side, 1 fin at 42 nm, 30 kohm source resistors | the resistors cut the mirror's offset by about 3.6 and put the mirror near 0.36 V (doc/notes/dcc-mirror-offset.md) |
| tail | 30 kohm | a resistor carries no threshold offset, where a tail mirrored from one diode device fell to a quarter of its current for one seed (note Integrator tail starved by mismatch) |
| integrator pass gate | slvt nmos and rvt pmos, 1 fin each | passes vctl up to 0.5 V (doc/notes/dcc-integrator-pass.md), and the rvt pmos keeps vctl from leaking up while integ sits near the supply (note vctl leaking up while the clock is gated) |
| integrating capacitor | 200 fF | with the averages' lag, settles without ringing (doc/notes/dcc-loop-ringing.md) |

The integrator's offset sets most of the duty error, about 1% of duty for 13 mV at its input at ss. The threshold of the complement NOR adds a smaller share, which grows as the spine's edges slow down at 40% and 60% input.

## Testbench

benches/dcc.py is a command bench. A pulse source with 15 ps edges sets the duty and drives outbuf from the netlist through 1 kohm. outbuf drives the corrector, which drives a spine capacitor of {100f*cscale}. The corrector has its own supply, whose mean current gives the power of the corrector and the spine. The enable is a PWL through 1 kohm, which stands for a kit buffer's drive. outbuf moves the duty by about +0.94% at ss, so a first run without mismatch measures that shift and the source is set to give 40, 50 and 60% at the corrector's input.

Every case runs 90 cycles at 6.0 GHz to settle and 30 more to measure, starting with vctl at 0.6 of the supply and the averages at half. A case whose operating point stops on a gmin stepping failure is run again with gmin stepping skipped, so that ngspice goes straight to source stepping (note dcc bench stopped by gmin stepping). A case has settled when its duty stays within 0.5% of its final value from before the measured cycles on. A case that has not settled can only fail the row, so the bench stops if such a case reads inside 47.5 to 52.5%. The five seeds (101, 202, 303, 404, 505) draw a threshold offset (delvtrand) with the corner's vtsigma for every device of the corrector, in a copy of its subcircuit. duty_pct is the case farthest from 50%, with its sign.

The enable case runs seed 101 at 60% input. After settling, en is dropped and raised twice, 30 cycles apart, once while in is high and once while it is low. It passes when, for both holds, the spine stays within 10% of the supply of ground while gated, the last pulse before and the first pulse after the hold are at least 90% of the settled high time, and the duty is within 47.5 to 52.5% no later than the 4th cycle after the enable. The bench prints enable_ok and the figures behind it.

power_run(folder, vdd) runs the corrector enabled at 6.0 GHz and 50% source duty, without mismatch, and returns the supply power of the corrector and spine in mW, for the loop bench's power row.

| Figure | Meaning |
|---|---|
| duty_pct | worst duty at the spine over seeds and input duties (the duty row, judged at ss) |
| duty_s<seed>_d<input>_pct | duty of each case |
| nominal_duty_pct | duty without mismatch at 50% source duty |
| settle_ns, settle_cycles | longest time to settle within 0.5% over the cases |
| unsettled_cases | cases still moving in their measured cycles |
| power_mw | corrector and spine at 50% input, mean over the seeds |
| enable_glitch_pct, enable_shortest_pulse_pct, enable_cycles, enable_ok | enable case |
| hold_drift_mv_per_us | largest drift of vctl over the two holds |
| dcc_devices | devices in the corrector |

## Results

All figures are from the schematic with ideal passives spread by corner, run by `signoff sim signoff/rasvel.toml dcc` at the corner named, outside CI, on the circuit as it stands. The ss run and the slow and cold run were made before the bench retried a case on a gmin stepping failure, but none of their cases had one, so the retry would not have changed them. The .ci/run of commit 06d94a0 ran the bench at ss only, on the circuit as it stands, and read 51.186% (700 s of CPU).

| Figure | ss | tt |
|---|---|---|
| duty_pct (%) | 51.186 | 48.515 |
| nominal_duty_pct (%) | 49.973 | 49.708 |
| settle_ns | 8.68 | 4.51 |
| power_mw | 0.5359 | 0.5615 |
| enable_glitch_pct | 0.60 | 0.34 |
| enable_shortest_pulse_pct | 98.3 | 99.4 |
| enable_cycles | 0 | 0 |
| hold_drift_mv_per_us | 1.83 | 0.81 |
| cpu_s | 557 | 605 |

power_run() at tt, the loop bench's figure for the corrector and spine, read 0.5640 mW, against 0.5687 mW for the circuit before the changes of the crossed corners (both run alone on the schematic, outside CI).

Duty at the spine at ss, in %:

| Seed | 40% input | 50% input | 60% input |
|---|---|---|---|
| 101 | 49.310 | 50.052 | 50.842 |
| 202 | 49.549 | 50.216 | 51.017 |
| 303 | 49.120 | 49.850 | 50.780 |
| 404 | 49.829 | 50.322 | 51.186 |
| 505 | 49.199 | 49.576 | 50.340 |

The spine's duty still follows the input by about 1.5% from 40 to 60%, from the integrator's finite gain and the complement's threshold on the slower spine edges. The seeds spread it by about ±0.4%.

At 3.5 and 7.0 GHz the cases were run at ss without mismatch through the bench's own simulate(), outside sign-off, with the source set from the 6.0 GHz shift:

| Frequency | Input | Spine | Settled after | Power |
|---|---|---|---|---|
| 3.5 GHz | 39.61% | 48.95% | 5.71 ns | 0.320 mW |
| 3.5 GHz | 59.61% | 50.93% | 9.16 ns | 0.321 mW |
| 7.0 GHz | 40.15% | 49.40% | 4.85 ns | 0.600 mW |
| 7.0 GHz | 60.16% | 50.70% | 4.00 ns | 0.611 mW |

### Crossed corners

The bench was run at the four crossings of Crossed corners with the same commands, each into its own folder. The duty row is held there to its limit, although the sign-off judges it at ss alone.

| Crossing | duty_pct (%) | Worst case | settle_ns | enable_ok | hold_drift_mv_per_us | power_mw | cpu_s |
|---|---|---|---|---|---|---|---|
| Slow and cold (ss, 0.665 V, -40 C, passives +20%) | 48.948 | s101_d40 | 10.48 | 0 | 0.47 | 0.5120 | 440 |
| Fast and hot, low supply (ff, 0.665 V, 125 C, passives -20%) | 47.781 | s505_d40 | 8.85 | 0 | 5.37 | 0.4885 | 540 |
| Fast, passives +20% (ff, 0.735 V, -40 C) | 48.540 | s505_d40 | 6.15 | 1 | 0.42 | 0.7266 | 608 |
| Slow, passives -20% (ss, 0.665 V, 125 C) | 48.306 | s505_d40 | 7.35 | 1 | 3.13 | 0.4331 | 637 |

No case was still moving in its measured cycles at any crossing. At fast and hot with low supply the spine's duty follows the input more than elsewhere, and the cases span 47.78% at 40% input to 52.22% at 60%, because the integrator's output spans most of its swing between those two inputs at 0.665 V.

Before the changes below, the slow and cold crossing and the fast crossing with passives +20% stopped on a case still moving in its measured cycles, and the fast and hot crossing read 47.305%. Three changes mend them:

- The integrator's tail is a 30 kohm resistor instead of a single-device mirror, whose mismatch starved the tail of seed 505 (note Integrator tail starved by mismatch).
- The averages are 14 kohm instead of 20 kohm, which damps the ringing of the loop at ss and -40 C (note Corrector loop ringing at ss and -40 C).
- The pmos of the integrator's pass gate is rvt, which keeps vctl from leaking up while gated after the first two changes (note vctl leaking up while the clock is gated).

The enable case fails its own check at two crossings, where the duty stays above 52.5% for six cycles after the enable at slow and cold and for five at fast and hot with low supply (note Duty after the enable at the crossed corners). It is not part of the duty row.

### Planted fault

The planted fault tests/faults/dcc_complement_from_driver.patch feeds the complement's average from the driver instead of the complement NOR. Applied to a copy of the tree and run by the dcc bench at ss, it pushed the 40% cases to 56.0 to 59.2% and the 60% cases to 38.8 to 42.5%, and the duty row read 38.798%, missed. Case s303_d60 was still moving and read outside the row, which the bench allows. The three cases of seed 303 were run again without gmin stepping (cpu_s 732).

## Limits

- Holds were simulated for 30 cycles (5 ns). vctl drifted by up to 1.8 mV/µs at ss. A hold of 1.5 µs, the relock time, would move vctl by about 3 mV, which by the range vctl spans from 40% to 60% input is about 0.6% of duty for the first cycles after the enable. Longer holds were not simulated.
- The held integrator and averages keep the duty right after a hold only. At the first enable after power-up vctl starts from its power-up level, and the first spine cycles are far from 50% duty (this case fails, note Duty at the first enable after power-up).
- The enable case releases en at two phases of the clock, away from its rising edge. An en edge at the moment the latch closes can leave the latch metastable, as in any latch-based clock gate.
- The bench took 557 s of CPU at ss and 605 s at tt, on a machine shared with other simulations.
