# Shared block measurements and the bench's own netlist

Seen: in the .ci/run of commit 20ce9cc, the first with block measurements shared between benches (rasvel/shared.py), signoff took none of the model bench's figures at ss: "the command of bench model never read $SIGNOFF_NETLIST, so its figures are not this circuit's". Bandwidth, peaking and both relock rows read as errors there. At tt and ff the same bench had run one measurement itself (the DCO fit at ff) or a deck of its own (the noise budget at tt), so ngspice had read its netlist.

Cause: at ss every measurement the model bench needs (DCO bands and fit, divider figures, TDC rings) had been run first by the dco, loop, divider and tdc benches, so the model bench read only their results. The results came from the same cells, since each bench's netlist is written from the same spice/ files, but nothing in the model bench's own run showed that, and signoff is right to refuse figures that no read of the bench's own circuit stands behind.

Fix: the key of a shared result now holds the measured cells' subcircuits as the asking bench's own netlist holds them (dco and clkbuf for the DCO; div2, divn and retime for the divider; the five TDC cells for the TDC), so every bench that asks reads its netlist, and a result is read only by a bench whose netlist holds the same cells. A bench whose netlist lacks a measured cell stops with an error. tests/test_shared.py covers the key. Checked with two `signoff sim` runs of the model bench at ss on a scratch copy of this change whose shared folder was moved outside the run folder, so that it outlived the first run: the second read every block measurement from the first (0.08 s of CPU for its blocks) and signoff took its figures (bandwidth 10.22 MHz, peaking 1.055 dB, relocks 0.988 and 0.912 us, as in the .ci/run). No .ci/run has run the change yet.
