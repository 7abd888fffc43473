import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rasvel import measure, spice  # noqa: E402

import dco  # noqa: E402
import divider  # noqa: E402
import jitter  # noqa: E402
import loop as loop_bench  # noqa: E402
import tdc  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.loop import FINE_UNITS, bus, instance_params  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
STAGES = 15
WORDS = 32
CLOCK_START = 50e-12
RESET_RELEASE = 0.25e-9
FIRST_RISE = 2.5e-9
RATIOS = (14, 24, 28)
LOW_RATIO, HIGH_RATIO, FIRST_RATIO = 14, 28, 24

# CASE LIST
# Every limit is a count of reference cycles. The run ends when the logic's case list ends, and
# the stop time only bounds a run whose relocks all time out.
LOCK_LIMIT = 3000
RELOCK_LIMIT = 800
SETTLE = 48
RESPONSE = 160
HOLD = 64
PHASES = 8
PHASE_STEP = 80e-12      # REF reaches the logic this much earlier, inside the TDC's range
STEPS = 3                # steps a ratio, their transfer functions averaged
PHASE_SHIFT = 1.25e-9    # added at every ratio write, 5/16 of a period
WINDOW = 32
LIMIT_PPM = 50.0

# The step grows to this between CKV rises and shrinks to TFINE at each one. At 50 ps ckd4's
# shortest half period (about 140 ps at the ff top band) still holds two time points.
MAX_STEP = 50e-12
TFINE = 0.25e-12

# Lead and skew of the behavioural TDC, from the tdc bench at tt in the CI run of commit 0083244.
# They need TDC conversions, which this bench cannot afford, and the logic measures both itself.
TDC_LEAD = 7.125
TDC_SKEW_LSB = 3.5
TDC_STOP = 1600.0

RECORD = ["time_ps", "cycle", "lock", "state", "ratio", "band", "fine_32", "error_32", "valid", "saturated", "kp",
          "ki", "gain", "trim", "shift_ps", "event", "value", "edge"]
RATIO_WRITE, PHASE_STEP_EVENT, CASES_DONE = 1, 2, 3


# BUILD
def build():
    """The loop bench's models and images, then the model divider and this bench's image."""
    model_loop.build()
    source, target = ROOT / "va" / "model_divider.va", ROOT / "build" / "osdi" / "model_divider.osdi"
    if not target.is_file() or target.stat().st_mtime < source.stat().st_mtime:
        model_loop.compile_into(target, ["openvaf", str(source), "-o"])
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "model" / name) for name in ("plant_tdc.sv", "model_cosim.sv")]
    image = ROOT / "build" / "model_cosim.vvp"
    if not image.is_file() or image.stat().st_mtime < max(Path(path).stat().st_mtime for path in sources):
        model_loop.compile_into(image, ["iverilog", "-g2012", "-s", "model_cosim", *sources, "-o"])


# DECK
def tdc_args(tdc):
    keys = ("slow_position", "step_first", "step_middle", "step_last", "middle_word", "skew", "lead", "stop")
    return [f"+tdc_{key}={tdc[key]:.6g}" for key in keys]


def case_args():
    return [f"+first_ratio={FIRST_RATIO}", f"+low_ratio={LOW_RATIO}", f"+high_ratio={HIGH_RATIO}",
            f"+lock_limit={LOCK_LIMIT}", f"+relock_limit={RELOCK_LIMIT}", f"+settle={SETTLE}",
            f"+response={RESPONSE}", f"+steps={STEPS}", f"+hold={HOLD}", f"+phases={PHASES}",
            f"+step_ps={PHASE_STEP * 1e12:g}",
            f"+phase_shift_ps={PHASE_SHIFT * 1e12:g}"]


def cycle_limit():
    """Reference cycles of the longest case list: every lock and relock at its limit."""
    relocks = 2 + 2 * PHASES - 1
    return LOCK_LIMIT + len(RATIOS) * (SETTLE + STEPS * RESPONSE) + relocks * (RELOCK_LIMIT + HOLD) + 16


def deck(folder, dco, divider, tdc, vdd, max_step=MAX_STEP):
    stop = FIRST_RISE + cycle_limit() * T_REF
    vvp = model_loop.logic_image(folder, "model_cosim")
    args = " ".join(f'"{arg}"' for arg in [vvp, *case_args(), *tdc_args(tdc)])
    words = bus("d_band", 5, True) + bus("d_fine", FINE_UNITS, True) + ["d_frac"] + bus("d_mod", 4, True)
    lines = [
        "* Rasvel model bench",
        f"Vdd vdd 0 {vdd:.4f}",
        "* REF starts high and falls at 0.5 ns to clear the TDC, then rises every 4 ns from 2.5 ns.",
        f"Vref ref 0 PULSE({vdd:.4f} 0 0.5n 1p 1p {T_REF / 2 - 1e-12:.6e} {T_REF:.6e})",
        f"Vrst rst 0 PWL(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {vdd:.4f})",
        "",
        "* BEHAVIOURAL OSCILLATOR AND DIVIDER",
        f"Ndco vdd 0 {' '.join(bus('band', 5))} {' '.join(bus('fine', FINE_UNITS))} frac out freq rasvel_dco "
        f"{instance_params(dict(dco, cout=0.0))} phase0=0 tstart={CLOCK_START:.3e}",
        ".model rasvel_dco rasvel_dco",
        f"Ndiv vdd 0 freq {' '.join(bus('mod', 4))} hold ckd4 ckv rasvel_model_divider "
        f"{instance_params(divider)} tfine={TFINE:.3e} tstart={CLOCK_START:.3e}",
        ".model rasvel_model_divider rasvel_model_divider",
        "",
        "* LOGIC AND TDC MODEL",
        "Ain [ref ckv ckd4 rst] [d_ref d_ckv d_ckd4 d_rst] edge_in",
        f".model edge_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f"Alogic [d_ref d_ckv d_ckd4 d_rst] [{' '.join(words)} d_hold d_lock d_done] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay=1p sim_args=[{args}]",
        f"Aword [{' '.join(words)}] [{' '.join(name[2:] for name in words)}] word_out",
        f".model word_out dac_bridge out_low=0 out_high={vdd:.4f} t_rise=10p t_fall=10p",
        "* The hold ends on a REF edge and sets CKV's phase, so its edge is short.",
        "Aflags [d_hold d_lock d_done] [hold lock done] flag_out",
        f".model flag_out dac_bridge out_low=0 out_high={vdd:.4f} t_rise=1p t_fall=1p",
        "",
        ".control",
        f"pre_osdi {ROOT / 'build' / 'osdi' / 'dco.osdi'}",
        f"pre_osdi {ROOT / 'build' / 'osdi' / 'model_divider.osdi'}",
        "set num_threads=1",
        "save v(freq) v(done)",
        f"stop when v(done) > {vdd / 2:.4f}",
        f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata model_wave.txt v(freq)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# RUN CHECKS
REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")
LOGIC_EDGE_WINDOW = 10e-12


def reversals(log, clock_edges):
    """Step-backs asked of d_cosim, each checked to lie on one of the logic's clock edges.

    The logic's words change at its clock edge, 2 ns from any conversion, and ngspice can reject
    the step that carried them after Icarus has moved on. spice.run has held each to MAX_STEP. A
    step-back anywhere else could move a CKV edge inside the TDC model, so it fails the run.
    """
    found = [float(later) for later, _ in REVERSAL.findall(log)]
    for later in found:
        index = np.searchsorted(clock_edges, later)
        around = clock_edges[[max(index - 1, 0), min(index, clock_edges.size - 1)]]
        nearest = np.abs(around - later).min()
        if nearest > LOGIC_EDGE_WINDOW:
            raise spice.SimulationError(f"d_cosim went back at {later:.6g} s, {nearest * 1e12:.3g} ps from the logic's "
                                        "clock edge")
    return len(found)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written by the logic")
    lines = path.read_text().strip().split("\n")
    if lines[0].split() != RECORD:
        raise spice.SimulationError(f"{path}: header is not {' '.join(RECORD)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(RECORD):
        raise spice.SimulationError(f"{path}: expected {len(RECORD)} columns on every line")
    record = {name: rows[:, index] for index, name in enumerate(RECORD)}
    if not np.any(record["event"] == CASES_DONE):
        raise spice.SimulationError(f"{path}: the case list did not end within {cycle_limit()} cycles")
    return record


# FIGURES
def ref_edges(stop):
    return FIRST_RISE + 0.5e-12 + T_REF * np.arange(int((stop - FIRST_RISE) / T_REF))


def events(record):
    """Ratio writes, phase steps and the end of the case list in order, each with its REF edge and REF delay."""
    found = []
    for index in np.nonzero(record["event"])[0]:
        found.append({"kind": int(record["event"][index]), "value": int(record["value"][index]),
                      "edge": int(record["edge"][index]), "row": int(index),
                      "shift_ps": float(record["shift_ps"][index])})
    return found


def responses(record, found, cycles, dco, tdc):
    """Closed-loop figures at each ratio from its phase steps, and from the sampled-loop equations."""
    grid = np.arange(0.05e6, 40e6, 0.02e6)
    edges = ref_edges(FIRST_RISE + (len(cycles) + 1) * T_REF)[:len(cycles)]
    groups = {}
    for place, event in enumerate(found):
        if event["kind"] != PHASE_STEP_EVENT:
            continue
        ratio = int(record["ratio"][event["row"]])
        following = found[place + 1]["edge"] if place + 1 < len(found) else len(cycles) - 1
        groups.setdefault(ratio, []).append((event, following - event["edge"] - 1))

    figures = {}
    for ratio, steps in groups.items():
        phase = measure.excess_phase(edges, cycles, ratio, F_REF)
        length = min(RESPONSE - 1, *(room for _, room in steps))
        size = steps[0][0]["value"] * 1e-12
        magnitude = measure.closed_loop_response(phase, [event["edge"] for event, _ in steps], size, T_REF, grid,
                                                 length)
        bandwidth, peaking = measure.bandwidth_peaking(grid, magnitude)

        # The logic's gains and the model's own loop gain just before the first step
        row = steps[0][0]["row"] - 1
        band, fine, trim = int(record["band"][row]), record["fine_32"][row] / 32, int(record["trim"][row])
        step = step_at(tdc, trim) * 1e-12
        gain = T_REF * model_loop.fine_gain(dco, band, fine) / (ratio * F_REF * step)
        kp, ki = int(record["kp"][row]), int(record["ki"][row])
        sampled = model_loop.sampled_response(kp / 2 ** 10, ki / 2 ** 14, gain)
        figures[ratio] = {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking,
                          "sampled_bandwidth_mhz": sampled[0] / 1e6, "sampled_peaking_db": float(sampled[1]),
                          "kp": kp, "ki": ki, "gain": float(gain), "step_s": step, "band": band, "fine": float(fine),
                          "trim": trim, "logic_gain": int(record["gain"][row]), "steps": len(steps)}
    missing = [ratio for ratio in RATIOS if ratio not in figures]
    if missing:
        raise spice.SimulationError(f"no phase step at ratio {missing}")
    return figures


def relocks(found, cycles):
    """Time to within 50 ppm after each ratio change between the low and high ratios, by case."""
    edges = ref_edges(FIRST_RISE + (len(cycles) + 1) * T_REF)[:len(cycles)]
    ends, frequencies = measure.window_frequencies(edges, cycles, WINDOW)
    figures = {"up": {}, "down": {}}
    directions = {(LOW_RATIO, HIGH_RATIO): "up", (HIGH_RATIO, LOW_RATIO): "down"}
    writes = [event for event in found if event["kind"] == RATIO_WRITE]
    for before, event in zip(writes, writes[1:]):
        direction = directions.get((before["value"], event["value"]))
        if direction is None:
            continue
        place = found.index(event)
        stop = edges[found[place + 1]["edge"]] if place + 1 < len(found) else edges[-1]
        # Each case is named by the delay of the logic's REF within a period
        case = f"{event['shift_ps'] % (T_REF * 1e12):.0f}ps"
        figures[direction][case] = measure.settling_time(ends, frequencies, event["value"] * F_REF,
                                                         edges[event["edge"]], stop, LIMIT_PPM)
    for direction, cases in figures.items():
        if len(cases) < PHASES:
            raise spice.SimulationError(f"{len(cases)} relocks {direction}, {PHASES} expected")
    return figures


def step_at(tdc, word):
    """Vernier step of the behavioural TDC at a trim word, as model/plant_tdc.sv draws it."""
    middle = tdc["middle_word"]
    if word <= middle:
        return tdc["step_first"] + (tdc["step_middle"] - tdc["step_first"]) * word / middle
    return tdc["step_middle"] + (tdc["step_last"] - tdc["step_middle"]) * (word - middle) / (WORDS - 1 - middle)


def run_model(folder, dco, divider, tdc, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_cycles.txt").unlink(missing_ok=True)
    text, _ = deck(folder, dco, divider, tdc, vdd)
    log = spice.run(text, folder, "model", reversal_s=MAX_STEP)
    record = read_record(folder / "model_cycles.txt")
    count = reversals(log, record["time_ps"] * 1e-12 - 1e-12)
    wave = spice.read_wrdata(folder / "model_wave.txt")
    edges = ref_edges(wave["time"][-1])
    cycles = measure.cycle_counts(wave["time"], 1e9 * wave["v(freq)"], edges)
    found = events(record)
    return {"record": record, "events": found, "cycles": cycles, "reversals": count,
            "cpu_s": model_loop.analysis_time(log)}


# BLOCK BENCHES AT THE CORNER
def tdc_params(chosen, table):
    """The behavioural TDC from the free-running rings at words 0 and 31 and at the trimmed word."""
    step = chosen["step_s"] * 1e12
    return {"slow_position": chosen["slow_s"] / STAGES * 1e12, "step_first": table[0]["step_s"] * 1e12,
            "step_middle": step, "step_last": table[WORDS - 1]["step_s"] * 1e12, "middle_word": chosen["word"],
            "skew": TDC_SKEW_LSB * step, "lead": TDC_LEAD, "stop": TDC_STOP}


def divider_model(figures):
    """The restart puts CKV on the first DCO edge after REF, half a 6.0 GHz period on average, plus the retime delay."""
    return {"trestart": figures["delay_ps"] * 1e-12 + 0.5 / (FIRST_RATIO * F_REF), "fref": F_REF}


def blocks(folder):
    """Block benches side by side, the DCO at most four ngspice runs at a time and the others two.

    In a sign-off run the dco, divider and tdc benches measure the same blocks at the same time, and
    whichever asks first runs them (rasvel/shared.py), so this bench mostly waits for their results.
    The three go side by side so that a planted fault's run of this bench alone, with nothing to wait
    for, is not three block benches long. Their CPU time is read together.
    """
    start = spice.cpu_seconds()
    with ThreadPoolExecutor(3) as pool:
        dividing = pool.submit(divider.measure, folder / "divider")
        fitting = pool.submit(lambda: dco.fit(dco.measure_bands(folder / "dco", workers=4), folder / "dco", workers=4))
        trimming = pool.submit(tdc.trim_word, folder / "tdc")
        div_figures, fit, (chosen, rings) = dividing.result(), fitting.result(), trimming.result()
    cpu = {"blocks": spice.cpu_seconds() - start}
    return {"dco": loop_bench.dco_params(fit), "divider": divider_model(div_figures), "tdc": tdc_params(chosen, rings),
            "divider_figures": div_figures, "fit": fit, "cpu": cpu}


# BENCH
def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = spice.work_folder()
    build()
    vdd = spice.corner()["vdd"]
    parts = blocks(folder)
    dco_params, divider_params, tdc_model = parts["dco"], parts["divider"], parts["tdc"]
    for name, value in parts["tdc"].items():
        show(f"tdc_{name}", value)
    for name, value in parts["divider"].items():
        show(f"divider_{name}", value)
    show("divider_fmax_ghz", parts["divider_figures"]["fmax_ghz"])
    show("dco_period_per_lsb_mid_ps", parts["fit"]["period_per_lsb_mid_s"] * 1e12)
    show("dco_frac_share", dco_params["frac_share"])
    top = 1 / min(dco_params[f"tempty{band}"] for band in range(WORDS))
    show("dco_top_ghz", top / 1e9)
    show("dco_bottom_ghz", 1e-9 / max(dco_params[f"tfull{band}"] for band in range(WORDS)))

    # The model divider counts at any frequency, so a band beyond the real one's limit would pass unseen.
    if top > parts["divider_figures"]["fmax_ghz"] * 1e9:
        raise spice.SimulationError(f"the top band ({top / 1e9:.3g} GHz) is beyond the divider's limit")

    # MODEL RUN
    run = run_model(folder / "model", dco_params, divider_params, tdc_model, vdd)
    show("model_cycles", len(run["cycles"]))
    show("model_reversals", run["reversals"])

    # BANDWIDTH AND PEAKING
    loop = responses(run["record"], run["events"], run["cycles"], dco_params, tdc_model)
    for ratio, figures in loop.items():
        for name in ("bandwidth_mhz", "peaking_db", "sampled_bandwidth_mhz", "sampled_peaking_db", "kp", "ki", "gain",
                     "logic_gain", "trim"):
            show(f"ratio{ratio}_{name}", figures[name])
    _, bandwidth = measure.worst_inside({ratio: figures["bandwidth_mhz"] for ratio, figures in loop.items()}, 6.0, 10.0)
    _, peaking = measure.largest({ratio: figures["peaking_db"] for ratio, figures in loop.items()})
    show("bandwidth_mhz", bandwidth)
    show("peaking_db", peaking)

    # JITTER
    # The noise budget runs at tt alone, where the row stands, with the logic's own gains at ratio 24.
    nominal = loop[FIRST_RATIO]
    show("jitter_step_s", nominal["step_s"])
    show("jitter_kp", nominal["kp"] / 2 ** 10)
    show("jitter_ki", nominal["ki"] / 2 ** 14)
    show("jitter_gain", nominal["gain"])
    if spice.corner()["name"] == "tt":
        budget = jitter.jitter_part(folder / "jitter", nominal["step_s"], nominal["kp"] / 2 ** 10,
                                    nominal["ki"] / 2 ** 14, nominal["gain"])
        print(f"largest jitter source: {budget.pop('largest_source')}")
        show("cpu_jitter_s", budget.pop("cpu_s"))
        for name, value in budget.items():
            show(name if name.startswith("jitter") else f"jitter_{name}", value)

    # RELOCK
    times = relocks(run["events"], run["cycles"])
    for direction, cases in times.items():
        for case, seconds in cases.items():
            show(f"relock_{direction}_{case}_us", seconds * 1e6)
        show(f"relock_{direction}_us", measure.largest(cases)[1] * 1e6)

    for part, seconds in parts["cpu"].items():
        show(f"cpu_{part}_s", seconds)
    show("cpu_model_s", run["cpu_s"])
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    (folder / "model.json").write_text(json.dumps({"blocks": {key: parts[key] for key in ("dco", "divider", "tdc")},
                                                   "responses": loop, "relocks": times}, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
