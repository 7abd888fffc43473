# Settling run holds the phase but never asserts lock

In the sign-off run the settling runs at tt and ss pulled a 30 ps start error in within about 20 cycles and then held CKV within 8 ps of REF at the TDC's pins (tt) and within 6 ps (ss) to the end of the 96 cycles (doc/img/lock_tt.png). The lock flag never rose. At ff, run separately, it rose at cycle 93 and held. The lock detector wants the code within 2 LSB of its target for 32 cycles in a row, and every 10 to 30 cycles one or two codes fell 4 to 7 LSB away from the rest while the phase at the pins moved by a step or less.

The fault is in the TDC's conversion, not in the loop: the fine word stayed within 0.7 LSB (tt) and 0.3 LSB (ss) after cycle 20. The drops are about the size of the six-step head start that the decode subtracts, which points at conversions where the slow ring's head start is lost, and the TDC notes record that the circuit's head start is a delay rather than whole steps and that its start paths bend the code near the TDC's own zero. This was not traced further here, so lock_tt and lock stay on the pending list.
