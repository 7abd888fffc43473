# First edges of the settle run

The first 3-cycle settle run at tt reported 188 ps of phase error in cycle 0 and 11.6 ps after it. Two things were wrong.

- The REF driver output starts at 0 V under `uic` and crosses mid-swing at 2 ps, which was counted as the first REF edge. Edges before the first REF rise, less a quarter period, are now ignored.
- The pins see the start phase shifted by the REF driver (12.8 ps) and the retime flop (14.4 ps against the assumed 20 ps). The settle run now simulates one cycle first, measures the error at the pins and corrects the start phase before the full run.
