# Jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so Rasvel's integrated jitter is an estimate from simulated sensitivities and device noise. We measure how the transistor ring turns injected charge into edge shift, take the device noise from .noise at points of the ring's cycle, and pass every source through the sampled loop in NumPy. The result is not a measured random jitter, and no noiseless transient is read as one.

The kit's model cards set no noise parameters, so every noise figure below comes from BSIM-CMG's defaults.

## Method

The loop is the sampled type-II loop of the behavioural model: a TDC sample every 4 ns, the new word 1.5 reference cycles later, and the proportional and integral gains as codes in 2^-10 and 2^-14 fine LSB per code LSB. The reference and the TDC act at the loop's input, so the loop passes them below its bandwidth. The DCO and the fine-word modulator act at its output, where the loop rejects them below the bandwidth. Every source is written as a one-sided PSD of the DCO's edge time error (s²/Hz), and its band power from 10 kHz to 100 MHz sets its rms.

| Source | Model |
|---|---|
| reference | -150 dBc/Hz flat at 250 MHz |
| TDC | quantization of step²/12 a sample, first-order shaped by the gated rings' held residue |
| modulator | first-order shaping of one fine unit, clocked by ckd4 (f/4) and held for its period |
| DCO | free-running noise from the ring's impulse sensitivity and the held stage's noise current |

### Impulse sensitivity

One transient of the dco bench's deck (ring, clkbuf and their next stages as in the loop) runs at the band and fine word that dco.find_codes gives for 6.0 GHz. A current pulse of 4 fC (2.7 mA for 1.5 ps) is injected into the ring's output node every 7 DCO periods. Each kick lands 1/24 of a period later in the cycle than the one before, so 24 kicks cover one period. A line is fitted to the 4 rising crossings before each kick and to 4 crossings starting 2 periods after it, and the edge shift is the gap between the two lines at the first edge after the kick. The trapezoidal step is limited to 1/200 of a period.

The node capacitance is read from the voltage step of each kick against the same phase one period earlier. With q_max taken as that capacitance times vdd, the normalised sensitivity gives the ISF's rms and dc terms.

### Device noise

Eight points of a quiet period before the first kick give the input and output voltages of the ring stage that drives the output node. For each point a deck holds that stage's input and output at those voltages with sources and runs .noise from 1 kHz to 100 GHz. The noise current into the output node is read through a unit current-controlled source on the output's holding source. KLU breaks .noise, so these decks use the Sparse solver.

The level at 100 GHz is taken as the white part, and it reaches the phase through the whole ISF (the mean of Γ² weighted by the noise at each point). The excess over it (flicker) reaches the phase only through the cycle mean of the ISF weighted by the root of the noise at each point. The three stages are taken as equal, so the ring's noise is three times that of the kicked node.

The held-stage decks count only the noise of the stage's own two devices. The band and fine switches' noise, coupled through their capacitors, is left out, and so is supply noise.

## Budget at tt

The table comes from a stand-alone run of benches/jitter.py at tt on the schematic (DCO and clkbuf with div2, retime and outbuf as loads), from a copy of the corner's header and cells, not from a signoff run. Its gains are those of model/loop.py's loop_gains for the fine gain measured at the codes found and a 3.0 ps TDC step.

| Source | rms, 10 kHz to 100 MHz (ps) | Share of the variance |
|---|---|---|
| DCO | 0.752 | 94.6% |
| modulator | 0.128 | 2.7% |
| reference | 0.096 | 1.5% |
| TDC | 0.084 | 1.2% |
| total | 0.774 | |

The limit is 5 ps rms (stretch 4 ps), at tt.

| Figure of the same run | Value |
|---|---|
| codes (band, fine) | 5, 7 |
| DCO period | 166.59 ps |
| fine gain at the codes | 10.35 MHz per LSB |
| kp, ki, loop gain | 56/1024, 17/16384, 2.301 |
| ISF rms, dc | 0.743, 0.057 |
| output node capacitance | 67.7 fF |
| free-running DCO at 1 MHz | -90.1 dBc/Hz |
| CPU, code search and part | 257 s (144 s and 113 s) |

The same part run at 2 fC a kick gave an ISF rms of 0.747, a DCO share of 0.759 ps and a total of 0.780 ps, so the two kick sizes agree within 1%.

![Phase noise by source at tt](img/phase_noise_tt.png)

The plot is drawn by benches/plot_noise.py from the same run's phase_noise.txt, and the grey band is the integration band. The free-running DCO falls at 20 dB a decade over the whole band. The default flicker of the held stage is large (its corner reaches about 3 MHz where the output is near mid-swing), but it reaches the phase only through the ISF's small dc term and adds 2% to the DCO's noise at 10 kHz. The loop rejects the DCO below its bandwidth (8.0 MHz with 0.98 dB of peaking by the sampled-loop equations), and the total peaks at -103.7 dBc/Hz near 2.3 MHz.

## Running

The model bench is to call `jitter_part(folder, step_s, kp, ki, gain, f_hz)` at tt, with kp, ki (fine LSB per code LSB) and gain as model/loop.py's sampled_response takes them. The part finds its own codes for f_hz unless the caller passes them (`codes=`, as dco.find_codes returns them), which saves about 140 s of CPU. It returns jitter_ps, each source's rms and share, and the ISF and DCO figures, and writes jitter.json and phase_noise.txt in its folder. Its main() runs the part at tt with its own gains, and needs the variables that signoff gives a command bench.

## References

- A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical oscillators," IEEE Journal of Solid-State Circuits, vol. 33, no. 2, 1998.
- A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and phase noise in ring oscillators," IEEE Journal of Solid-State Circuits, vol. 34, no. 6, 1999.
