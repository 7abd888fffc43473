# TDC rings and samplers with nodes held halfway

## Shared gating rails

The first gated ring had one header and one footer switch shared by all fifteen stages. On a 30 ps held error at tt (schematic, first four-cycle run) every node of both rings sat between 0.2 and 0.5 V after the first stop, so the phase could not be read. The stage that is in mid-edge when the ring stops connects the floating rails to each other, and every node follows the rails. Each stage now has its own enable pair (four devices a stage), and a stopped ring keeps its levels, one partial edge included.

## Sampler clocked by a held node

A stopped fast ring often holds one node near 0.4 V. The sampler on that node is then half clocked, and in the -30 ps run at tt its dynamic node drifted until it pulled the caught line about 350 ps after the clear ended, with no ring running. The next conversions never started. The samplers are now held in clear by the fast ring's own enable pair whenever that ring is stopped, so they only act while its nodes swing.
