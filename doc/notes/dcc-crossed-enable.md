# Duty after the enable at the crossed corners

The enable case of the dcc bench (seed 101, 60% input) fails its own check at two crossings, though it does not bear on the duty row. In both the glitch and the pulses around each hold pass, and the duty stays outside 47.5 to 52.5% for more than the four cycles after the enable that the check allows.

At ss with 0.665 V and -40 C the duty climbs from 50.0% to 53.3% within four cycles of the first enable and is back below 52.5% only from the seventh cycle. This was hidden before, because the bench stopped on the unsettled case s404_d40 before it printed the enable figures. During the hold vctl drifts by under 0.1 mV. After the enable it falls by 4.5 mV over about four cycles and then recovers, so the integrator itself answers a disturbance at the enable, probably a step on the averages as their pass gates close. At this corner 1.4 mV of vctl moves the duty by about 2.3% (note Corrector loop ringing at ss and -40 C), so a disturbance that costs well under 1% at ss and 125 C leaves the row here. We did not trace the step further.

At ff with 0.665 V and 125 C the settled duty of the case is 51.98%, close to the row, and the same disturbance lifts it to 52.52% for five cycles. Before the changes of the crossed corners it settled at 51.88% and peaked at 52.499%, so it passed by 0.001 points.

Nothing aimed at the enable was tried. The changes made for the crossed corners moved it as follows, in the bench's runs at these crossings:

| Circuit | ss, -40 C: cycles outside | ff, 125 C: cycles outside |
|---|---|---|
| as before the crossed corners | 7 | 0 |
| tail 25 kohm, averages 10 kohm | 5 | 20, settled above the row |
| tail 30 kohm, averages 14 kohm (as drawn) | 6 | 5 |

All figures here come from the schematic, in dcc bench runs (`signoff sim signoff/rasvel.toml dcc` at the corner named, with `--at` for a crossing) and single cases of its decks, outside CI.
