import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rasvel import measure, spice  # noqa: E402

STAGES = 15
COUNT_BITS = 6
LAPS = 8                 # the counter keeps three bits, enough for the longest conversion
PERIOD = 4e-9            # reference period
FIRST_EDGE = 2.1e-9      # first REF rise; REF falls at 0.1 ns so the TDC is reset first
SAMPLE_DELAY = 1.95e-9   # code taken just before REF falls
HEAD_START = 6           # slow-ring head start in steps, subtracted by the decode as in rtl/tdc_decode.sv
WORKERS = 3
TARGET_STEP = 3.0e-12
PERIOD_WINDOW = 2.0e-9   # one REF high window
PERIOD_SETTLE = 300e-12
OFFSET_CODES = 32
HELD_CYCLES = 16
SPECTRUM_CYCLES = 128
SPECTRUM_ERROR = 3.7e-12  # small, and no simple fraction of the step, so the codes are not periodic
SATURATION_ERROR = 300e-12
RANGE_TOLERANCE_LSB = 0.5
START_LATENCY = 60e-12   # REF edge to slow-ring enable, added to the measured run time
MAX_STEP = 4e-12
# The kit model sometimes fails a transient at a step limit that works elsewhere; a failed run is repeated.
RETRY_STEPS = (MAX_STEP, 3e-12, 1.5e-12)


# SOURCES
def driver(name, source, node):
    """Two kit inverters between an ideal edge and the TDC, so the input has a real edge and impedance."""
    return "\n".join([
        f"Np{name}1 {name}_m {source} vdd vdd pmos_rvt nfin=2 l=21n",
        f"Nn{name}1 {name}_m {source} 0 0 nmos_rvt nfin=2 l=21n",
        f"Np{name}2 {node} {name}_m vdd vdd pmos_rvt nfin=2 l=21n",
        f"Nn{name}2 {node} {name}_m 0 0 nmos_rvt nfin=2 l=21n",
        f"C{name}m {name}_m 0 {{cwire}}",
        f"C{name}o {node} 0 {{cwire}}",
    ])


def clock_pwl(edges_s, stop_s, rise_s=15e-12):
    """A clock that starts high, falls at 0.1 ns and rises at each time in edges_s, high for half a period."""
    points = [(0.0, 1), (0.1e-9, 1), (0.1e-9 + rise_s, 0)]
    for edge in edges_s:
        points += [(edge, 0), (edge + rise_s, 1), (edge + PERIOD / 2, 1), (edge + PERIOD / 2 + rise_s, 0)]
    points = [point for point in points if point[0] < stop_s]
    points.append((stop_s, points[-1][1]))
    return " ".join(f"{t:.6e} {{vdd*{level}}}" for t, level in points)


def held_ring_state():
    """Both rings start with the edge about to rise at node 0."""
    levels = [index % 2 for index in range(STAGES)]
    return levels


def ring_ic(instance, vdd):
    """Initial conditions for a deck that instantiates tdc as instance and starts with uic."""
    state = held_ring_state()
    nodes = [f"ps0"] + [f"ph{i}" for i in range(1, STAGES)]
    ic = [f"v({instance}.{node})={vdd * level:g}" for node, level in zip(nodes, state)]
    ic += [f"v({instance}.pf{i})={vdd * level:g}" for i, level in enumerate(state)]
    ic.append(f"v({instance}.caught)=0")
    return ic


# DECK
def tdc_deck(title, ref_edges, ckv_edges, stop_s, trim_word, cal=(0, 0), max_step=MAX_STEP):
    header, netlist = spice.signoff_files()
    trim_bits = [1 if index < trim_word else 0 for index in range(STAGES)]
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'tdc.sp'}",
        "Vdd vdd 0 {vdd}",
        "",
        f"Vref ref_src 0 PWL({clock_pwl(ref_edges, stop_s)})",
        f"Vckv ckv_src 0 PWL({clock_pwl(ckv_edges, stop_s)})",
        driver("r", "ref_src", "ref"),
        driver("c", "ckv_src", "ckv"),
        "",
        "* Held control bits through 1 kOhm, about a kit buffer's drive.",
    ]
    controls = {f"trim{index}": bit for index, bit in enumerate(trim_bits)}
    controls.update({"cal0": cal[0], "cal1": cal[1]})
    for name, bit in controls.items():
        lines.append(f"V{name} {name}_src 0 {{vdd*{bit}}}")
        lines.append(f"R{name} {name}_src {name} {{1k*rscale}}")
    ports = ["vdd", "0", "ref", "ckv", "cal0", "cal1"] + [f"trim{i}" for i in range(STAGES)]
    ports += [f"ph{i}" for i in range(STAGES)] + [f"count{i}" for i in range(COUNT_BITS)] + ["sign", "sat"]
    lines += ["", "Xtdc " + " ".join(ports) + " tdc"]
    state = held_ring_state()
    vdd = spice.corner()["vdd"]
    ic = ring_ic("xtdc", vdd)
    lines += [".ic " + " ".join(ic), ""]
    lines += [".options method=trap", f".tran 1p {stop_s:.6e} 0 {max_step:g} uic", ""]
    names = [f"ph{i}" for i in range(STAGES)] + [f"count{i}" for i in range(COUNT_BITS)] + ["sign", "sat"]
    for cycle, edge in enumerate(ref_edges):
        at = edge + SAMPLE_DELAY
        for name in names:
            lines.append(f".meas tran {name}_{cycle} find v({name}) at={at:.6e}")
        lines.append(f".meas tran on_{cycle} integ v(xtdc.en_s) from={edge:.6e} to={at:.6e}")
        lines.append(f".meas tran late_{cycle} find v(xtdc.en_s) at={at:.6e}")
    lines += [".end", ""]
    return "\n".join(lines)


# DECODE
def ring_steps(levels, laps):
    """Same algorithm as rtl/tdc_decode.sv."""
    edge_node = 0
    for index in range(STAGES - 1, -1, -1):
        if levels[index] == levels[(index + STAGES - 1) % STAGES]:
            edge_node = index
    rising = 1 - levels[edge_node]
    delays = edge_node if rising == 1 - (edge_node & 1) else edge_node + STAGES
    delays = (delays + 2 * STAGES - 1) % (2 * STAGES)
    return laps * STAGES + delays // 2


def decode(samples, head_start=HEAD_START):
    """Codes from sampled (levels, count, sign, sat) tuples, one a cycle, as the RTL gives them."""
    wrap = LAPS * STAGES
    codes, flags = [], []
    last = None
    for levels, laps, sign, sat in samples:
        total = ring_steps(levels, laps % LAPS)
        if last is None:
            code = 0
        elif sat:
            code = 511 if sign else -512
        else:
            magnitude = (total - last) % wrap - head_start
            magnitude = min(magnitude, 511)
            code = magnitude if sign else -magnitude
        codes.append(code)
        flags.append(bool(sat) and last is not None)
        last = total
    return codes, flags


def read_cycles(text, cycles, vdd):
    found = spice.measures(text)
    samples, stops = [], []
    for cycle in range(cycles):
        def level(name):
            key = f"{name}_{cycle}"
            if key not in found:
                raise spice.SimulationError(f"measure {key} is missing")
            return 1 if found[key] > vdd / 2 else 0
        levels = [level(f"ph{i}") for i in range(STAGES)]
        laps = sum(level(f"count{i}") << i for i in range(COUNT_BITS))
        samples.append((levels, laps, level("sign"), level("sat")))
        for name in (f"on_{cycle}", f"late_{cycle}"):
            if name not in found:
                raise spice.SimulationError(f"measure {name} is missing")
        if found[f"late_{cycle}"] > vdd / 2:
            raise spice.SimulationError(f"cycle {cycle}: the slow ring still runs when the code is taken")
        stops.append(found[f"on_{cycle}"] / vdd)
    return samples, stops


def run_with_retry(make_deck, folder, name):
    """Run a deck, and again with smaller step limits when the kit model stops with a step too small."""
    for step in RETRY_STEPS:
        try:
            return spice.run(make_deck(step), folder, name)
        except spice.SimulationError as error:
            log = Path(folder) / f"{name}.log"
            if not log.is_file() or "Timestep too small" not in log.read_text(errors="replace"):
                raise
            last = error
    raise last


def held(folder, name, error_s, cycles, trim_word, cal=(0, 0)):
    """Hold CKV error_s behind REF (positive: REF leads) for the given number of cycles."""
    ref_edges = [FIRST_EDGE + k * PERIOD for k in range(cycles + 1)]
    ckv_edges = [edge + error_s for edge in ref_edges]
    stop_s = ref_edges[-1] + SAMPLE_DELAY + 20e-12
    text = run_with_retry(lambda step: tdc_deck(f"tdc held error {error_s * 1e12:.1f} ps", ref_edges, ckv_edges,
                                                 stop_s, trim_word, cal, step), folder, name)
    samples, stops = read_cycles(text, cycles + 1, spice.corner()["vdd"])
    return samples, stops


# RING PERIODS
def period_deck(name, trim_word, window_s, max_step):
    """Both rings with their samplers, run together for one REF high window."""
    header, netlist = spice.signoff_files()
    vdd = spice.corner()["vdd"]
    trims = " ".join("trim_on" if index < trim_word else "0" for index in range(STAGES))
    slow = ["ps0"] + [f"ph{i}" for i in range(1, STAGES)]
    fast = [f"pf{i}" for i in range(STAGES)]
    start, stop = 50e-12, 50e-12 + window_s
    lines = [
        "* tdc ring periods",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vtrim trim_src 0 {vdd}",
        "Rtrim trim_src trim_on {1k*rscale}",
        f"Vwin win_src 0 PWL(0 0 {start:.4e} 0 {start + 15e-12:.4e} {{vdd}} {stop:.4e} {{vdd}} {stop + 15e-12:.4e} 0)",
        driver("w", "win_src", "en"),
        "Npb enb en vdd vdd pmos_rvt nfin=8 l=21n",
        "Nnb enb en 0 0 nmos_rvt nfin=8 l=21n",
        "Cenb enb 0 {cwire}",
        f"Xslow vdd 0 en enb {' '.join(['vdd'] * STAGES)} {' '.join(slow)} tdc_ring",
        f"Xfast vdd 0 en enb {trims} {' '.join(fast)} tdc_ring",
    ]
    for index in range(STAGES):
        lines.append(f"Xs{index} vdd 0 {slow[index]} {fast[index]} 0 vdd caught tdc_sampler")
    state = held_ring_state()
    lines += ["Ccaught caught 0 {cwire}",
              ".ic " + " ".join(f"v({node})={vdd * level:g}" for nodes in (slow, fast)
                                for node, level in zip(nodes, state)),
              ".options method=trap", f".tran 1p {stop:.4e} 0 {max_step:g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt v(ps0) v(pf0)", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_periods(folder, name, trim_word, window_s=PERIOD_WINDOW):
    """Slow and fast ring periods at a trim word, from rising edges of node 0 of each ring.

    The samplers load the rings as in a conversion but are never cleared, so they do not act.
    """
    vdd = spice.corner()["vdd"]
    run_with_retry(lambda step: period_deck(name, trim_word, window_s, step), folder, name)
    columns = spice.read_wrdata(Path(folder) / f"{name}.txt", stop=50e-12 + window_s)
    periods = {}
    for ring, node in (("slow", "v(ps0)"), ("fast", "v(pf0)")):
        edges = measure.crossings(columns["time"], columns[node], vdd / 2, "rise", minimum=4)
        # Skip the start from preset states and the stop at the end of the window.
        settled = edges[(edges > 50e-12 + PERIOD_SETTLE) & (edges < 50e-12 + window_s - 50e-12)]
        if settled.size < 3:
            raise spice.SimulationError(f"{name}: only {settled.size} settled edges of the {ring} ring")
        periods[ring] = (settled[-1] - settled[0]) / (settled.size - 1)
    return periods


def step_of(periods):
    return (periods["slow"] - periods["fast"]) / STAGES


def trim_word(folder):
    """Thermometer trim word whose step is nearest 3.0 ps, with that step and the steps measured on the way."""
    folder = Path(folder)
    words = (0, STAGES // 2 + 1, STAGES)
    with ThreadPoolExecutor(WORKERS) as pool:
        found = list(pool.map(lambda word: ring_periods(folder, f"periods_{word}", word), words))
    steps = [step_of(periods) for periods in found]
    if not steps[0] > TARGET_STEP > steps[-1]:
        raise spice.SimulationError(f"a {TARGET_STEP * 1e12:.1f} ps step is out of trim reach "
                                    f"({steps[0] * 1e12:.2f} to {steps[-1] * 1e12:.2f} ps)")

    # Interpolate between the measured words, then measure the nearest word and its neighbours.
    guess = int(round(np.interp(-TARGET_STEP, [-step for step in steps], words)))
    candidates = sorted({max(0, guess - 1), guess, min(STAGES, guess + 1)})
    with ThreadPoolExecutor(WORKERS) as pool:
        found = list(pool.map(lambda word: ring_periods(folder, f"periods_{word}", word), candidates))
    table = dict(zip(words, steps))
    table.update({word: step_of(periods) for word, periods in zip(candidates, found)})
    word = min(candidates, key=lambda key: abs(table[key] - TARGET_STEP))
    return word, table[word], table


def offset_code(folder, word):
    """Mean code in zero-input mode (REF on both inputs) over OFFSET_CODES conversions."""
    samples, _ = held(folder, "offset", 0.0, OFFSET_CODES + 1, word, cal=(1, 0))
    codes, flags = decode(samples)
    if any(flags[2:]):
        raise spice.SimulationError("a zero-input conversion was flagged")
    return float(np.mean(codes[2:]))


def trim(folder):
    """Trim word, step and offset code at the corner, for the loop bench."""
    word, step, table = trim_word(folder)
    return {"trim": word, "step_s": step, "offset_code": offset_code(folder, word),
            "trim_table_ps": {key: value * 1e12 for key, value in table.items()}}


# DEVICE COUNT
def device_count():
    """Devices in one tdc, counted from the netlist signoff hands over and spice/tdc.sp."""
    _, netlist = spice.signoff_files()
    per_cell = {}
    cell = None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell, per_cell[words[1]] = words[1], 0
        elif words[0].lower().startswith(".ends"):
            cell = None
        elif cell and words[0][0] in "Nn":
            per_cell[cell] += 1
    total = 0
    for line in (ROOT / "spice" / "tdc.sp").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            if words[-1] not in per_cell:
                raise spice.SimulationError(f"spice/tdc.sp instantiates {words[-1]}, which the netlist lacks")
            total += per_cell[words[-1]]
        elif words and words[0][0] in "Nn":
            total += 1
    return total


# HELD ERRORS
def held_codes(folder, name, error_s, cycles, word):
    samples, conversion = held(folder, name, error_s, cycles, word)
    codes, flags = decode(samples)
    # The first code primes the decode and the second follows the start from preset ring states.
    return codes[2:], flags[2:], conversion[2:], [sample[2] for sample in samples[2:]]


def main():
    folder = spice.work_folder()
    devices = device_count()
    print(f"tdc_devices = {devices}")

    word, step, table = trim_word(folder)

    # Held errors. The ring-period points add one, two and three periods of code to the zero-error code.
    errors = sorted({-100e-12, 100e-12, *[k * 5e-12 for k in range(-8, 3)],
                     *[round(k * STAGES * step, 13) for k in (1, 2, 3)]})
    jobs = [("spectrum", SPECTRUM_ERROR, SPECTRUM_CYCLES), ("offset", None, OFFSET_CODES)]
    jobs += [(f"held_{index:02d}", error, HELD_CYCLES) for index, error in enumerate(errors)]
    jobs += [("held_sat_pos", SATURATION_ERROR, HELD_CYCLES), ("held_sat_neg", -SATURATION_ERROR, HELD_CYCLES)]

    def run(job):
        name, error, cycles = job
        if error is None:
            return offset_code(folder, word)
        return held_codes(folder, name, error, cycles + 1, word)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip([job[0] for job in jobs], pool.map(run, jobs)))
    offset = results.pop("offset")
    spectrum = results.pop("spectrum")

    # FIGURES
    rows = []
    for name, error, _ in jobs[2:]:
        codes, flags, conversion, signs = results[name]
        rows.append({"name": name, "error_ps": error * 1e12, "mean_code": float(np.mean(codes)), "codes": codes,
                     "flagged": int(sum(flags)), "signs": signs, "conversion_ns": max(conversion) * 1e9})
    inside = [row for row in rows if abs(row["error_ps"]) <= 100.0 + 1e-6]
    unflagged = [row for row in rows if not row["name"].startswith("held_sat")]
    errors_in = [row["error_ps"] * 1e-12 for row in inside]
    figures = {
        "error_lsb": lambda: measure.tdc_linearity(errors_in, [row["mean_code"] for row in inside], step, offset),
        "shaping_db_per_decade": lambda: measure.spectrum_slope(np.array(spectrum[0], dtype=float)),
        "range_ps": lambda: 1e12 * measure.tdc_range([row["error_ps"] * 1e-12 for row in unflagged],
                                                     [row["mean_code"] for row in unflagged], step, offset,
                                                     RANGE_TOLERANCE_LSB),
        "conversion_ns": lambda: max(row["conversion_ns"] for row in inside) + START_LATENCY * 1e9,
        "step_ps": lambda: step * 1e12,
    }
    flagged_inside = sum(row["flagged"] for row in inside)

    # A figure that can't be measured is left out with its reason, so its row fails and the others still count
    for name, figure in figures.items():
        try:
            print(f"{name} = {figure():.4f}")
        except measure.MeasurementError as error:
            print(f"{name} not measured: {error}", file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    (folder / "tdc.json").write_text(json.dumps({
        "trim": word, "step_ps": step * 1e12, "offset_code": offset,
        "trim_table_ps": {key: value * 1e12 for key, value in table.items()},
        "flagged_inside_range": flagged_inside, "held": rows, "spectrum_codes": spectrum[0]}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
