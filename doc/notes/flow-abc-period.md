# ABC period read from the SDC

The flow hands ABC a delay target that it reads from the first `-period` in the SDC with sed, before any Tcl runs. Our SDC gives the periods as Tcl variables, so the flow read `$ref_period`, the shell expanded it to nothing, and clock_period.txt was empty. ABC then mapped with no target, and the synthesis log says only that it extracted the period.

We now set ABC_CLOCK_PERIOD_IN_PS to empty in flow/config.mk, so that the mapping for least delay is chosen on purpose and no longer hangs on how the SDC is written. A target of 4000 ps would let ABC map the ckd4 counter and modulator, which run at up to 3.5 GHz, for area.
