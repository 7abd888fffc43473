# Rasvel

Rasvel is a per-tile clock generator for an ASAP7 many-core accelerator. It is an all-digital PLL that multiplies a 250 MHz reference by an even ratio from 14 to 28 into a three-stage ring DCO (3.5 to 7.0 GHz) and drives the tile's clock spine. The phase detector is a vernier gated-ring-oscillator TDC: a slow and a fast gated ring hold their phase between conversions, so the quantization error is first-order noise-shaped. TSPC dividers, a DCO-clocked retiming flop and SystemVerilog control close the loop. The nominal operating point is ratio 24 (6.0 GHz).

```
 ref ──► TDC ──code──► logic (clk = ref inverted) ──band, fine, frac──┐
          ▲               │  mod, trim                                │
          ckv             ▼                                           ▼
 retime ◄──div_out── divn (÷7..14) ◄── div2 (÷2) ◄──┬── clkbuf ◄── DCO ring
    ▲                                  │            │
    └──────────── ck ──────────────────┼────────────┴──► outbuf ──► corrector (not built) ──► spine
                                       └──► div2 (÷2) ──ckd4──► delta-sigma modulator
```

## Results

Every figure comes from the schematic with ideal passives spread by corner, in this session's sign-off run on a clean clone (`signoff run signoff/rasvel.toml`). The settling-run retry and the move of the tdc bench out of CI came after that run and change no figure at tt or ss. The loop rows at ff come from `signoff sim signoff/rasvel.toml loop --corner ff`, run again after the settling run learned to repeat a run that stops with "timestep too small" (doc/notes/loop-settle-timestep-ff.md). The tdc figures come from the tdc bench at tt outside CI (see below). Rows not met are on the pending list with their reasons.

| Row | Limit | tt | ss | ff | Bench and run | Status |
|---|---|---|---|---|---|---|
| range_low (GHz) | at most 3.5 | 1.794 | 0.999 | 3.331 | dco | met |
| range_high (GHz) | at least 7.0 | 10.42 | 7.547 | 13.99 | dco | met |
| band_overlap (%) | at least 10 | 17.28 | 17.75 | 15.14 | dco | met |
| divider_fmax (GHz) | at least 7.7 | 27.5 | 19.5 | 35.5 (search top 36) | divider | met |
| retime_margin (ps), own row | at least 10 | 56.95 | 39.58 | 42.94 | divider | met |
| lock_tt, lock | locked | 0 | 0 | 1 (flag from cycle 93) | loop, settle | missed at tt and ss |
| count_tt, count (count errors) | 0 | 0 | 0 | 0 | loop, cycles | met |
| correction_tt, correction | right sign | 1 | 1 | 1 | loop, cycles | met |
| spur (dBc) | at most -32 | -56.3 | -53.3 | -49.7 | loop, cycles | met |
| phase_error (ps), at ss | at most 8 | 9.17 | 10.47 | 9.91 | loop, cycles | missed at ss |
| phase_drift (ps), own row at ss | at most 4 | 0.55 | 10.64 | 0.69 | loop, cycles | missed at ss |
| tdc_linearity (LSB) | at most 0.1 | 12.4 | not run | not run | tdc, tt, partial | missed |
| tdc_range (ps) | at least 100 | 0 | not run | not run | tdc, tt, partial | missed |
| tdc_shaping (dB/decade) | 17 to 23 | not measured | not run | not run | tdc, tt, partial | missed |
| tdc_conversion (ns) | at most 2.0 | 1.36 | not run | not run | tdc, tt, partial | met at tt, not run in CI |
| tdc_step (ps), stretch at ss | at most 2 | 3.06 | not run | not run | tdc, tt, partial | stretch |

Other figures of the same runs:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DCO and clkbuf power at 6.0 GHz (mW) | 0.872 | 0.534 | 1.493 | dco |
| dividers and retime power at 6.0 GHz (mW) | 0.0235 | 0.0203 | 0.0283 | divider |
| loop power, no corrector (mW) | 1.00 | 0.63 | 1.68 | loop, cycles |
| settling run: CKV - REF over its last 32 cycles (ps) | -1.4 | 3.1 | -0.9 | loop, settle |
| devices: DCO and clkbuf / dividers and retime / TDC / whole loop | 95 / 180 / 469 / 804 | | | dco, divider, tdc, loop |

The settling runs pull a 30 ps start error in within about 20 cycles and then hold CKV within 8 ps of REF (doc/img/lock_tt.png), but at tt and ss the lock flag never rises (at ff it rises at cycle 93 and holds). Every 10 to 30 cycles one or two TDC codes fall 4 to 7 LSB away from the rest while the phase moves by a step or less, which restarts the 32-cycle lock count. The TDC's conversion is the open fault of this loop (doc/notes/loop-settle-no-lock.md and the tdc notes).

The tdc bench takes about 106 CPU-minutes a corner, four times its budget, so it runs outside CI as `make tdc CORNER=tt` (doc/notes/tdc-bench-cost.md). Its figures above come from a partial run at tt (21 of 23 held errors; the decks of -35 and -15 ps had stopped with "timestep too small"), computed from those decks with the bench's decode and rasvel/measure.py. ss and ff were not run.

CPU time at tt of the sign-off run: dco 254 s, divider 190 s, loop 3385 s (block benches, settling run of 96 cycles and cycles run). The clean-clone run of this session took about 65 minutes to its loop results at tt and ss; it had the tdc bench in it until that was stopped by hand after 35 minutes, so it is no measure of CI's wall time, which .ci/run prints on its last line.

![DCO tuning curves at tt](doc/img/dco_tuning_tt.png)

![Settling run at tt](doc/img/lock_tt.png)


## Design

| Block | Design |
|---|---|
| dco | three inverter stages of 96 fins at twice the minimum length, a dummy inverter on each stage as fixed load, five binary switched-capacitor bands, 63 thermometer fine loads and one more load toggled by the modulator |
| clkbuf, outbuf | two-inverter buffers; clkbuf is the ring's only load and drives the dividers, the retime flop and outbuf |
| div2 | TSPC divide-by-2, used for ckd2 and ckd4 |
| divn | TSPC loadable down-counter, modulus 7 to 14, reloading at terminal count |
| retime | TSPC flop on the DCO clock that turns div_out into CKV |
| tdc | two gated 15-stage rings, an SR-latch arbiter with a REF-timed stop, fifteen samplers, a period counter and the calibration mux; the trim loads sit on the fast ring |
| rasvel_ctrl | TDC decode, PI loop filter with 1.5 cycles of latency, first-order delta-sigma modulator on five fractional fine bits clocked by ckd4, lock detector |

The logic registers the TDC code at REF's falling edge and writes the DCO word at the next one, so the word changes 2 ns away from any measurement. In this first loop the start-up sequencer, the band search and the trims are stood in for by preset codes, which the loop bench finds at each corner from the block benches (pending list, row logic).

## Closed-loop runs

A transistor run of the whole loop from a phase error to lock would take far longer than 30 minutes a corner, so two runs stand in for it, and every loop figure names its run:

- settle: the transistor TDC and retime flop with the logic in Icarus, around the Verilog-A DCO and divider fitted at the corner to the dco and divider benches, 96 reference cycles from a 30 ps phase error. Locked means the lock flag is asserted and held and the code error stays within 2 LSB over the last 32 cycles.
- cycles: the whole loop on transistors with the logic in Icarus, started in lock from the transistor DCO's own codes for 6.0 GHz (found to 0.3 MHz with short DCO runs) and at the phase the settling run ended on. Four reference cycles prime the logic's reset synchronizer and the decode, then twelve are measured: the first six give the count, the static phase error, its drift and the spur, and a 20 ps phase step follows, after which six cycles give the correction and its sign.

Logic outputs that change during the cycles run (the modulator bit and the fine bits within six codes of the preset) reach the DCO through kit buffer cells. Bits held for the whole run come from the bridge through 1 kohm, about a kit buffer's drive.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine (`signoff help`). The project needs it: `signoff run signoff/rasvel.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in signoff/rasvel.limits.toml. Only SIGNOFF PASS on its last line is signed off. Until every row is met, the run ends SIGNOFF OPEN, and signoff/pending lists each unmet row and each part not built yet, with its reason.

## Getting started

On a fresh machine with the tools on the PATH (ngspice, OpenVAF, Icarus Verilog, signoff and the ASAP7 kit under PDK_ROOT), two commands do all the set-up themselves:

| Command | What it does |
|---|---|
| `make lock` | the main job: the loop bench at the typical corner (block benches, settling run and transistor cycles), then the plot of the settling run in doc/img/lock_tt.png |
| `make check` | the tests: builds the Verilog-A models and the co-simulation images, runs the unit tests, then `signoff run` whole; .ci/run calls the same target |

Both create a Python virtual environment (.venv) with NumPy, SciPy, Matplotlib and pytest. A single bench can be run while designing with `signoff sim signoff/rasvel.toml BENCH --corner tt`.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and tdc.sp joining the TDC's blocks |
| rtl/ | synthesisable SystemVerilog of the loop logic (top rasvel_ctrl) |
| va/ | Verilog-A DCO and divider of the behavioural loop |
| model/ | the behavioural loop and the settling run, with their co-simulation wrappers |
| benches/ | the dco, divider, tdc and loop benches that signoff runs |
| rasvel/ | ngspice runs and the measurement code (edges, TIE, spur, phase, counts, TDC statistics, spectrum slope) |
| tests/ | unit tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | design review table, design notes and plots |
