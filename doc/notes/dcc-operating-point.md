# dcc bench stopped by gmin stepping

With the planted fault tests/faults/dcc_complement_from_driver.patch applied to a copy of the tree, the dcc bench at ss stopped at case s303_d40 on "Dynamic gmin stepping failed", although the log went on to "Source stepping completed" and the transient ran to its end. The three cases of seed 303 all did the same. The log check of the benches reads any gmin stepping failure as a failed run.

No case of the bench finds its operating point by plain Newton iteration, with or without the fault, and in every other case dynamic gmin stepping completes. We did not trace which node holds the iteration back. Skipping gmin stepping in every case (gminsteps=0) is no cure. With it, source stepping and then the transient operating point failed for the case without mismatch at ff with passives +20%, which gmin stepping solves.

A case whose run stops on a gmin stepping failure is now run once more with gminsteps=0, so ngspice goes from plain iteration straight to source stepping. Any other failure, and any failure of the second run, still stops the bench. The cases that gmin stepping solves run as before.

All figures here come from the schematic, in dcc bench runs (`signoff sim signoff/rasvel.toml dcc` at the corner named, with `--at` for a crossing) and single cases of its decks, outside CI.
