# Settle run on a guessed TDC target

The first two full settle runs at tt (96 cycles, default oscillator parameters, TDC trim 7 with an assumed 3.0 ps step) used a guessed target code of 6.7 LSB, and neither asserted lock. From cycle 11 on the phase at the TDC pins stayed between -23 and 0 ps and the fine word within 31.2 to 33.4, but the code error never stayed within 2 LSB for 32 cycles.

The codes show why. Along the way in the pull-in the TDC read 20 at +30.5 ps, 16 at +6 to +18 ps and 11 at 0 ps, so its zero-input code is near 12, not 6.7. Where the average code reaches 6.7 (about -15 to -20 ps, the TDC's own zero with the built-in skew) the conversion is discontinuous:

- the code jumps between +8 and -7 for a 2 ps change at the pins, with no codes between,
- at a steady -13 to -16 ps it alternates between 8 or 9 and 3 or 4.

A phase change of 6 LSB (18 ps) in one cycle would need about 5 fine LSB, and the word moved by less than 1.8, so the jumps are in the conversion. The loop must lock on the offset code that the TDC bench measures in zero-input mode, which keeps the TDC about 20 ps from its own zero. The gap of about ±7 LSB around that zero goes to the TDC's owner.
