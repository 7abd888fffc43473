# Duty at the first enable after power-up

The corrector holds its integrator and both RC averages while en is low, so that after a relock the duty starts where it was left. At the first enable after power-up nothing has been left there. The pass gates have been off since the supply came up, so vctl holds whatever the ramp put on the 200 fF, far below its working range, and the integrator has to pull it up from there while the spine is already running.

The case was seen at ss (0.665 V, 125 C, passives at 1.2) at 6.0 GHz and 50% input duty, in a stand-alone schematic deck made when the fault was reported. That deck is not in the repository, and no bench of the project runs the case. The corrector was driven by outbuf from a kit buffer and en by a kit buffer, with a 100 fF spine. The supply was ramped from 0 V in 2 ns with no initial condition, and en was held low for 10 ns. vctl was 0.068 V at the enable, against the 0.33 to 0.45 V it works at. A low vctl makes the head strong and the foot weak, so the spine rises early and falls late. The first spine cycle had no falling edge, the next three read 95, 92 and 90% duty, and the duty stayed outside 47.5 to 52.5% for 45 cycles (7.5 ns).

No row of the specification binds this case, and it was not mended. The dcc bench starts every case with vctl at 0.6 of the supply and runs its enable case only after settling, so it does not see this. A likely mend, not tried, is to preset vctl near its working point while the logic is in reset.
