# Spectrum slope from short code records

The scatter of `spectrum_slope` was measured on seeded uniform random sequences, white and first- and second-order differenced, with 300 seeds for each order and length (200 at 8192). The fit is a Hann periodogram regressed against 20 log10(2 sin(pi f / f_ref)) from bin 3 up.

| Codes | Bias (dB/decade) | Standard deviation (dB/decade) |
|---|---|---|
| 128 | within 0.4 | 3.1 |
| 1024 | within 0.1 | 0.9 |
| 2048 | within 0.03 | 0.6 |
| 8192 | within 0.03 | 0.3 |

A Whittle fit with the same window did no better (2.8 dB/decade at 128), and sine tapers bent the second-order slope by 1 to 3 dB/decade. The limit is the information in the record, not the estimator. So the tests read white, first- and second-order sequences of 8192 codes within 1 dB/decade, and a record of 128 codes of random error carries a scatter of about 3 dB/decade, which is as wide as the tdc_shaping window of 17 to 23.

A noiseless run gives a deterministic code, not a random one. At a held error near a simple fraction of the step (1/4, 1/3, 1/2, 1/8 of an LSB) the code is periodic and its spectrum is a set of lines. The first version returned 38 to 67 dB/decade for these, or 22 dB/decade for 1/8, which looks right and means nothing. `spectrum_slope` now refuses a spectrum that scatters more than 10 dB rms around its line. Random records scatter about 5.5 dB rms (7.6 dB at worst in 900 records of 128). Held errors of 0.3 and 0.37 LSB pass this check and read 21.7 and 22.6 dB/decade over 128 codes.
