# Oscillator start before the logic drives it

The 8-cycle behavioural run started with CKV 65 ps ahead of REF instead of 30 ps behind it. At the operating point the logic outputs are still 0, so for about 11 ps, until the bridges had ramped, the divider saw a modulus of 0 (ratio 2, after its guard) and the DCO ran in band 0. The divider phase gained about 0.03 of a cycle, about 100 ps of CKV.

Both Verilog-A models now take `tstart` and hold their phases until then. The decks use 50 ps, and the start phases are computed from that time. The same run then started at 30.4 ps.
