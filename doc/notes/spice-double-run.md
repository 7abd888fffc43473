# TDC decks simulated twice

ngspice in batch mode (`ngspice -b`) runs a deck's analysis once more after its .control block when the deck has .meas lines, even when the control block has already run it. The tdc bench's decks read the code through .meas lines and also called `run` in their control block, so every one of them was simulated twice and the second run was thrown away. We found it in the CI run of commit 59e9b3d, where a tt spectrum record had written its waveforms after 39 minutes and its ngspice process was still running 12 minutes later, with a second "Doing analysis" in its log. The lead and zero-input decks of the first CI run of the day show two analyses in their logs, while the ring decks, the dco decks and the cycles-run decks, which have no .meas lines, show one. A 20 ns RC deck with a .meas line showed two analyses and two copies of its measure.

A `quit` after wrdata now ends each TDC deck after the first run. Every figure was read from the first run's waveforms and measures, and both runs were the same, so no figure changes, and the tdc bench and the loop bench's TDC trim should take about half their CPU time. The CPU times in the README come from runs that still simulated twice.
