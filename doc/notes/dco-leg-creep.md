# DCO slows for tens of nanoseconds after start

The ring's period keeps growing long after the start-up settling that dco-settling.md describes. We ran the dco bench's deck at tt (schematic, clkbuf with its real next stages) for 72 ns at band 5, fine 7, the code for 6.0 GHz. The mean period over 24-cycle windows was:

| Window start (ns) | Period (ps) |
|---|---|
| 0.1 | 166.562 |
| 4.1 | 166.684 |
| 8.1 | 166.696 |
| 16.1 | 166.705 |
| 24.1 | 166.708 |
| 40.1 | 166.711 |
| 56.1 | 166.711 |

So the ring runs about 160 ppm slower from 40 ns on than over the 1.5 to 5.5 ns window where the dco bench finds its codes, and about 0.1% slower than over the first few nanoseconds. Two 40 ns runs at tt separate the cause:

- With every band and fine leg switched on (band 31, fine 63) the period stayed at 557.311 ps from 2 ns to 32 ns.
- With every leg switched off (band 0, fine 0) it grew from 95.971 ps at 2 ns to 96.002 ps at 32 ns, about 330 ppm.

The creep therefore comes from the legs that are off. Each leg is a capacitor from a ring node to a switch, and with the switch off the node between them floats. It follows the ring through the capacitor and finds its mean level only through the switch's leakage and junction, which takes tens of nanoseconds. We probed three of these nodes in the 72 ns run, and their mean moved by about 1 mV from 4 ns to 60 ns.

## Effect on the loop

The cycles run measures 20 to 45 ns after the DCO starts, so codes found in the first few nanoseconds leave CKV drifting. The loop bench now runs the dco bench's deck once at the preset code until the end of the cycles measured before the phase step, and adds the period change between the pre-roll's window and the measured cycles to the pre-roll's period before it corrects the codes. It prints that change as dco_creep_ppm.

The same settling follows every leg that the loop switches off, so a fine step may not reach its full size at once. We have not measured how large its slow part is. Neither the behavioural DCO nor the model accounts for it. A fix needs a DC path for the floating node that is weak at the ring's frequency, since a node tied to a rail would load the ring as a leg that is on. None has been tried.
