# Cycles run not started in lock

The first cycles runs at tt placed REF from the pre-roll's DCO period rather than at exactly 4 ns, and measured from the second REF edge. The DCO still ran 0.4% fast from its start-up during the pre-roll, so REF came 3.5 ps a cycle early, and the logic only starts to act four REF edges after the first (reset synchronizer, the decode's first code, its warm-up). The phase drifted by 1.5 to 2 ps a cycle over the first cycles measured.

REF is now placed at exactly 4 ns a cycle, on a CKV edge of the pre-roll taken after the DCO has settled (2.5 ns), and the twelve measured cycles start at the fifth REF edge.
