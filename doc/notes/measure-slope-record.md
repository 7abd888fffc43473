# Spectrum slope from short code records

The tdc_shaping row reads the slope of the spectrum of the code error (code minus the known input over the step). The first `spectrum_slope` fitted one Hann periodogram and scattered by about 3 dB/decade over 128 codes, as wide as the row's window of 17 to 23, so a correct TDC fell outside the row on a third to a half of seeds (design review, R22 and R26).

## Estimator

Each record now gets a sine multitaper spectrum of five tapers, with its own mean removed. Several records (separate runs) are averaged, weighted by length, on the bin grid of the longest one. The average is fitted against 20 log10(2 sin(pi f / f_ref)) from bin 3 of the shortest record to just below half the code rate, so n-th order shaping reads 20 n.

The tapers spread each bin over about three bins either side, and the mean removal puts the record's end effects into the lowest bins. Both lift the bottom of a steep spectrum, and second-order shaping read 1 to 4 dB/decade low from them. The fit therefore computes the exact mean tapered spectrum, mean removal included, of noise shaped by |2 sin(pi f)|^(2n) at the fitted n, subtracts its departure from the plain shaping curve and fits again until n moves by less than 1e-4. The model is not taken beyond n = 3.

We also tried DPSS tapers (NW of 2 to 4), which read second-order shaping 4 to 5 dB/decade low over 8192 codes before any correction, and a Whittle fit of the same spectra, which scattered about 0.05 dB/decade less at 256 codes but read second-order shaping up to 9 dB/decade low when started at the lowest bins. Eight tapers instead of five gained less than 0.1 dB/decade of scatter once the lowest bins were corrected. For a single record of 256 codes fitted from bin 3, the Whittle bound is 1.23 dB/decade, so little is left to gain at that length.

## Scatter

The table was run with `spectrum_slope` on 2000 seeded records per layout (200 at 8192 codes). The first-order rows come from the `dithered` helper in tests/test_measure.py, an ideal first-order quantizer with a uniform ±2 LSB dither on its input, and the 80% row from the same quantizer keeping 80% of its residue. White noise is uniform, and second order is the second difference of uniform noise. Each layout draws one long row per record and splits it into the runs shown. For layout number k in the table order (1 to 7, and 8 for 4 × 256) the seeds are 10000 k + 1 (first order), + 2 (white), + 3 (second order) and + 4 (80% residue).

| Runs × codes | First order | First order inside 17 to 23 | White | Second order | 80% residue inside 17 to 23 |
|---|---|---|---|---|---|
| 1 × 256 | 20.09 ± 1.39 | 97.0% | -0.01 ± 1.28 | 40.46 ± 1.82 | 26.9% |
| 1 × 512 | 20.03 ± 0.88 | 99.9% | -0.02 ± 0.83 | 40.38 ± 1.26 | 2.3% |
| 1 × 1024 | 20.01 ± 0.59 | 100% | -0.01 ± 0.57 | 40.32 ± 0.91 | 0% |
| 1 × 8192 | 19.99 ± 0.18 | 100% | 0.01 ± 0.20 | 40.11 ± 0.34 | 0% |
| 2 × 128 | 20.01 ± 1.57 | 94.1% | -0.04 ± 1.39 | 40.31 ± 1.94 | 59.8% |
| 4 × 64 | 20.01 ± 1.95 | 88.6% | -0.01 ± 1.61 | 40.17 ± 2.29 | 76.2% |
| 8 × 128 | 20.03 ± 0.76 | 100% | -0.02 ± 0.68 | 40.07 ± 0.96 | 69.5% |
| 4 × 256 | 20.02 ± 0.65 | 100% | -0.01 ± 0.62 | 40.15 ± 0.91 | 11.0% |

Figures are the mean and standard deviation in dB/decade. No white record read inside the row.

Note that short runs do not see a lost residue. A quantizer that keeps 80% of its residue is flat below about f_ref / 30, and runs of 64 or 128 codes put their lowest fitted bin near or above that, so 8 × 128 codes read it as 17.4 dB/decade while one run of 1024 reads 14.5. The bench should therefore judge the row on one long run where it can. In the same records a true first-order TDC read within ±1.5 dB/decade of 20 (R22) on 99.3% of seeds with one run of 1024 codes, 91.3% with 512 and 72.1% with 256.

## Periodic codes

A noiseless run at a held error near a simple fraction of the step gives a periodic code, whose spectrum is a set of lines with no slope. `spectrum_slope` refuses a spectrum that scatters around its fitted line by more than 2.75 times the rms that noise gives in one bin of the average, 10 log10(e) sqrt(psi'(5 R)) with R the effective number of averaged runs (2.04 dB for one run).

The limit was set from `spectrum_fit` over ten layouts (1 × 256, 512, 1024 and 4096, 2 × 128, 3 × 96, 4 × 64, 8 × 64, 8 × 128, and runs of 128, 64 and 100 codes). White, first-order, second-order and 80% residue noise scattered by at most 1.96 times the one-bin rms (1500 seeds of each kind per layout, 200 at 4096, seeds 700000 + i, and 800000 + i for the residue rows). Codes with held errors p/q at three start offsets, of period 2 to 10, scattered by 3.54 times or more. Those of period up to 32 that read between 15 and 25 dB/decade scattered by 3.33 times or more (7/23 over two runs of 128).

Longer periods and shorter runs put the lines closer together than the tapers resolve. Such a code passes the check but reads as a pulse train with a flat spectrum (1/24 over four runs of 64 reads 0 dB/decade), so the row fails it.
