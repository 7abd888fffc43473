import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rasvel import measure, spice  # noqa: E402

import tdc as tdc_bench  # noqa: E402

REF_PERIOD = 4e-9
FIRST_EDGE = 2.5e-9      # first REF rise; REF starts high and falls at 0.5 ns to clear the TDC
REF_EDGE = 20e-12        # REF rise and fall time
RESET_RELEASE = 0.25e-9
CLOCK_START = 50e-12     # oscillator phases run from here, once the logic has set the word
STAGES = 15
COUNT_BITS = 3
TRIM_BITS = 5
CAL_BITS = 3
FINE_UNITS = 63
LOCK_WINDOW_LSB = 2.0
LOCK_TAIL = 32
# 2 ps, the limit the TDC needs while its rings run (doc/tdc-accuracy.md): about 6,300 iterations a
# reference cycle, twice as many as at 5 ps, and about 45 CPU-minutes for the loop bench's run. At 5
# and 4 ps the run stopped at ff with "timestep too small" (note "Settling run stopped at ff"). A
# repeat at a finer limit would not end within the loop bench's time, so a run that stops fails.
SETTLE_STEPS = (2e-12,)
# The paced settling deck runs first, and a run of it that stops falls back to SETTLE_STEPS. Its
# pacer holds the step under 2 ps from 40 ps before every REF and CKV rise until both rings have
# stopped, and the 4 ps limit holds elsewhere (note "Loop bench simulation cost", "Paced settling deck").
# At 6 ps the ff run stopped in its first reset.
SETTLE_PACED_STEP = 4e-12
SETTLE_PACE_HZ = 72e9
PACE_LEAD = 40e-12
XTRTOL = 7                # ngspice's own trtol, which the XSPICE devices otherwise cut to 1
PACED_REVERSAL = 2e-12    # d_cosim step-back allowed among the pacer's rejected points; the logic acts 2 ns from REF
BUFFER = "BUFx2_ASAP7_75t_R"
RECORD = ["time_ps", "code", "error_32", "fine_32", "saturated", "valid", "lock"]


# GAINS
def sampled_response(kp, ki, gain, points=20000):
    """Bandwidth (Hz) and peaking (dB) of the sampled loop, kp and ki in fine LSB per code LSB.

    The word written 1.5 cycles after a sample holds for one cycle, so a cycle's phase change
    averages the words of the two previous samples.
    """
    f = np.linspace(1e4, 0.5 / REF_PERIOD, points)
    z = np.exp(2j * np.pi * f * REF_PERIOD)
    open_loop = gain / 2 * (z ** -2 + z ** -3) * (kp + ki / (1 - 1 / z)) / (1 - 1 / z)
    magnitude = 20 * np.log10(np.abs(open_loop / (1 + open_loop)))
    inside = np.nonzero(magnitude > -3)[0]
    return f[inside[-1]], magnitude.max()


def loop_gains(kfine_hz, step_s, f_hz, bandwidth_hz=8e6, damping=1.3, iterations=60):
    """Gain codes (kp in 2^-10, ki in 2^-14 fine LSB per code LSB) for the bandwidth and damping.

    One fine LSB moves CKV by T Kf / f a cycle, G = T Kf / (f step) code LSB. For the type-II loop
        2 zeta wn T = G kp,   (wn T)^2 = G ki.
    With 1.5 cycles of latency the bandwidth is wider than the continuous 2.98 fn at zeta = 1.3,
    so fn is found by bisection on the sampled loop.
    """
    gain = REF_PERIOD * kfine_hz / (f_hz * step_s)

    def gains(fn):
        wn_t = 2 * np.pi * fn * REF_PERIOD
        return 2 * damping * wn_t / gain, wn_t ** 2 / gain

    low, high = bandwidth_hz / 20, bandwidth_hz
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if sampled_response(*gains(middle), gain)[0] > bandwidth_hz:
            high = middle
        else:
            low = middle
    kp, ki = gains(0.5 * (low + high))
    kp_code, ki_code = int(round(kp * 2 ** 10)), int(round(ki * 2 ** 14))
    if not (0 < kp_code < 1024 and 0 < ki_code < 1024):
        raise ValueError(f"gains out of range: kp {kp_code}, ki {ki_code}")
    bandwidth, peaking = sampled_response(kp_code / 2 ** 10, ki_code / 2 ** 14, gain)
    return {"kp": kp_code, "ki": ki_code, "loop_gain": gain, "bandwidth_hz": bandwidth, "peaking_db": peaking}


# BLOCK PARAMETERS
def default_dco():
    """Band law near 6 GHz: 5% a band, fine range 6.5% of the period, band 8 at fine 32 is 6.0 GHz."""
    params = {}
    for band in range(32):
        empty = 161.3333e-12 * 1.05 ** (band - 8)
        params[f"tempty{band}"] = empty
        params[f"tfull{band}"] = empty * 171.8333 / 161.3333
    params.update({"frac_share": 1.0, "trise": 10e-12, "rout": 200.0, "cout": 1e-15})
    return params


def default_divider():
    return {"tdelay": 60e-12, "tdelay4": 30e-12, "tsetup": 10e-12, "tretime": 20e-12,
            "trise": 10e-12, "rout": 200.0, "cout": 1e-15}


def default_tdc():
    """Behavioural TDC in ps: trimmed step, built-in CKV skew, slow-ring step and stop timer; held lead in steps."""
    return {"step": 3.0, "skew": 20.0, "slow_step": 30.0, "stop": 1600.0, "lead": 4}


def fine_gain(dco, band, fine):
    """DCO gain in Hz per fine LSB at a fine word."""
    empty, full = dco[f"tempty{band}"], dco[f"tfull{band}"]
    period = empty + (full - empty) * fine / FINE_UNITS
    return (full - empty) / FINE_UNITS / period ** 2


def preset_word(dco, f_hz):
    """Band and fine word (integer.5 fraction, as a code) that put the DCO nearest f_hz at mid-fine."""
    best = None
    for band in range(32):
        empty, full = dco[f"tempty{band}"], dco[f"tfull{band}"]
        fine = (1 / f_hz - empty) / (full - empty) * FINE_UNITS
        if 0 <= fine <= FINE_UNITS and (best is None or abs(fine - 31.5) < abs(best[1] - 31.5)):
            best = (band, fine)
    if best is None:
        raise ValueError(f"no band reaches {f_hz / 1e9:.3f} GHz")
    band, fine = best
    return band, min(int(round(fine * 32)), 2047)


# DECK PIECES
def run_stop(cycles):
    return FIRST_EDGE + cycles * REF_PERIOD


def bus(name, width, msb_first=False):
    nodes = [f"{name}{index}" for index in range(width)]
    return list(reversed(nodes)) if msb_first else nodes


def instance_params(params):
    return " ".join(f"{key}={value:.9g}" for key, value in params.items())


def ref_source(vdd, cycles, stop, step=None):
    """REF as a PWL with a corner at each mid-swing crossing, so the bridge sees the edge exactly.

    step = (cycle, seconds) moves REF late from that cycle's rise on.
    """
    half = REF_EDGE / 2
    points = [(0.0, vdd), (0.5e-9 - half, vdd), (0.5e-9, vdd / 2), (0.5e-9 + half, 0.0)]
    for cycle in range(cycles + 1):
        rise = FIRST_EDGE + cycle * REF_PERIOD + (step[1] if step and cycle >= step[0] else 0.0)
        fall = rise + REF_PERIOD / 2
        points += [(rise - half, 0.0), (rise, vdd / 2), (rise + half, vdd),
                   (fall - half, vdd), (fall, vdd / 2), (fall + half, 0.0)]
    points = [point for point in points if point[0] < stop]
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"Vref ref 0 PWL({text})"


def start_phases(dco, divider, band, fine_code, ratio, phase_error_s):
    """DCO and divider phases at the clock start that put the first CKV edge phase_error_s after the first REF edge."""
    empty, full = dco[f"tempty{band}"], dco[f"tfull{band}"]
    f = 1 / (empty + (full - empty) * (fine_code // 32) / FINE_UNITS)
    ckv_edge = FIRST_EDGE + phase_error_s - CLOCK_START
    late = np.floor((divider["tdelay"] + divider["tsetup"]) * f) + 1
    dco_phase = -f * (ckv_edge - divider["tretime"]) % 1.0
    divider_phase = 1 - (f * ckv_edge - late - divider["tretime"] * f) / ratio
    return dco_phase, divider_phase


def logic_image(folder, name):
    """ngspice lowers the case of sim_args, so the image is linked into the run folder by a lower-case name."""
    built = ROOT / "build" / f"{name}.vvp"
    if not built.is_file():
        raise spice.SimulationError(f"{built} is missing; run make build")
    link = Path(folder) / f"{name.lower()}.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    return link.name


def logic_args(vvp, presets, extra=()):
    args = [str(vvp)] + [f"+{key}={value}" for key, value in presets.items()] + ["+record"]
    args += list(extra)
    return " ".join(f'"{arg}"' for arg in args)


def oscillator_lines(dco, divider, dco_phase, divider_phase, load="1f"):
    fine = " ".join(bus("fine", FINE_UNITS))
    return [
        "* BEHAVIOURAL OSCILLATOR AND DIVIDERS",
        f"Ndco vdd 0 {' '.join(bus('band', 5))} {fine} frac out freq rasvel_dco "
        f"{instance_params(dco)} phase0={dco_phase:.9f} tstart={CLOCK_START:.3e}",
        ".model rasvel_dco rasvel_dco",
        f"Ndiv vdd 0 freq {' '.join(bus('mod', 4))} div_out ckd4 ckv_ideal rasvel_divider "
        f"{instance_params(divider)} phase0={divider_phase:.12f} tstart={CLOCK_START:.3e}",
        ".model rasvel_divider rasvel_divider",
        f"Cout out 0 {load}",
        f"Cckd4 ckd4 0 {load}",
    ]


def word_bridges(vdd):
    """Logic outputs that drive the Verilog-A inputs."""
    digital = bus("d_band", 5) + bus("d_fine", FINE_UNITS) + ["d_frac"] + bus("d_mod", 4)
    analog = [name[2:] for name in digital]
    return [
        f"Aword [{' '.join(digital)}] [{' '.join(analog)}] word_out",
        f".model word_out dac_bridge out_low=0 out_high={vdd:.4f} t_rise=10p t_fall=10p",
    ]


def logic_outputs():
    return (bus("d_band", 5, True) + bus("d_fine", FINE_UNITS, True) + ["d_frac"] + bus("d_mod", 4, True)
            + bus("d_trim", TRIM_BITS, True) + bus("d_cal", CAL_BITS, True) + ["d_realign", "d_lock"])


def kit_cell(name, folder):
    """A run-time copy of a kit cell from the kit's CDL, with device names that the OSDI models take.

    The kit's extracted .sp view carries sub-femtofarad and milliohm parasitics that stall the
    transient beside the ring, and the loop's own blocks are schematics too.
    """
    text = Path(os.environ["PDK_ROOT"], "asap7", "netlist", "asap7sc7p5t_28_R.cdl").read_text()
    start = text.find(f".SUBCKT {name} ")
    if start < 0:
        raise spice.SimulationError(f"{name} is not in the kit's CDL")
    body = text[start:text.index(".ENDS", start) + 5]
    body = "\n".join(re.sub(r"^M", "N", line) for line in body.split("\n"))
    body = re.sub(r" w=\S+", "", body)
    path = Path(folder) / f"{name}.cdl.sp"
    path.write_text(body + "\n")
    return path


def control_lines(stop, wave, max_step, uic=False, xtrtol=None):
    return [
        ".control",
        f"pre_osdi {ROOT / 'build' / 'osdi' / 'dco.osdi'}",
        f"pre_osdi {ROOT / 'build' / 'osdi' / 'divider.osdi'}",
        "set num_threads=1",
        *([f"set xtrtol={xtrtol}"] if xtrtol else []),
        # The TDC's stopped rings fail ngspice's current test at the default abstol (see benches/tdc.py).
        "option method=trap abstol=1e-10",
        "save v(ref) v(ckv)",
        f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}{' uic' if uic else ''}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(ref) v(ckv)",
        "rusage all",
        ".endc",
        ".end",
    ]


# BEHAVIOURAL LOOP
def behavioural_deck(folder, dco, divider, tdc, presets, vdd, cycles, phase_error_s, max_step=1e-12, step=None):
    stop = run_stop(cycles)
    band, fine_code = presets["band"], presets["fine"]
    dco_phase, divider_phase = start_phases(dco, divider, band, fine_code, 2 * presets["mod"], phase_error_s)
    tdc_args = [f"+tdc_{key}={value}" for key, value in tdc.items()]
    vvp = logic_image(folder, "loop_cosim")
    lines = [
        "* Rasvel behavioural loop",
        f"Vdd vdd 0 {vdd:.4f}",
        ref_source(vdd, cycles, stop, step),
        f"Vrst rst 0 PWL(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {vdd:.4f})",
        "",
        *oscillator_lines(dco, divider, dco_phase, divider_phase),
        "Cckv ckv 0 1f",
        "Rckv ckv_ideal ckv 1",
        "",
        "* LOGIC AND TDC MODEL",
        "* Thresholds sit 1 mV under mid-swing so that REF's corner at mid-swing switches the bridge.",
        "Ain [ref ckv ckd4 rst] [d_ref d_ckv d_ckd4 d_rst] edge_in",
        f".model edge_in adc_bridge in_low={vdd / 2 - 1e-3:.4f} in_high={vdd / 2 - 1e-3:.4f} "
        "rise_delay=1p fall_delay=1p",
        f"Alogic [d_ref d_ckv d_ckd4 d_rst] [{' '.join(logic_outputs())}] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay=1p sim_args=[{logic_args(vvp, presets, tdc_args)}]",
        *word_bridges(vdd),
        "",
        *control_lines(stop, "wave.txt", max_step),
    ]
    return "\n".join(lines) + "\n", stop


# SETTLE RUN
def ref_rises(cycles, step=None):
    """REF source rises at mid-swing before the run's stop, as ref_source places them."""
    return [FIRST_EDGE + cycle * REF_PERIOD + (step[1] if step and cycle >= step[0] else 0.0)
            for cycle in range(cycles)]


def settle_pacer(hz, rises, stop, vdd):
    """Eight sines across 1 pF, whose truncation error at trtol=7 holds the step near 0.124 ns over hz in GHz.

    Their amplitude is up from PACE_LEAD before every REF rise, while div_out is high and CKV is still
    low (the next retime edge will raise CKV, about 0.12 ns later), through every REF and CKV rise and
    while either ring runs. It is smoothed over 10 ps, so turning it on and off costs few rejected
    points, and with fewer than eight phases the pacer rejects many of its own points.
    """
    # A time point on each side of the clock start, so that trap integrates the oscillator's phase,
    # which starts there as a step of frequency, over a step centred on it. A step that straddles
    # the start moves CKV by up to half of that step.
    window = [(0.0, 0), (CLOCK_START - 10e-15, 0), (CLOCK_START + 10e-15, 0)]
    for edge in sorted(rises):
        window += [(edge - PACE_LEAD - 2e-12, 0), (edge - PACE_LEAD, 1), (edge + 20e-12, 1), (edge + 22e-12, 0)]
    window = [point for point in window if point[0] < stop] + [(stop, 0)]
    half, tenth, twentieth = 0.5 * vdd, 0.1 * vdd, 0.05 * vdd
    pending = f"min(1, max(0, (v(div_out) - {half:g})/{tenth:g}))*min(1, max(0, ({half:g} - v(ckv))/{tenth:g}))"
    rise = "max(0, v(pace_ref) - v(pace_refd)) + max(0, v(pace_ckv) - v(pace_ckvd))"
    run = "max(v(pace_run), v(pace_hold))"
    lines = [
        "* PACER",
        "Vpace_window pace_window 0 PWL(" + " ".join(f"{t:.6e} {level}" for t, level in window) + ")",
        "Bpace_ref pace_ref 0 V = v(ref)",
        "Bpace_ckv pace_ckv 0 V = v(ckv)",
        "Rpace_ref pace_ref pace_refd 100k",
        "Cpace_ref pace_refd 0 1f",
        "Rpace_ckv pace_ckv pace_ckvd 100k",
        "Cpace_ckv pace_ckvd 0 1f",
        "Bpace_run pace_run 0 V = max(v(xtdc.en_s), v(xtdc.en_f))",
        "Rpace_run pace_run pace_hold 30k",
        "Cpace_run pace_hold 0 1f",
        f"Bpace_amp pace_amp 0 V = min(1, max(0, 2*v(pace_window) + 2*{pending}"
        f" + ({rise} - {twentieth:g})/{twentieth:g} + ({run} - {tenth:g})/{2 * tenth:g}))",
        "Rpace_amp pace_amp pace_smooth 10k",
        "Cpace_amp pace_smooth 0 1f",
    ]
    for phase in range(8):
        sine = f"sin({2 * np.pi * hz:.6e}*time + {phase * np.pi / 8:.6f})"
        lines += [f"Bpace{phase} pace{phase} 0 V = v(pace_smooth)*{sine}", f"Cpace{phase} pace{phase} 0 1p"]
    return lines


def settle_deck(folder, header, netlist, dco, divider, presets, vdd, cycles, phase_error_s,
                max_step=SETTLE_STEPS[0], step=None, xtrtol=None, pace_hz=None):
    """The loop with the transistor TDC and retime flop around the Verilog-A oscillator and dividers.

    The XSPICE devices make ngspice cut trtol to 1 for the whole circuit, and xtrtol, when given,
    overrides that. With pace_hz the deck takes settle_pacer, whose step follows the truncation
    error at trtol=7, so xtrtol must then be XTRTOL.
    """
    stop = run_stop(cycles)
    band, fine_code = presets["band"], presets["fine"]
    dco_phase, divider_phase = start_phases(dco, divider, band, fine_code, 2 * presets["mod"], phase_error_s)
    vvp = logic_image(folder, "settle_cosim")
    buffer = kit_cell(BUFFER, folder)

    # Each TDC port meets a top-level net of its own name, and d_cosim takes a vector MSB first.
    slow = ["q0"] + [f"phs{index}" for index in range(1, STAGES)]
    fast = bus("phf", STAGES)
    count = bus("count", COUNT_BITS)
    held = bus("trim", TRIM_BITS) + bus("cal", CAL_BITS)
    outputs = slow + fast + count + ["sign", "sat"]
    tdc_ports = ["vdd", "0", "ref", "ckv"] + bus("cal", CAL_BITS) + bus("trim", TRIM_BITS) + ["realign"] + outputs
    raw = slow[::-1] + fast[::-1] + count[::-1] + ["sign", "sat"]
    scaled = "{1f*cscale}"
    lines = [
        "* Rasvel settle run",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'tdc.sp'}",
        f".include {buffer}",
        "Vdd vdd 0 {vdd}",
        "",
        "* REFERENCE",
        "* Two kit inverters give REF a real edge and source impedance at the TDC.",
        ref_source(vdd, cycles, stop, step).replace("Vref ref ", "Vref ref_src "),
        "Npr1 ref_m ref_src vdd vdd pmos_rvt nfin=2 l=21n",
        "Nnr1 ref_m ref_src 0 0 nmos_rvt nfin=2 l=21n",
        "Npr2 ref ref_m vdd vdd pmos_rvt nfin=2 l=21n",
        "Nnr2 ref ref_m 0 0 nmos_rvt nfin=2 l=21n",
        "Cref_m ref_m 0 {cwire}",
        "Cref ref 0 {cwire}",
        f"Vrst rst 0 PWL(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {vdd:.4f})",
        "",
        *oscillator_lines(dco, divider, dco_phase, divider_phase, scaled),
        f"Cckv_ideal ckv_ideal 0 {scaled}",
        "",
        "* RETIME AND TDC",
        "Xretime vdd 0 div_out out ckv retime",
        "Cdiv_out div_out 0 {cwire}",
        "Cckv ckv 0 {cwire}",
        "Xtdc " + " ".join(tdc_ports) + " tdc",
        *[f"C{name} {name} 0 {{cwire}}" for name in held + ["realign"] + outputs],
        "",
        "* LOGIC",
        f"Ain [ref rst ckd4 {' '.join(raw)}] [d_ref d_rst d_ckd4 {' '.join('d_' + name for name in raw)}] level_in",
        f".model level_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f"Alogic [d_ref d_ckd4 d_rst {' '.join('d_' + name for name in raw)}] [{' '.join(logic_outputs())}] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay=1p sim_args=[{logic_args(vvp, presets)}]",
        *word_bridges(vdd),
        "* Trim and calibration bits are held for the whole run, so they come from a bridge through",
        "* 1 kohm, about a kit buffer's drive. Realign changes during the run and goes through a kit",
        "* buffer, with 100 ohm between the bridge and the buffer's gate to keep the transient moving.",
        f"Aheld [{' '.join('d_' + name for name in held + ['realign'])}] "
        f"[{' '.join(name + '_d' for name in held + ['realign'])}] word_out",
        *[f"R{name} {name}_d {name} {{1k*rscale}}" for name in held],
        "Rrealign realign_d realign_b {100*rscale}",
        f"Xbuf_realign realign_b vdd 0 realign {BUFFER}",
        *[f"C{name}_d {name}_d 0 {{cwire}}" for name in held + ["realign"]],
        "Crealign_b realign_b 0 {cwire}",
        "",
        *(settle_pacer(pace_hz, ref_rises(cycles, step), stop, vdd) + [""] if pace_hz else []),
        "* The rings have no DC solution, so the run starts with uic from their start pattern.",
        ".ic " + " ".join(tdc_bench.ring_ic("xtdc", vdd)),
        "",
        *control_lines(stop, "wave.txt", max_step, uic=True, xtrtol=xtrtol),
    ]
    return "\n".join(lines) + "\n", stop


# RESULTS
def cycle_table(folder, stop, vdd, cycles):
    """Per REF cycle: REF edge time, CKV minus REF at the TDC pins, code, error, fine word, flags and lock."""
    wave = spice.read_wrdata(folder / "wave.txt", stop=stop)
    ref_edges = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    ckv_edges = measure.crossings(wave["time"], wave["v(ckv)"], vdd / 2)

    # Nodes that start at 0 V can cross mid-swing once at start-up, long before the first REF edge.
    ref_edges = ref_edges[ref_edges > FIRST_EDGE - REF_PERIOD / 4]
    ckv_edges = ckv_edges[ckv_edges > FIRST_EDGE - REF_PERIOD / 4]
    if len(ref_edges) < cycles:
        raise spice.SimulationError(f"{len(ref_edges)} REF edges in {folder / 'wave.txt'}, {cycles} expected")
    ref_edges = ref_edges[:cycles]
    phase_error = measure.cycle_phases(ref_edges, ckv_edges)

    record = folder / "cycles.txt"
    if not record.is_file():
        raise spice.SimulationError(f"{record} was not written by the logic")
    lines = record.read_text().strip().split("\n")
    if lines[0].split() != RECORD:
        raise spice.SimulationError(f"{record}: header is not {' '.join(RECORD)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise spice.SimulationError(f"{record}: unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(RECORD):
        raise spice.SimulationError(f"{record}: expected {len(RECORD)} columns")
    column = {name: rows[:, index] for index, name in enumerate(RECORD)}

    # The code of the conversion at REF edge k is registered at the next falling edge of REF.
    scale = {"code": ("code", 1), "error_lsb": ("error_32", 32), "fine": ("fine_32", 32),
             "saturated": ("saturated", 1), "valid": ("valid", 1), "lock": ("lock", 1)}
    table = {name: np.full(cycles, np.nan) for name in scale}
    for index, time_ps in enumerate(column["time_ps"]):
        cycle = int(round((time_ps * 1e-12 - FIRST_EDGE - REF_PERIOD / 2) / REF_PERIOD))
        if 0 <= cycle < cycles:
            for name, (source, divisor) in scale.items():
                table[name][cycle] = column[source][index] / divisor
    missing = np.isnan(table["lock"]).sum()
    if missing:
        raise spice.SimulationError(f"{record}: {missing} reference cycles have no logic record")
    table["cycle"] = np.arange(cycles, dtype=float)
    table["time"] = ref_edges
    table["phase_error_ps"] = phase_error * 1e12
    return table


def write_table(path, table):
    names = ["time", "cycle", "phase_error_ps", "code", "error_lsb", "fine", "saturated", "valid", "lock"]
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def judge(table):
    """Locked when the flag rises and stays up to the end, and the error stays within 2 LSB over the last 32 cycles.

    A dropped code in the last 32 cycles gives no error to judge, so it counts against lock.
    """
    lock = table["lock"]
    dropped = np.nonzero(lock < 0.5)[0]
    lock_cycle = dropped[-1] + 1 if len(dropped) else 0
    held = lock[-1] > 0.5
    tail = np.abs(table["error_lsb"][-LOCK_TAIL:]).max()
    invalid = int(np.sum(table["valid"][-LOCK_TAIL:] < 0.5))
    return {
        "locked": int(held and tail <= LOCK_WINDOW_LSB and invalid == 0),
        "lock_cycle": int(lock_cycle) if held else -1,
        "tail_error_lsb": float(tail),
        "tail_invalid": invalid,
        "tail_phase_error_ps": float(np.abs(table["phase_error_ps"][-LOCK_TAIL:]).max()),
        "tail_mean_phase_error_ps": float(table["phase_error_ps"][-LOCK_TAIL:].mean()),
    }


def before_step(table, step):
    """The cycles ahead of a phase step, on which the lock is judged."""
    if step is None:
        return table
    return {name: values[:step[0]] for name, values in table.items()}


def analysis_time(log):
    """CPU seconds of the transient, as ngspice reports it."""
    found = re.search(r"Total analysis time \(seconds\) = ([-+0-9.eE]+)", log)
    if not found:
        raise spice.SimulationError("ngspice reported no analysis time")
    return float(found.group(1))


def compile_into(target, command):
    """Build into a new file and rename it over the target, so a run that has the old one open keeps it."""
    partial = target.with_name(target.name + ".part")
    subprocess.run(command + [str(partial)], check=True, capture_output=True)
    os.replace(partial, target)


def build():
    """Compile the Verilog-A models and both co-simulation images when they are missing or stale."""
    osdi = ROOT / "build" / "osdi"
    osdi.mkdir(parents=True, exist_ok=True)
    for name in ("dco", "divider"):
        source, target = ROOT / "va" / f"{name}.va", osdi / f"{name}.osdi"
        if not target.is_file() or target.stat().st_mtime < source.stat().st_mtime:
            compile_into(target, ["openvaf", str(source), "-o"])
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    common = [str(ROOT / "model" / name) for name in ("presets.sv", "record.sv")]
    images = {"loop_cosim": [str(ROOT / "model" / "tdc_model.sv")], "settle_cosim": []}
    for top, extra in images.items():
        sources = rtl + common + extra + [str(ROOT / "model" / f"{top}.sv")]
        target = ROOT / "build" / f"{top}.vvp"
        newest = max(Path(source).stat().st_mtime for source in sources)
        if not target.is_file() or target.stat().st_mtime < newest:
            compile_into(target, ["iverilog", "-g2012", "-s", top, *sources, "-o"])


def run_behavioural(folder, f_hz=6.0e9, ratio=24, cycles=96, phase_error_s=30e-12, dco=None, divider=None,
                    tdc=None, vdd=None, step=None):
    """Behavioural loop with the TDC model. step = (cycle, seconds) moves REF late from that cycle on,
    and the lock is then judged on the cycles before it."""
    dco = dco or default_dco()
    divider = divider or default_divider()
    tdc = tdc or default_tdc()
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", 0.7))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build()

    band, fine_code = preset_word(dco, f_hz)
    kfine = fine_gain(dco, band, fine_code / 32)
    gains = loop_gains(kfine, tdc["step"] * 1e-12, f_hz)
    offset = int(round(tdc["skew"] / tdc["step"] * 32))
    presets = {"band": band, "fine": fine_code, "mod": ratio // 2, "trim": 0, "lead": int(tdc["lead"]),
               "offset": offset, "kp": gains["kp"], "ki": gains["ki"]}

    deck, stop = behavioural_deck(folder, dco, divider, tdc, presets, vdd, cycles, phase_error_s, step=step)
    (folder / "cycles.txt").unlink(missing_ok=True)
    log = spice.run(deck, folder, "behavioural")
    table = cycle_table(folder, stop, vdd, cycles)
    write_table(folder / "behavioural_cycles.txt", table)
    result = judge(before_step(table, step))
    result.update({"kp": gains["kp"], "ki": gains["ki"], "bandwidth_mhz": gains["bandwidth_hz"] / 1e6,
                   "peaking_db": gains["peaking_db"], "kfine_mhz": kfine / 1e6, "band": band,
                   "fine_preset": fine_code / 32, "offset_lsb": offset / 32,
                   "initial_phase_error_ps": float(table["phase_error_ps"][0])})
    result["cpu_s"] = analysis_time(log)
    return result, table


def run_settle(folder, dco, divider, tdc, f_hz=6.0e9, ratio=24, cycles=96, phase_error_s=30e-12, max_step=None,
               step=None, pace_hz=None):
    """Settle run at the corner of the environment.

    dco and divider hold the Verilog-A instance parameters fitted at the corner, tdc what the TDC
    bench found: trim (word 0 to 31), step_s (trimmed step), offset_code (mean zero-input code as
    the decode gives it, LSB) and lead (steps the decode subtracts). step = (cycle, seconds) moves
    REF late from that cycle on, and the lock is then judged on the cycles before it. Without
    max_step the paced deck runs first and SETTLE_STEPS follow it, else max_step with pace_hz.
    Writes settle_cycles.txt and returns the judgement and the per-cycle table.
    """
    header, netlist = spice.signoff_files()
    vdd = spice.corner()["vdd"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build()

    band, fine_code = preset_word(dco, f_hz)
    kfine = fine_gain(dco, band, fine_code / 32)
    gains = loop_gains(kfine, tdc["step_s"], f_hz)
    presets = {"band": band, "fine": fine_code, "mod": ratio // 2, "trim": int(tdc["trim"]), "lead": int(tdc["lead"]),
               "offset": int(round(tdc["offset_code"] * 32)), "kp": gains["kp"], "ki": gains["ki"]}

    # START ERROR
    # The REF driver and the retime flop move the first edges at the pins, so one cycle is run
    # first and the start phase is corrected by what it shows. Both runs take the same setting.
    def runs(limit, hz):
        cost = {"cpu_s": 0.0, "iterations": 0, "reference_cycles": 0.0}
        trial = phase_error_s
        for name, length in (("settle_start", 1), ("settle", cycles)):
            (folder / "cycles.txt").unlink(missing_ok=True)
            deck = settle_deck(folder, header, netlist, dco, divider, presets, vdd, length, trial, limit, step,
                               xtrtol=XTRTOL if hz else None, pace_hz=hz)[0]
            log = spice.run(deck, folder, name, reversal_s=PACED_REVERSAL if hz else 0.0)
            cost["cpu_s"] += analysis_time(log)
            cost["iterations"] += spice.iterations(log)[0]
            cost["reference_cycles"] += run_stop(length) / REF_PERIOD
            table = cycle_table(folder, run_stop(length), vdd, length)
            trial += phase_error_s - table["phase_error_ps"][0] * 1e-12
        return table, cost

    # SETTINGS
    # A run that stops with "timestep too small" moves both runs to the next setting.
    settings = [(max_step, pace_hz)]
    if max_step is None:
        settings = [(SETTLE_PACED_STEP, SETTLE_PACE_HZ)] + [(limit, None) for limit in SETTLE_STEPS]
    for index, (limit, hz) in enumerate(settings):
        try:
            table, cost = runs(limit, hz)
            break
        except spice.SimulationError as error:
            if index == len(settings) - 1 or not spice.TIMESTEP.search(str(error)):
                raise

    write_table(folder / "settle_cycles.txt", table)
    result = judge(before_step(table, step))
    result.update({"kp": gains["kp"], "ki": gains["ki"], "bandwidth_mhz": gains["bandwidth_hz"] / 1e6,
                   "peaking_db": gains["peaking_db"], "kfine_mhz": kfine / 1e6, "band": band,
                   "fine_preset": fine_code / 32, "initial_phase_error_ps": float(table["phase_error_ps"][0]),
                   "max_step_ps": limit * 1e12, "pace_ghz": hz / 1e9 if hz else 0.0, "cpu_s": cost["cpu_s"],
                   "iterations": cost["iterations"],
                   "iterations_per_cycle": cost["iterations"] / cost["reference_cycles"]})
    return result, table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")) / "behavioural"
    result, _ = run_behavioural(folder)
    for name in ("locked", "lock_cycle", "tail_error_lsb", "tail_invalid", "tail_phase_error_ps",
                 "tail_mean_phase_error_ps", "initial_phase_error_ps", "kp", "ki", "bandwidth_mhz", "peaking_db",
                 "kfine_mhz", "cpu_s"):
        print(f"{name} = {result[name]:.6g}")
    return 0 if result["locked"] else 1


if __name__ == "__main__":
    sys.exit(main())
