# Crossed corners

The three corners of the sign-off move process, supply, temperature and passives together: tt at 0.70 V and 25 C, ss at 0.665 V and 125 C with every resistor and capacitor at +20%, and ff at 0.735 V and -40 C with them at -20%. The specification's ranges also allow the crossings of those settings, where a block can fail in ways that the three corners do not show. Before the corners count as closed, each block's shortest bench is run once at four crossings, outside CI.

| Crossing | Process | Supply | Temperature | rscale, cscale |
|---|---|---|---|---|
| Slow and cold | ss | 0.665 V | -40 C | 1.2 |
| Fast and hot, low supply | ff | 0.665 V | 125 C | 0.8 |
| Fast, passives +20% | ff | 0.735 V | -40 C | 1.2 |
| Slow, passives -20% | ss | 0.665 V | 125 C | 0.8 |

## Runs

`make crossed` runs the dco, divider and dcc benches at every crossing through `signoff sim`, two benches at a time at nice 10, each into its own folder under build/crossed/. A crossing is its corner with the changed settings given by `--at`, for example:

```
signoff sim signoff/rasvel.toml dcc --corner ff --at vdd=0.665 --at temp=125 --out build/crossed/fast_hot_low/dcc
```

benches/crossed.py then reads the key = value lines that each bench prints to its command.log and writes the table below, with each figure held to the limit of its sign-off row. It fails on a missing run, a missing figure or a garbled line, and when the deck header of a run (its model include, .temp and .param lines) does not carry the settings of the crossing. Note that the duty row is judged at ss alone in the sign-off, but here it is held to its limit at every crossing.

The TDC has no short bench. Its bench needs several CPU-hours a corner, so it was not run at any crossing, and the TDC rows stay open there.

## Results

The table is written by benches/crossed.py from the runs of `make crossed` on the schematic. A figure that a bench did not print is marked as not measured.

The dco run at slow and cold and the divider runs at slow and cold and at fast and hot with low supply were repeated with the same `signoff sim` command after the changes to the benches' start described below. The other runs are from before those changes. The dco change leaves the operating point unchanged wherever the old start converged, and the dco bench gave the same figures at tt, ss and ff as before it. The divider change does not touch the retime window decks in which the divider runs at the two other crossings stopped.

<!-- crossed results begin -->
| Crossing | Row | Figure | Value | Limit | Unit | Status |
|---|---|---|---|---|---|---|
| Slow and cold | range_low | dco.fmin_ghz | 1.1799 | at most 3.5 | GHz | met |
| Slow and cold | range_high | dco.fmax_ghz | 9.3286 | at least 7 | GHz | met |
| Slow and cold | band_overlap | dco.overlap_pct | 18.2 | at least 10 | % | met |
| Slow and cold | divider_fmax | divider.fmax_ghz | 23 | at least 7.7 | GHz | met |
| Slow and cold | retime_margin | divider.retime_margin_ps | 54.38 | at least 10 | ps | met |
| Slow and cold | duty | dcc.duty_pct | 48.948 | 47.5 to 52.5 | % | met |
| Fast and hot, low supply | range_low | dco.fmin_ghz | 2.3019 | at most 3.5 | GHz | met |
| Fast and hot, low supply | range_high | dco.fmax_ghz | 9.7829 | at least 7 | GHz | met |
| Fast and hot, low supply | band_overlap | dco.overlap_pct | 15.94 | at least 10 | % | met |
| Fast and hot, low supply | divider_fmax | divider.fmax_ghz | 28 | at least 7.7 | GHz | met |
| Fast and hot, low supply | retime_margin | divider.retime_margin_ps | 56.18 | at least 10 | ps | met |
| Fast and hot, low supply | duty | dcc.duty_pct | 47.781 | 47.5 to 52.5 | % | met |
| Fast, passives +20% | range_low | dco.fmin_ghz | 2.3866 | at most 3.5 | GHz | met |
| Fast, passives +20% | range_high | dco.fmax_ghz | 13.926 | at least 7 | GHz | met |
| Fast, passives +20% | band_overlap | dco.overlap_pct | 18.07 | at least 10 | % | met |
| Fast, passives +20% | divider_fmax | divider.fmax_ghz | none | at least 7.7 | GHz | **not measured** |
| Fast, passives +20% | retime_margin | divider.retime_margin_ps | none | at least 10 | ps | **not measured** |
| Fast, passives +20% | duty | dcc.duty_pct | 48.54 | 47.5 to 52.5 | % | met |
| Slow, passives -20% | range_low | dco.fmin_ghz | 1.42 | at most 3.5 | GHz | met |
| Slow, passives -20% | range_high | dco.fmax_ghz | 7.5835 | at least 7 | GHz | met |
| Slow, passives -20% | band_overlap | dco.overlap_pct | 14.85 | at least 10 | % | met |
| Slow, passives -20% | divider_fmax | divider.fmax_ghz | none | at least 7.7 | GHz | **not measured** |
| Slow, passives -20% | retime_margin | divider.retime_margin_ps | none | at least 10 | ps | **not measured** |
| Slow, passives -20% | duty | dcc.duty_pct | 48.306 | 47.5 to 52.5 | % | met |
| Slow and cold | tdc rows | tdc.* | not run | | | not run |
| Fast and hot, low supply | tdc rows | tdc.* | not run | | | not run |
| Fast, passives +20% | tdc rows | tdc.* | not run | | | not run |
| Slow, passives -20% | tdc rows | tdc.* | not run | | | not run |
<!-- crossed results end -->

The eight runs that ended printed 140 to 351 s of CPU for dco and divider and 640 to 700 s for dcc. A run that stopped prints no CPU time.

## Runs mended in the bench's start

Two runs first stopped at their start because of the way their bench started its decks, not because of the block. Both benches were mended in their start only, and the runs were repeated.

- Slow and cold, dco. The operating point that starts each run converged falsely on the ss models at -40 C, with two of the DCO's dummy load outputs at 50 mV and 90 MA in the DCO supply, and the first step failed at every step limit. The bench now holds the dummy outputs for the operating point as well (see the note on the DCO bench's false operating point when slow and cold).
- Fast and hot with low supply, divider. The count decks started with uic, which left the flops' inner nodes and the models' internal nodes at 0 V. The counter left its preset state before the first clock edge and lost its first count at every frequency. The chain decks now start from an operating point with every flop node held and a 1 Gohm shunt on every node (see the note on the divider chain upset by its uic start).

## Figures outside and runs that stopped

We did not mend any block here. Each item below stands on the pending list as its own entry.

- Fast with passives +20%, divider. In the fine retime window at 7.0 GHz a data fall arrives 5.4 ps before a clock edge. CKV then falls 75 ps after that edge, and at the next clock edge it shows a 5.4 ps pulse to 0.57 V. The bench counts 10 CKV edges against 9 data steps and stops, so neither divider row is measured.
- Slow with passives -20%, divider. In the fine retime window at 3.5 GHz a data rise arrives 4.4 ps after a clock edge, and CKV shows a 17 ps runt to 0.34 V (just above half the supply) about 30 ps later, before its real rise at the next clock edge. The bench stops on the extra edge as above.

The last two divider cases are the retime flop resolving slowly when data steps land within a few picoseconds of its flip point, which the fine sweep does on purpose. Whether CKV may carry such a runt in the tile, where it clocks the logic, has not been judged.
