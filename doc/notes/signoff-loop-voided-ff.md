# Loop rows voided at ff

The CI run of commit 0083244 failed after 88 minutes. A .ci/run of the same commit on a clean clone showed why: at ff the settling run stops with "timestep too small", the loop bench prints that ngspice error, and signoff voids every figure of the bench's run at ff. count, correction and spur, which the cycles run measures in the same bench, were therefore judged as errors at ff, and they were not on the pending list.

The cycles run itself ended normally at ff (0 count errors, a correction of the right sign, -54.7 dBc in its own log). We listed the three rows as pending at ff with that reason, beside lock. They come off the list when the settling run at ff runs through, which needs the fix of the TDC's fast-corner stops (doc/notes/loop-settle-timestep-ff.md).

.ci/run also stopped at the failed make check without printing the benches' CPU times. It now prints them whatever the verdict and exits with make's status.
