# TDC shaping at ss

With the spectrum records back in the sign-off run, the .ci/run of commit 210bf1b read a shaping of 14.28 dB/decade at tt, 4.49 at ss and 14.25 at ff (schematic, four dithered records of 64 codes at +3.7 ps, paced), against 17 to 23.

## What was seen

The quantization error of a record is its code less the known input over the trimmed step. For a first-order shaped TDC it is the difference of two held residues, each under one LSB, so it stays inside ±1 LSB. At ss, read with the bench's own decode from the four records' logs of an earlier run of the same decks, whose commit did not land and which printed the same figures:

| Record | Flagged codes | Mean error (LSB) | rms error (LSB) |
|---|---|---|---|
| spectrum_0 | 0 | 0.13 | 0.46 |
| spectrum_1 | 0 | 0.18 | 0.47 |
| spectrum_2 | 0 | 0.16 | 0.52 |
| spectrum_3 | 0 | 0.10 | 0.57 |

Single errors reach 1.05 to 1.37 LSB in every record, which a carried residue cannot give. The held records agree (the catch spreads below are also those of the run of commit 210bf1b): at ss the fast-ring catch position of a held error spreads over 1.69 LSB, against 1.19 at ff and 0.64 at tt, where a residue alone would keep it under one.

## Cause

Part of the residue is lost or added between one conversion and the next at ss, so the error is partly white and the slope falls. Which node does it is not traced. The held lead at ss is 10 LSB (7.4 at tt, 5.4 at ff), so the slow ring runs longest after the catch there, and the start of each ring after its enable, which the design review names under R45, is the first place to look.

## Fix

None yet. The row stays on the pending list with these figures, and the trace belongs to the issue on the TDC's linearity, whose held lead and ring-start work it shares. At tt and ff the slope is about 14 dB/decade with errors inside ±1 LSB, and a likely cause there is the 4% gain error under tdc_linearity, which leaves part of the ±2 LSB dither in the error.
