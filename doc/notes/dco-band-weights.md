# DCO band weights and the fine range

## Long MSB step

The first band array used exactly binary capacitors (8.1 fF per stage for the LSB). On the dco bench at ff (schematic) the worst overlap was 5.6%, between bands 15 and 16, against the 10% row. The steps where a higher bit takes over from the lower ones were long at every corner, and the 15 to 16 step was about 7% longer than its neighbours at tt.

Each band leg is a capacitor in series with its switch, and the node between them carries its own wire load. A switched leg therefore changes the stage load by about its capacitor less that wire load, so every leg loses the same absolute amount and the small bits lose the largest share. We now add ctrim (0.15 fF, scaled with the passives) to every band leg. After the fix the band steps at ff are even to about 2% and the worst overlap moved to the top band.

## Fine range at the top band

With the weights fixed, the worst overlap at ff was 10.9% (bands 0 and 1, cfine 0.60 fF), too close to the row. The fine unit loses a larger share to its wire load than a band leg does, and more so at ff where the passives are 20% small. We raised cfine to 0.63 fF, which gives a worst overlap of 17.3% at tt, 17.8% at ss and 15.1% at ff (dco bench, schematic). This costs fine resolution. The fine unit at 6 GHz is 0.29 ps of period, 0.17% of f (band 5 at tt), above the 0.15% budget. It is 0.005% with the modulator's 1/32.
