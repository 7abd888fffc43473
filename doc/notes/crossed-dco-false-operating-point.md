# DCO bench stopped on a false operating point when slow and cold

At ss with 0.665 V and -40 C (passives +20%), the dco bench stopped at the first time point of band 0 fine 0 with "timestep too small, trouble with node band0", at every step limit it tried. The operating point printed before the transient held dummy0 and dummy2 of the DCO at 50 mV, although their inputs were at 0 V, and gave 90 MA in vdd_dco.

## Cause

The bench starts each run from an operating point with the ring kicked (p0 held low against its input) and the clock chain's flops held at their levels. The outputs of the three dummy inverters that load the ring were left free. On the ss models at -40 C the Newton iteration stopped with dummy0 and dummy2 at 50 mV and took that as converged, and the first step of the transient could not leave that point.

The false point is a numerical accident of the start, not a fault of the DCO:

- The same deck converged to the right point at ss at -20, 0 and 125 C, and at tt at -40 C, with the dummies at the supply and 1.3 to 1.9 mA in vdd_dco.
- At the crossing itself, a copy with zero-volt sources in the ring's and the dummies' supply leads found the right point (1.46 mA) and ran through.
- A single 166-fin inverter at the crossing has an ordinary transfer curve.

## Fix

The bench now holds the dummy outputs for the operating point as well, at the levels their inputs give in the kicked state (dummy0 and dummy2 high, dummy1 low). Where the free dummies already converged, they settled at exactly these levels, so the runs there start from the same point as before. The band 0 fine 0 deck then ran at the crossing with a period of 107 ps, and the whole bench ran through there (see Crossed corners, Results). The dco bench with the held dummies (schematic, `signoff sim`) gave the same figures at the sign-off corners as the old start in the .ci/run of commit e37c480.

| Corner | range_low (GHz) | range_high (GHz) | band_overlap (%) | DCO and clkbuf power (mW) |
|---|---|---|---|---|
| tt | 1.7942 | 10.421 | 17.29 | 0.8737 |
| ss | 0.9992 | 7.5467 | 17.74 | 0.5349 |
| ff | 3.3303 | 13.988 | 15.14 | 1.4951 |

## Start-up from the supply

We also looked at how the ring starts on its own. With the supplies ramped from 0 in 200 ps, no preset and a 0.2 fC charge kick on p0 after the ramp, the ring stayed within 1 mV of its midpoint for the 8 ns simulated at the crossing. At tt its swing was 3 mV after 3 ns. With the ring broken at p0's gate and biased at its midpoint, the loop gain where its phase first turns through a full circle is about 1.2e5 at the crossing (at 6 MHz) and 3.7e4 at tt (at 37 MHz). The midpoint is therefore unstable, and a real ring will start from noise, but far more slowly than the bench's kicked start. How long that start takes has not been measured.
