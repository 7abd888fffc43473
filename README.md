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

RESULTS_TABLE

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
