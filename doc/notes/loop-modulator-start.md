# CKV walks before the modulator starts

The logic's modulator runs only after the reset synchronizer has seen two REF edges and the first word has crossed to the ckd4 clock, about three REF edges after the first one. Until then frac stays low and the DCO runs on the integer fine code. A word with a fraction of k/32 therefore runs fast by k/32 of a fine LSB of period in every DCO cycle, and CKV walks early by up to about 20 ps over the first three reference cycles.

The first cycles runs placed every REF edge on the pre-roll's last CKV edge, which comes before any REF edge. The measured cycles then started off lock by this walk, and the loop was still pulling it in while the static error and the drift were measured. We did not check how much of the drift at ss in the first sign-off run came from it.

We saw the walk in a development run of the cycles deck at tt, in which a stand-in held the TDC's outputs still. The corrected word was fine 6 with a fraction of 28/32, and CKV moved 6.4 ps and then 6.2 ps earlier against REF over the first two reference cycles. A fine LSB was 0.29 ps of period there, and 28/32 of it over 24 DCO cycles is 6.1 ps.

The loop bench now runs the first three reference cycles on their own (the priming run), with the corrected codes and the same REF edges as the cycles run. The measured REF edges are placed from the CKV edge that follows them, so the fourth REF edge meets CKV at the TDC's pins. In the same development run CKV sat 0.2 ps from REF at that edge and 0.9 ps at the next, where the modulator had only just started. The bench prints the walk as priming_walk_ps.
