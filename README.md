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
