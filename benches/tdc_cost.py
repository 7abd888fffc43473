import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402
from rasvel import measure, spice  # noqa: E402
from rasvel.netlist import device_count  # noqa: E402

WORKERS = 3
CODES = 3
ERRORS = (30e-12, 100e-12)
WORDS = {"tt": 7, "ss": 12, "ff": 4}   # trim words of the CI run of commit 06d94a0
PRIME_AT = tdc.FIRST_EDGE - tdc.PRIME_AHEAD
START = tdc.PRIME_AHEAD                 # first REF rise of a primed record
SUPPLY_OHM = 1.0
SUPPLY_FARAD = 100e-12
REFERENCE = ".options method=trap abstol=1e-10 reltol=1e-4 vntol=1e-7 klu"
IDLE_ARBITERS = (0, 1, 2)
PACED_MODES = ("lead", "zero", "slow_period", "fast_period")
RING_STEPS = (4e-12, 2e-12, 1e-12)
STATS = re.compile(r"(?m)^\s*(Transient iterations|Accepted timepoints|Rejected timepoints|Transient analysis time"
                   r"|Transient load time)\s*=\s*([-+0-9.eE]+)")
STOPPED = re.compile(r"(?i)timestep too small;?\s*time\s*=\s*([-+0-9.eE]+)")

# Held records at each setting. A pacer holds the step near 0.124 ns divided by its frequency in GHz
# at reltol=1e-3 and trtol=7, so 62 GHz gives 2 ps and 124 GHz 1 ps.
SETTINGS = {
    "today": {"deck": "bench", "step": 4e-12},
    "fixed_4ps": {"deck": "primed", "step": 4e-12},
    "fixed_2ps": {"deck": "primed", "step": 2e-12},
    "fixed_1ps": {"deck": "primed", "step": 1e-12},
    "paced_2ps": {"deck": "primed", "step": 4e-12, "pacer_hz": 62e9},
    "paced_1ps": {"deck": "primed", "step": 4e-12, "pacer_hz": 124e9},
    "paced_1ps_floor_2ps": {"deck": "primed", "step": 2e-12, "pacer_hz": 124e9},   # the reset pulse stops 4 ps runs at ff
}
CHOSEN = ("paced_2ps", "paced_1ps")


# SOURCES
def norton(name, node, levels, ohm, wire=True):
    """A level source reaching node through ohm, as its Norton equivalent, so that no source branch
    current enters ngspice's current test. levels is [(time, fraction of vdd)]."""
    lines = []
    if len(levels) > 1:
        points = " ".join(f"{t:.6e} {{vdd*{level}/({ohm}*rscale)}}" for t, level in levels)
        lines.append(f"I{name} 0 {node} PWL({points})")
    elif levels[0][1]:
        lines.append(f"I{name} 0 {node} {{vdd*{levels[0][1]}/({ohm}*rscale)}}")
    lines += [f"R{name} {node} 0 {{{ohm}*rscale}}"]
    if wire:
        lines.append(f"C{name}w {node} 0 {{cwire}}")
    return lines


def clock_levels(edges, stop, primed):
    """REF or CKV: a primed record starts low, the bench's record high with a fall at 0.1 ns."""
    levels = [(0.0, 0)] if primed else [(0.0, 1), (0.1e-9, 1), (0.1e-9 + tdc.EDGE, 0)]
    for edge in edges:
        levels += [(edge, 0), (edge + tdc.EDGE, 1), (edge + tdc.PERIOD / 2, 1), (edge + tdc.PERIOD / 2 + tdc.EDGE, 0)]
    levels = [level for level in levels if level[0] < stop]
    return levels + [(stop, levels[-1][1])]


def driver_stages(name, node):
    """The bench's two kit inverters, without the series resistor and gate wire that the Norton source brings."""
    return [line for line in tdc.driver(name, f"{name}_src", node).split("\n")
            if not line.startswith((f"R{name}s ", f"C{name}g "))]


# PACER
pacer = tdc.pacer


# DECKS
def reads(ref_edges, mode, prime_at, stop):
    marks = [("prime", prime_at)] + [(str(k), edge + tdc.read_delay(mode)) for k, edge in enumerate(ref_edges)]
    return [f".meas tran {name}_{tag} find v({name}) at={at:.6e}" for tag, at in marks if at < stop for name in tdc.OUTPUTS]


def control(extra=()):
    return [".control", "set wr_singlescale", "set wr_vecnames", "run",
            "rusage traniter tranpoints accept rejected trantime tranloadtime", *extra,
            "wrdata timing.txt v(ref) v(xtdc.en_s) v(xtdc.en_f) v(xtdc.caught) v(vdd) "
            + " ".join(f"v({name})" for name in tdc.SETTLING), "quit", ".endc", ".end", ""]


def bench_deck(title, ref_edges, ckv_edges, stop, word, mode, step, options=tdc.SOLVER, extra_lines=()):
    """The tdc bench's own deck, with the transient counts printed."""
    text = tdc.tdc_deck(title, ref_edges, ckv_edges, stop, word, mode, step)
    text = text.replace(tdc.SOLVER, options)
    text = text.replace("\n.ic ", "\n" + "".join(line + "\n" for line in extra_lines) + ".ic ")
    return text.replace("\nrun\n", "\nrun\nrusage traniter tranpoints accept rejected trantime tranloadtime\n")


def primed_deck(title, ref_edges, ckv_edges, stop, word, mode, step, ic=None, pacer_hz=None, extra=()):
    """A record with every source behind a resistor and a wire node and the supply behind 1 ohm and 100 pF.

    With ic given it starts from that state, every outer node held there while the operating point
    settles the devices' internal nodes, and realign is low. Without it, it starts as the bench's
    record does, from uic with only the ring and arbiter nodes set.
    """
    header, netlist = spice.signoff_files()
    vdd = spice.corner()["vdd"]
    primed = ic is not None
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'tdc.sp'}",
             f"Idd 0 vdd {{vdd/{SUPPLY_OHM:g}}}", f"Rdd vdd 0 {SUPPLY_OHM:g}", f"Cdd vdd 0 {SUPPLY_FARAD:g}",
             "", "* REFERENCE AND CKV"]
    for name, edges, node in (("r", ref_edges, "ref"), ("c", ckv_edges, "ckv")):
        lines += norton(f"{name}s", f"{name}_g", clock_levels(edges, stop, primed), 100) + driver_stages(name, node)
    lines += ["", "* CONTROLS"]
    controls = {f"trim{index}": word >> index & 1 for index in range(5)}
    controls.update({f"cal{index}": bit for index, bit in enumerate(tdc.MODES[mode])})
    for name, bit in controls.items():
        lines += norton(name, name, [(0.0, bit)], "1k")
    realign = [(0.0, 0)] if primed else [(0.0, 1), (tdc.REALIGN_END, 1), (tdc.REALIGN_END + tdc.EDGE, 0)]
    lines += norton("realign", "realign", realign, "1k")
    lines += ["", "* TDC, ITS OUTPUTS WIRED TO THE LOGIC", "Xtdc vdd 0 " + " ".join(tdc.PORTS) + " tdc"]
    lines += [f"Cw_{name} {name} 0 {{cwire}}" for name in tdc.OUTPUTS]
    if pacer_hz:
        lines += ["", "* PACER"] + pacer(pacer_hz, list(ref_edges) + list(ckv_edges), stop)
    if primed:
        lines += [".ic " + " ".join(f"v({node})={value:.9g}" for node, value in ic.items()), tdc.SOLVER,
                  f".tran 1p {stop:.6e} 0 {step:g}"]
    else:
        start = [f"v(vdd)={vdd:g}", f"v(realign)={vdd:g}"] + [f"v({name})={vdd * bit:g}" for name, bit in controls.items()]
        lines += [".ic " + " ".join(tdc.ring_ic("xtdc", vdd) + start), tdc.SOLVER, f".tran 1p {stop:.6e} 0 {step:g} uic"]
    lines += reads(ref_edges, mode, ref_edges[0] - (0.25e-9 if primed else tdc.PRIME_AHEAD), stop)
    return "\n".join(lines + control(extra))


# RUNS
def simulate(deck, folder, name):
    """Run one deck; a run that stops or fails is returned with its error rather than raised."""
    folder = Path(folder)
    try:
        text = spice.run(deck, folder, name)
        error = None
    except spice.SimulationError as failure:
        log = folder / f"{name}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        error = str(failure)
    found = dict(STATS.findall(text))
    stopped = STOPPED.search(text)
    return {"text": text, "error": error, "stopped_ns": float(stopped.group(1)) * 1e9 if stopped else None,
            "iterations": int(found.get("Transient iterations", 0)), "accepted": int(found.get("Accepted timepoints", 0)),
            "rejected": int(found.get("Rejected timepoints", 0)), "cpu_s": float(found.get("Transient analysis time", 0)),
            "load_s": float(found.get("Transient load time", 0))}


def prime(folder, word, mode):
    """Node voltages of the realigned, quiet TDC 0.3 ns before the first REF rise, from the bench's start at 4 ps."""
    deck = primed_deck(f"tdc prime, {mode} mode", [tdc.FIRST_EDGE], [tdc.FIRST_EDGE], PRIME_AT, word, mode, 4e-12,
                       extra=["wrnodev prime.ic"])
    run = simulate(deck, folder, "prime")
    if run["error"]:
        raise spice.SimulationError(f"the {mode}-mode prime failed: {run['error']}")
    ic = {}
    for node, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", (Path(folder) / "prime.ic").read_text()):
        ic[node] = float(value)
    if not ic:
        raise spice.SimulationError(f"{folder / 'prime.ic'} holds no node voltage")
    return ic, run


def first_conversion(folder, ref_edges):
    """Slow-ring run (its enable high) and the code of the conversion after the realignment, and the supply droop."""
    vdd = spice.corner()["vdd"]
    waves = spice.read_wrdata(Path(folder) / "timing.txt")
    time = waves["time"]
    on = measure.crossings(time, waves["v(xtdc.en_s)"], vdd / 2, "rise", minimum=0)
    off = measure.crossings(time, waves["v(xtdc.en_s)"], vdd / 2, "fall", minimum=0)
    edge = ref_edges[0]
    on = on[(on > edge - 0.1e-9) & (on < edge + tdc.SAMPLE_DELAY)]
    off = off[(off > edge - 0.1e-9) & (off < edge + tdc.SAMPLE_DELAY)]
    if on.size != 1 or off.size != 1:
        raise measure.MeasurementError(f"{folder}: {on.size} slow-ring starts and {off.size} stops in the first conversion")
    droop = float(vdd - waves["v(vdd)"].min()) if "v(vdd)" in waves else 0.0
    return float(off[0] - on[0]), droop


def held_record(folder, setting, error_s, word, ic, codes=CODES):
    """One held record: CODES conversions after the realigned one, or only that one for the reference."""
    first = START if setting.get("deck") == "primed" else tdc.FIRST_EDGE
    ref_edges = [first + k * tdc.PERIOD for k in range(codes + 1)]
    ckv_edges = [edge + error_s for edge in ref_edges]
    stop = ref_edges[-1] + tdc.SAMPLE_DELAY + tdc.LATE_EDGES
    title = f"tdc held error {error_s * 1e12:.0f} ps, cost study"
    if setting.get("deck") == "primed":
        deck = primed_deck(title, ref_edges, ckv_edges, stop, word, "normal", setting["step"], ic, setting.get("pacer_hz"))
    else:
        deck = bench_deck(title, ref_edges, ckv_edges, stop, word, "normal", setting["step"], setting.get("options", tdc.SOLVER))
    run = simulate(deck, folder, "held")
    run["cycles"] = stop / tdc.PERIOD
    if run["error"] is None:
        run["run_s"], run["droop_v"] = first_conversion(folder, ref_edges)
        samples = tdc.read_samples(run["text"], len(ref_edges), spice.corner()["vdd"])
        run["codes"] = [row["advance"] for row in tdc.advances(samples, spice.corner()["vdd"])]
    return run


def mode_record(folder, setting, word, mode, ic):
    count = CODES + 1 if mode in ("lead", "zero") else tdc.PERIOD_WINDOWS
    first = START if setting.get("deck") == "primed" else tdc.FIRST_EDGE
    edges = [first + k * tdc.PERIOD for k in range(count)]
    stop = edges[-1] + tdc.read_delay(mode) + tdc.LATE_EDGES
    if setting.get("deck") == "primed":
        deck = primed_deck(f"tdc {mode} mode, cost study", edges, edges, stop, word, mode, setting["step"], ic,
                           setting.get("pacer_hz"))
    else:
        deck = bench_deck(f"tdc {mode} mode, cost study", edges, edges, stop, word, mode, setting["step"])
    run = simulate(deck, folder, "held")
    run["cycles"] = stop / tdc.PERIOD
    return run


def idle_arbiters(folder, word, copies):
    """The +30 ps record of the bench with idle arbiter copies beside the TDC, to price a device."""
    ports = ["vdd", "0", "0", "0", "0", "0", "vdd", "vdd", "0", "0", "0", "0"]
    outputs = ["en_s", "enb_s", "en_f", "enb_f", "scl", "sclb", "sign_o", "sat", "rl", "rlb"]
    extra = [f"Xidle{copy} " + " ".join(ports + [f"idle{copy}_{name}" for name in outputs]) + " tdc_arbiter"
             for copy in range(copies)]
    edges = [tdc.FIRST_EDGE + k * tdc.PERIOD for k in range(CODES + 1)]
    stop = edges[-1] + tdc.SAMPLE_DELAY + tdc.LATE_EDGES
    deck = bench_deck("tdc held error 30 ps, idle arbiters", edges, [edge + 30e-12 for edge in edges], stop, word,
                      "normal", 4e-12, extra_lines=extra)
    return simulate(deck, folder, "held")


def ring_record(folder, word, step):
    deck = tdc.ring_deck("rings", word, step).replace("\n.endc", "\nrusage traniter tranpoints accept rejected trantime\n.endc")
    run = simulate(deck, folder, "rings")
    if run["error"] is None:
        waves = spice.read_wrdata(Path(folder) / "rings.txt", stop=50e-12 + tdc.FREE_WINDOW)
        rises = measure.crossings(waves["time"], waves["v(ps0)"], spice.corner()["vdd"] / 2, "rise", minimum=4)
        run["slow_period_s"] = measure.ring_period(rises[rises > 50e-12 + tdc.WINDOW_SETTLE])
    return run


# REPORT
def report(name, run, reference=None):
    print(f"{name}_iterations = {run['iterations']}")
    print(f"{name}_accepted_points = {run['accepted']}")
    print(f"{name}_rejected_points = {run['rejected']}")
    if run.get("cycles"):
        print(f"{name}_iterations_per_cycle = {run['iterations'] / run['cycles']:.0f}")
    print(f"{name}_stopped = {0 if run['error'] is None else 1}")
    if run["error"] is not None:
        where = f" at {run['stopped_ns']:.3f} ns" if run["stopped_ns"] else ""
        print(f"{name} did not run through{where}: {run['error']}", file=sys.stderr)
    if "run_s" in run:
        print(f"{name}_first_run_ps = {run['run_s'] * 1e12:.2f}")
        print(f"{name}_first_code = {run['codes'][0]}")
        print(f"{name}_droop_mv = {run['droop_v'] * 1e3:.3f}")
        if reference is not None and "run_s" in reference:
            print(f"{name}_first_error_ps = {(run['run_s'] - reference['run_s']) * 1e12:+.2f}")
            print(f"{name}_first_code_error = {run['codes'][0] - reference['codes'][0]:+d}")


def main():
    folder = spice.work_folder()
    corner = spice.corner()["name"]
    word = WORDS[corner]
    _, netlist = spice.signoff_files()
    text = "\n".join(Path(path).read_text() for path in (netlist, ROOT / "spice" / "tdc.sp"))
    devices = {name: device_count(text, name) for name in ("tdc", "tdc_arbiter")}
    print(f"tdc_devices = {devices['tdc']}")
    print(f"trim_word = {word}")

    # PRIMES
    modes = ("normal",) + PACED_MODES
    with ThreadPoolExecutor(WORKERS) as pool:
        primes = dict(zip(modes, pool.map(lambda mode: prime(folder / "prime" / mode, word, mode), modes)))
    print(f"prime_iterations = {primes['normal'][1]['iterations']}")

    # HELD RECORDS, DEVICE PRICE, MODES AND RINGS
    reference = {"deck": "bench", "step": 1e-12, "options": REFERENCE}
    jobs = {}
    for error in ERRORS:
        tag = f"e{error * 1e12:.0f}"
        jobs[f"reference_{tag}"] = (held_record, folder / "held" / f"reference_{tag}", reference, error, word, None, 0)
        for name, setting in SETTINGS.items():
            jobs[f"{name}_{tag}"] = (held_record, folder / "held" / f"{name}_{tag}", setting, error, word,
                                     primes["normal"][0])
    for copies in IDLE_ARBITERS if corner == "tt" else ():
        jobs[f"idle_{copies}"] = (idle_arbiters, folder / "devices" / f"idle_{copies}", word, copies)
    for mode in PACED_MODES:
        for name in ("today",) + CHOSEN:
            jobs[f"{mode}_{name}"] = (mode_record, folder / "modes" / f"{mode}_{name}", SETTINGS[name], word, mode,
                                      primes[mode][0])
    for step in RING_STEPS:
        jobs[f"rings_{step * 1e12:.0f}ps"] = (ring_record, folder / "rings" / f"{step * 1e12:.0f}ps", word, step)
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        runs = {name: future.result() for name, future in futures.items()}

    failed = [name for name, run in runs.items() if run["error"] is not None]
    for error in ERRORS:
        tag = f"e{error * 1e12:.0f}"
        report(f"reference_{tag}", runs[f"reference_{tag}"])
        for name in SETTINGS:
            report(f"{name}_{tag}", runs[f"{name}_{tag}"], runs[f"reference_{tag}"])

    # CPU AGAINST DEVICE COUNT
    counts, per_iteration = [], []
    for copies in IDLE_ARBITERS if corner == "tt" else ():
        run = runs[f"idle_{copies}"]
        count = devices["tdc"] + copies * devices["tdc_arbiter"]
        if run["error"] is None:
            counts.append(count)
            per_iteration.append(run["cpu_s"] / run["iterations"])
            print(f"devices_{count}_ms_per_iteration = {1e3 * per_iteration[-1]:.3f}")
            print(f"devices_{count}_load_ms_per_iteration = {1e3 * run['load_s'] / run['iterations']:.3f}")
            print(f"devices_{count}_iterations = {run['iterations']}")
    if len(counts) > 1:
        slope, offset = np.polyfit(counts, per_iteration, 1)
        print(f"us_per_device_iteration = {1e6 * slope:.3f}")
        print(f"ms_per_iteration_without_devices = {1e3 * offset:.3f}")

    for mode in PACED_MODES:
        for name in ("today",) + CHOSEN:
            report(f"{mode}_{name}", runs[f"{mode}_{name}"])
    for step in RING_STEPS:
        run = runs[f"rings_{step * 1e12:.0f}ps"]
        report(f"rings_{step * 1e12:.0f}ps", run)
        if "slow_period_s" in run:
            print(f"rings_{step * 1e12:.0f}ps_slow_period_ps = {run['slow_period_s'] * 1e12:.3f}")

    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    (folder / "tdc_cost.json").write_text(json.dumps(
        {name: {key: value for key, value in run.items() if key != "text"} for name, run in runs.items()},
        indent=1, default=float))
    if failed:
        print(f"runs that did not run through: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
