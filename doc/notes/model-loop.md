# Behavioural loop

The behavioural loop is one ngspice deck built by `model/loop.py`. The DCO and the dividers are Verilog-A models compiled by OpenVAF, and the logic runs in Icarus through d_cosim: `rasvel_loop` (the loop core of rasvel_ctrl, from preset codes) with the behavioural TDC (`model/tdc_model.sv`) in the model, and `rasvel_loop` alone around the transistor TDC and retime flop in the settle run. Both decks use the same oscillator, divider, start-up and per-cycle record, so the two runs can be compared cycle by cycle.

## Oscillator and dividers

The DCO period is linear in the number of fine loads within a band,

    T = Tempty(b) + (Tfull(b) - Tempty(b)) (n + s frac) / 63

where n counts the thermometer inputs that are high and s is the share of the modulator's load in fine units. The phase is the integral of 1/T. The output is a clock with a set 10-90% edge time behind an output resistance, so it can clock a transistor flop. The frequency is also driven on node `freq` (1 V per GHz) for the divider.

The divider integrates f/N, so its phase stays continuous when the modulus changes. It drives `div_out` at `tdelay` after a DCO edge, `ckd4`, and `ckv`, an ideal retime that leaves on the first DCO edge meeting setup after `div_out`. Both models hold their phases until `tstart`, because the logic outputs only reach the Verilog-A inputs after the operating point.

| Model | Instance parameter | Default | Meaning |
|---|---|---|---|
| rasvel_dco | tempty0 to tempty31 | 5% a band, band 8 at 161.33 ps | period with the fine array empty |
| rasvel_dco | tfull0 to tfull31 | 1.065 × tempty | period with the fine array full |
| rasvel_dco | frac_share | 1 | modulator load in fine units |
| rasvel_dco | phase0 | 0 | phase at tstart, cycles |
| both | trise, rout, cout | 10 ps, 200 Ω, 1 fF | output edge and drive |
| both | tstart | 0 | phases held until then (the decks use 50 ps) |
| rasvel_divider | tdelay, tdelay4 | 60 ps, 30 ps | DCO edge to div_out and to ckd4 |
| rasvel_divider | tsetup, tretime | 10 ps, 20 ps | ideal retime setup and clock to q |
| rasvel_divider | phase0, phase4 | 0 | div_out and ckd4 phases at tstart, cycles |

The defaults put band 8 at fine 32 on 6.0 GHz with 6.0 MHz per fine LSB. The loop bench replaces them with the fit from the DCO and divider benches at its corner.

## TDC model

A conversion starts on the first REF or CKV edge after the TDC's reset pulse, which the model places 300 ps after REF falls, and CKV is seen inside the TDC `tdc_skew` late. The slow ring advances by the whole steps of the interval over the step plus the lead it held. A catch leaves it `tdc_lead` steps ahead of the fast ring plus the fraction of a step that was left over. That residue gives the first-order shaping, and the decode subtracts its lead preset.

A conversion is flagged (sat) when the fast ring catches on its first edge, when the leading ring ran more than half a ring period before the lagging edge, or when the stop timer from REF ends it. A stop by the timer leaves the rings with the lead the fast ring had not won back, so the next code is wrong unless the logic realigns them. When realign is high at the reset pulse, both rings go back to the start pattern with no lead, and the lap count is kept.

The outputs change when the conversion ends: both rings' levels and the lap count (modulo 8) in the format that `tdc_decode` reads, the sign and the flag.

| Plusarg | Default | Meaning |
|---|---|---|
| tdc_step | 3.0 ps | trimmed vernier step |
| tdc_skew | 20 ps | extra CKV delay inside the TDC |
| tdc_slow_step | 30 ps | slow ring step (two inverter delays) |
| tdc_stop | 1600 ps | REF to the stop timer |
| tdc_lead | 4 | steps the slow ring leads the fast one after a catch |

## Presets and gains

The co-simulation tops read their presets from plusargs: `band`, `fine` (in 1/32 LSB), `mod`, `trim` (word 0 to 31), `lead` (steps the decode subtracts), `offset` (target code in 1/32 LSB), `kp` (2^-10 fine LSB per code LSB) and `ki` (2^-14). With `+record` they write `cycles.txt`, one line after each falling edge of REF.

One fine LSB moves CKV by T Kf / f per reference cycle, which is G = T Kf / (f step) code LSB. For the type-II loop 2 ζ ωn T = G kp and (ωn T)² = G ki. The word is written 1.5 cycles after the sample, which widens the closed-loop response, so `loop_gains` keeps ζ = 1.3 and finds ωn by bisection on the sampled loop until its bandwidth is 8 MHz. At 6.0 GHz, 6 MHz per LSB and a 3.0 ps step this gives kp = 97 and ki = 29, with 8.0 MHz and 0.96 dB of peaking.

## Runs

REF starts high, falls at 0.5 ns to clear the TDC and rises every 4 ns from 2.5 ns. Reset is released at 0.25 ns and the oscillators start at 50 ps. The logic holds realign high through reset, so the first code after it is dropped and the loop acts on the code of the third REF edge. A run is locked when the lock flag rises and stays up to the last cycle and the code error stays within 2 LSB over the last 32 cycles, with no dropped code among them.

The behavioural deck limits the step to 1 ps, because CKV reaches the TDC model through a bridge. The settle deck starts from the rings' start pattern with `uic` and limits the step to 5 ps, and a run that stops with "timestep too small" is repeated at 4, 3 and 2 ps. It first runs one cycle, measures the error at the TDC pins and corrects the start phase, since the REF driver and the retime flop move the first edges. Realign reaches the TDC through a kit buffer, because it changes during the run.

With the first TDC, the settle run of 96 cycles at tt took about 28 CPU minutes (1692 s), most of it in evaluating the 484 transistors of the TDC (469), the retime flop (11) and the REF driver (4).

Both runs write `<run>_cycles.txt` in wrdata form with one row a reference cycle: time, cycle, phase_error_ps (CKV minus REF at the TDC pins), code, error_lsb, fine, saturated, valid, lock.

| Run | Locked | Lock flag from cycle | Largest error, last 32 | Mean phase error, last 32 | CPU |
|---|---|---|---|---|---|
| default parameters, fine preset 32 | 1 | 43 | 1.66 LSB | -2.0 ps | 78 s |
| band 8 periods 0.04% longer, fine preset 31.59 | 1 | 45 | 0.66 LSB | -1.7 ps | 80 s |

Both are behavioural runs at 6.0 GHz (N = 24) from a 30.4 ps start error, with the default TDC model, at vdd = 0.7 V. With the default parameters, vdd = 0.665 V and 0.735 V give the same codes, because the supply only sets the swing of the model's outputs.

The mean error over the last 32 cycles is the tail of the slow closed-loop pole (about 44 cycles at ζ = 1.3), not a bias of the TDC model.
