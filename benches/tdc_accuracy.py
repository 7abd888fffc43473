import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tdc  # noqa: E402
from rasvel import measure, spice  # noqa: E402

LIMITS = (4e-12, 2e-12, 1e-12)   # the last is the reference
WORDS = {"tt": 7, "ss": 12, "ff": 4}   # trim words of the CI run of commit 06d94a0, held so every limit sees one circuit
# At ss +100 ps stops on the timer. +70 ps still catches about 0.1 ns before it at every limit,
# and a positive error keeps the lead out of the figure.
HELD_ERRORS = {"tt": 100e-12, "ss": 70e-12, "ff": 100e-12}
# The zero-input code's residue repeats over a few conversions, so twice the tdc bench's 8 codes
# bring its continuous mean within about 0.02 LSB
ZERO_CODES = 16
CODE_MOVE_LSB = 0.03
TIME_MOVE_S = 10e-12
RUNS = 3                         # ngspice runs at once

# Records of the linearity trace at tt, as in the CI run of commit e32431d
TRACE_ERRORS = (-100e-12, -40e-12, -35e-12, -30e-12, -25e-12, -20e-12, -15e-12)
TRACE_LIMITS = (4e-12, 1e-12)

SLOW_NODES = ["xtdc.ps0"] + [f"phs{index}" for index in range(1, tdc.STAGES)]
FAST_NODES = [f"phf{index}" for index in range(tdc.STAGES)]
REALIGNED = tdc.FIRST_EDGE - tdc.PRIME_AHEAD   # both rings hold the realigned pattern from here
WINDOW_AHEAD = 0.5e-9            # a conversion's enables are looked for from this long before its REF edge
# A ring's edges belong to its run from this long before its enable rises, since the first stage
# moves before the enable reaches half supply, until this long after the enable falls. Later edges
# come from held nodes that creep over the threshold and are no steps of the ring.
RUN_BEFORE = 100e-12
RUN_AFTER = 50e-12
START_POSITIONS = 3              # positions after a start left out of the steady step
GAP_BINS = tuple(edge * 1e-12 for edge in (-220, -160, -100, -40, -20, -10, 0, 10, 20, 30, 40, 60, 80, 110, 160, 220))


# EDGES AND CATCH POINTS
def ring_edges(time, waves, vdd, start):
    """Rising edges of one ring after start, in time order, with the node of each.

    A rise counts only once its node has been below a quarter of the supply, so a held node that
    hovers at the threshold gives one edge. Consecutive edges must follow the ring's rising order.
    """
    if len(waves) != tdc.STAGES:
        raise measure.MeasurementError(f"{len(waves)} node waves for a ring of {tdc.STAGES}")
    order = measure.rising_order(tdc.STAGES)
    position_of = np.empty(tdc.STAGES, dtype=int)
    position_of[order] = np.arange(tdc.STAGES)
    times, nodes = [], []
    for node, wave in enumerate(waves):
        found = measure.crossings(time, wave, vdd / 2, "rise", minimum=0, rearm=vdd / 4)
        found = found[found > start]
        times.append(found)
        nodes.append(np.full(found.size, node))
    times, nodes = np.concatenate(times), np.concatenate(nodes)
    sort = np.argsort(times, kind="stable")
    times, nodes = times[sort], nodes[sort]
    wrong = np.diff(position_of[nodes]) % tdc.STAGES != 1
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise measure.MeasurementError(f"node {nodes[index + 1]} rises at {times[index + 1]:.6g} s after node "
                                       f"{nodes[index]}, out of the ring's order")
    return times, nodes


def paired_gaps(slow, fast):
    """The fast ring's m-th edge time less the slow ring's, for every m both rings reached.

    Both rings leave the realigned pattern at the same position, so their m-th edges fall on one node
    and the gap is the one the sampler of that node sees.
    """
    (slow_times, slow_nodes), (fast_times, fast_nodes) = slow, fast
    count = min(slow_times.size, fast_times.size)
    if count == 0:
        raise measure.MeasurementError("a ring has no edges")
    if slow_nodes[0] != fast_nodes[0]:
        raise measure.MeasurementError(f"the rings start at nodes {slow_nodes[0]} and {fast_nodes[0]}, "
                                       "not from one realigned position")
    return fast_times[:count] - slow_times[:count]


def conversion_pairs(slow_times, fast_times, window):
    """Indices m, in order, whose slow edge falls inside the slow ring's run and fast edge inside the fast ring's.

    window holds the two runs, ((start, end), (start, end)) for the slow and the fast ring.
    """
    (slow_start, slow_end), (fast_start, fast_end) = window
    count = min(slow_times.size, fast_times.size)
    slow_times, fast_times = slow_times[:count], fast_times[:count]
    return np.nonzero((slow_times > slow_start) & (slow_times < slow_end)
                      & (fast_times > fast_start) & (fast_times < fast_end))[0]


def catch_points(slow_times, fast_times, windows):
    """Where each conversion's gap crosses zero, in slow-ring positions counted from the realigned state.

    windows holds each conversion's runs of the two rings, as conversion_pairs takes them.

    The point is interpolated between the last position the slow ring reached first and the first
    the fast ring reached first, so it moves continuously with the input, where the code moves in steps.
    """
    count = min(slow_times.size, fast_times.size)
    gaps = fast_times[:count] - slow_times[:count]
    points = []
    for number, window in enumerate(windows):
        pairs = conversion_pairs(slow_times, fast_times, window)
        ahead = np.nonzero(gaps[pairs] < 0)[0]
        if ahead.size == 0 or ahead[0] == 0:
            raise measure.MeasurementError(f"conversion {number}: the gap does not cross zero between two "
                                           f"positions both rings ran ({pairs.size} positions)")
        before, after = pairs[ahead[0] - 1], pairs[ahead[0]]
        if after != before + 1:
            raise measure.MeasurementError(f"conversion {number}: positions {before} and {after} are not neighbours")
        points.append(before + gaps[before] / (gaps[before] - gaps[after]))
    return np.array(points)


def stop_phases(slow_times, stops):
    """The slow ring's phase, in positions from the realigned state, at each fall of its enable.

    The phase is counted from the last edge before the fall, over the position delay that ends at
    that edge, so it moves continuously as an edge passes the fall.
    """
    phases = []
    for stop in stops:
        index = int(np.searchsorted(slow_times, stop)) - 1
        if index < 1:
            raise measure.MeasurementError(f"the slow ring has {index + 1} edges before its stop at {stop:.6g} s")
        phases.append(index + (stop - slow_times[index]) / (slow_times[index] - slow_times[index - 1]))
    return np.array(phases)


def continuous_mean(points):
    """Mean advance of the conversions after the first, with the carried residue taken out.

    The sum of N codes equals the distance between the first and last points (catch points or stop
    phases) plus the difference of two residues, so the points' distance over N is the mean without
    that residue. Returns the mean and its resolution, the spread of the points about their chord over N.
    """
    try:
        points = np.asarray(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError(f"catch points: not a list of numbers ({error})") from None
    if points.ndim != 1 or points.size < 2 or not np.all(np.isfinite(points)):
        raise measure.MeasurementError(f"catch points: {points.size} values, two or more finite ones needed")
    if np.any(np.diff(points) <= 0):
        raise measure.MeasurementError("catch points must advance at every conversion")
    count = points.size - 1
    mean = (points[-1] - points[0]) / count
    chord = points - points[0] - mean * np.arange(count + 1)
    return float(mean), float(np.ptp(chord) / count)


def step_profile(slow_times, fast_times, windows):
    """Local steps inside conversions: (gap, step, position after the start) of each pair of neighbouring positions."""
    count = min(slow_times.size, fast_times.size)
    gaps = fast_times[:count] - slow_times[:count]
    rows = []
    for window in windows:
        pairs = conversion_pairs(slow_times, fast_times, window)
        for index, (first, second) in enumerate(zip(pairs, pairs[1:])):
            if second == first + 1:
                rows.append(((gaps[first] + gaps[second]) / 2, gaps[first] - gaps[second], index))
    return np.array(rows).reshape(-1, 3)


def binned(gaps, steps):
    """Mean step and count in each gap bin, keyed by the bin's edges in ps."""
    table = {}
    for low, high in zip(GAP_BINS, GAP_BINS[1:]):
        inside = (gaps >= low) & (gaps < high)
        if inside.any():
            table[f"{low * 1e12:.0f}_{high * 1e12:.0f}"] = (float(steps[inside].mean()), int(inside.sum()))
    return table


# RECORDS
def simulate(deck, folder, name, reuse):
    """spice.run, or with reuse the checked log of a finished run of exactly this deck in folder where there is one."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    if reuse and log.is_file() and (folder / f"{name}.sp").is_file() and (folder / f"{name}.sp").read_text() == deck:
        text = log.read_text(errors="replace")
        spice.check_log(text, log)
        return text
    return spice.run(deck, folder, name)


def record_deck(title, ref_edges, ckv_edges, stop_s, word, mode, limit):
    """The tdc bench's deck with every ring node written out and the transient's counts printed."""
    deck = tdc.tdc_deck(title, ref_edges, ckv_edges, stop_s, word, mode, limit)
    vectors = " ".join(f"v({node})" for node in SLOW_NODES + FAST_NODES)
    tail = "\nquit\n.endc"
    if deck.count(tail) != 1:
        raise spice.SimulationError("the tdc deck's control block has changed; rings and counts can't be added")
    return deck.replace(tail, f"\nwrdata rings.txt {vectors}\nrusage traniter tranpoints{tail}")


def record(folder, name, error_s, codes, word, mode, limit, reuse=False):
    """One record at one step limit: codes, flags, conversion times, catch points and the run's cost."""
    folder = Path(folder) / name
    ref_edges = [tdc.FIRST_EDGE + k * tdc.PERIOD for k in range(codes + 1)]
    ckv_edges = [edge + error_s for edge in ref_edges]
    stop = ref_edges[-1] + tdc.read_delay(mode) + tdc.LATE_EDGES
    title = f"tdc {mode} record, {error_s * 1e12:+.0f} ps, {limit * 1e12:g} ps limit"
    text = simulate(record_deck(title, ref_edges, ckv_edges, stop, word, mode, limit), folder, name, reuse)
    found = analyse(folder, text, ref_edges, stop, mode)
    iterations, timepoints = spice.iterations(text)
    found.update(name=name, error_s=error_s, mode=mode, limit_s=limit, iterations=iterations, timepoints=timepoints,
                 cycles=stop / tdc.PERIOD)
    return found


def analyse(folder, text, ref_edges, stop, mode):
    """Codes, conversion times, catch points or stop phases, local steps and end gaps of a finished record."""
    vdd = spice.corner()["vdd"]
    samples = tdc.read_samples(text, len(ref_edges), vdd)
    timing = spice.read_wrdata(folder / "timing.txt", stop=stop)
    tdc.timing(timing, ref_edges, samples[1:], vdd)
    rows = tdc.advances(samples, vdd)
    waves = spice.read_wrdata(folder / "rings.txt", stop=stop)
    slow = ring_edges(waves["time"], [waves[f"v({node})"] for node in SLOW_NODES], vdd, REALIGNED)
    fast = ring_edges(waves["time"], [waves[f"v({node})"] for node in FAST_NODES], vdd, REALIGNED)
    gaps = paired_gaps(slow, fast)

    # An edge that crosses the threshold during the hold counts for the next read, as in the decode
    reads = [REALIGNED] + [edge + tdc.read_delay(mode) for edge in ref_edges]
    for number, (row, begin, end) in enumerate(zip(rows, reads, reads[1:])):
        counted = int(np.count_nonzero((slow[0] > begin) & (slow[0] <= end)))
        if counted != row["advance"]:
            raise measure.MeasurementError(f"{folder}: conversion {number} reads {row['advance']} positions, "
                                           f"but the slow ring rose {counted} times")

    windows = [(edge - WINDOW_AHEAD, read) for edge, read in zip(ref_edges, reads[1:])]
    enables = {ring: {direction: measure.crossings(timing["time"], timing[f"v(xtdc.en_{ring})"], vdd / 2, direction,
                                                   minimum=0) for direction in ("rise", "fall")} for ring in ("s", "f")}
    runs, stops = [], []
    for number, (start, end) in enumerate(windows):
        run = []
        for ring in ("s", "f"):
            inside = {direction: found[(found > start) & (found < end)] for direction, found in enables[ring].items()}
            if inside["rise"].size != 1 or inside["fall"].size != 1:
                raise measure.MeasurementError(f"{folder}: conversion {number} has {inside['rise'].size} starts and "
                                               f"{inside['fall'].size} stops of the en_{ring} ring enable")
            run.append((inside["rise"][0] - RUN_BEFORE, inside["fall"][0] + RUN_AFTER))
            if ring == "s":
                stops.append(inside["fall"][0])
        runs.append(tuple(run))

    # A lead-mode conversion catches on the fast ring's first edge, so its residue is carried in the
    # slow ring's phase at the stop and not in a gap crossing
    points = stop_phases(slow[0], stops) if mode == "lead" else catch_points(slow[0], fast[0], runs)
    pairs = [conversion_pairs(slow[0], fast[0], run) for run in runs]
    return {"rows": rows, "points": points.tolist(), "profile": step_profile(slow[0], fast[0], runs).tolist(),
            "starts": [[int(found[0]), float(gaps[found[0]])] for found in pairs],
            "end_gaps_s": [float(gaps[found[-1]]) for found in pairs]}


def free_running(folder, word, limit, reuse=False):
    """Periods and step of both rings free-running, as tdc.ring_run reads them, at one step limit.

    Beside them, the local step against the gap from each slow edge to the nearest fast edge on the same node.
    """
    name = f"rings_{word:02d}"
    folder = Path(folder)
    simulate(tdc.ring_deck(name, word, limit), folder, name, reuse)
    start, stop = 50e-12, 50e-12 + tdc.FREE_WINDOW
    columns = spice.read_wrdata(folder / f"{name}.txt", stop=stop)
    vdd = spice.corner()["vdd"]
    begin, end = start + tdc.WINDOW_SETTLE, stop - 50e-12
    periods = {}
    for ring, node in (("slow", "ps0"), ("fast", "phf0")):
        edges = measure.crossings(columns["time"], columns[f"v({node})"], vdd / 2, "rise", minimum=4)
        periods[ring] = measure.ring_period(edges[(edges > begin) & (edges < end)])

    slow_nodes = ["ps0"] + [f"phs{index}" for index in range(1, tdc.STAGES)]
    slow = ring_edges(columns["time"], [columns[f"v({node})"] for node in slow_nodes], vdd, 0.0)
    fast = ring_edges(columns["time"], [columns[f"v({node})"] for node in FAST_NODES], vdd, 0.0)
    gaps = paired_gaps(slow, fast)
    count = gaps.size
    fast_times = fast[0]
    nearest = []
    for index in range(count - 1):
        candidates = fast_times[index % tdc.STAGES::tdc.STAGES] - slow[0][index]
        nearest.append(candidates[np.argmin(np.abs(candidates))])
    nearest = np.array(nearest)
    steps = gaps[:-1] - gaps[1:]
    settled = slow[0][:count - 1] > begin
    return {"limit_s": limit, "slow_s": periods["slow"], "fast_s": periods["fast"],
            "step_s": (periods["slow"] - periods["fast"]) / tdc.STAGES,
            "profile": np.column_stack([nearest[settled], steps[settled]]).tolist()}


# FIGURES
def signed_mean(result, lead):
    """Mean code and continuous mean code, both with the lead taken off and the sign applied, their resolution and the sign."""
    rows = result["rows"]
    if any(row["sat"] for row in rows[1:]):
        raise measure.MeasurementError(f"{result['name']}: a conversion was flagged")
    signs = {row["sign"] for row in rows[1:]}
    if len(signs) != 1:
        raise measure.MeasurementError(f"{result['name']}: the sign changed inside the record")
    sign = 1 if signs.pop() else -1
    codes, _ = tdc.codes_of(rows, lead["row"])
    mean, resolution = continuous_mean(result["points"])
    return float(codes.mean()), sign * (mean - lead["continuous"]), resolution, sign


def calibration(result, want_sign=1):
    """Mean advance of a lead or zero-input record, from its codes and from its catch points."""
    rows = result["rows"][1:]
    if any(row["sat"] or row["sign"] != want_sign for row in rows):
        raise measure.MeasurementError(f"{result['name']}: a conversion was flagged or read CKV first")
    mean, resolution = continuous_mean(result["points"])
    return {"row": float(np.mean([row["advance"] for row in rows])), "continuous": mean, "resolution": resolution}


def conversion_times(result):
    times = [row["conversion_s"] for row in result["rows"][1:]]
    if any(time is None for time in times):
        raise measure.MeasurementError(f"{result['name']}: a conversion never stopped")
    return float(np.mean(times)), float(np.max(times))


def limit_figures(results, limit, error_s):
    """The accuracy figures of one corner at one step limit."""
    rings, held = results[("rings", limit)], results[("held", limit)]
    lead = calibration(results[("lead", limit)])
    zero = calibration(results[("zero", limit)])
    step = rings["step_s"]
    offset_row = zero["row"] - lead["row"]
    offset = zero["continuous"] - lead["continuous"]
    mean_row, mean, resolution, sign = signed_mean(held, lead)
    conversion_mean, conversion_max = conversion_times(held)
    # The lead cancels from a positive error's figure and counts twice in a negative one's
    figure_resolution = resolution + zero["resolution"] + (2 * lead["resolution"] if sign < 0 else 0.0)
    return {"limit_ps": limit * 1e12, "step_ps": step * 1e12, "lead_lsb": lead["row"], "lead_continuous_lsb": lead["continuous"],
            "offset_lsb": offset_row, "offset_continuous_lsb": offset,
            "mean_code": mean_row, "mean_code_continuous": mean,
            "figure_lsb": mean_row - error_s / step - offset_row, "figure_continuous_lsb": mean - error_s / step - offset,
            "figure_resolution_lsb": figure_resolution,
            "conversion_mean_ns": conversion_mean * 1e9, "conversion_max_ns": conversion_max * 1e9,
            "iterations_per_cycle": held["iterations"] / held["cycles"],
            "zero_iterations_per_cycle": results[("zero", limit)]["iterations"] / results[("zero", limit)]["cycles"],
            "lead_iterations_per_cycle": results[("lead", limit)]["iterations"] / results[("lead", limit)]["cycles"]}


def halving(figures):
    """Moves of the figures from each limit to half of it, and the largest limit from which every halving passes."""
    moves = []
    for coarse, fine in zip(figures, figures[1:]):
        code = coarse["figure_continuous_lsb"] - fine["figure_continuous_lsb"]
        time = (coarse["conversion_mean_ns"] - fine["conversion_mean_ns"]) * 1e-9
        moves.append({"from_ps": coarse["limit_ps"], "to_ps": fine["limit_ps"], "figure_lsb": code,
                      "figure_row_lsb": coarse["figure_lsb"] - fine["figure_lsb"],
                      "resolution_lsb": coarse["figure_resolution_lsb"] + fine["figure_resolution_lsb"],
                      "conversion_mean_ps": time * 1e12,
                      "conversion_max_ps": (coarse["conversion_max_ns"] - fine["conversion_max_ns"]) * 1e3,
                      "passes": abs(code) < CODE_MOVE_LSB and abs(time) < TIME_MOVE_S})
    chosen = None
    for move in reversed(moves):
        if not move["passes"]:
            break
        chosen = move["from_ps"]
    return moves, chosen


def trace(results, limit):
    """Mean codes of the trace records against the line of the free-running step and the zero-input code."""
    rings = results[("rings", limit)]
    lead = calibration(results[("lead", limit)])
    zero = calibration(results[("zero", limit)])
    step = rings["step_s"]
    offsets = {"row": zero["row"] - lead["row"], "continuous": zero["continuous"] - lead["continuous"]}
    rows = []
    for key in [("trace", limit, error) for error in TRACE_ERRORS] + [("held", limit)]:
        result, error = results[key], results[key]["error_s"]
        mean_row, mean, resolution, _ = signed_mean(result, lead)
        positions = [row["fast_run_s"] / (rings["fast_s"] / tdc.STAGES) for row in result["rows"][1:]
                     if row.get("fast_run_s") is not None]
        starts = np.array(result["starts"][1:])
        ring_positions = np.array(result["points"][1:]) - starts[:, 0]
        rows.append({"error_ps": error * 1e12, "mean_code": mean_row, "mean_code_continuous": mean,
                     "start_gap_ps": float(starts[:, 1].mean()) * 1e12,
                     "start_gap_less_input_ps": (float(starts[:, 1].mean()) - abs(error)) * 1e12,
                     "ring_positions": float(ring_positions.mean()),
                     "resolution_lsb": resolution,
                     "gap_lsb": mean_row - error / step - offsets["row"],
                     "gap_continuous_lsb": mean - error / step - offsets["continuous"],
                     "end_gap_lsb": float(np.mean(result["end_gaps_s"][1:])) / step,
                     "end_gap_spread_lsb": float(np.ptp(result["end_gaps_s"][1:])) / step,
                     "catch_positions": float(np.mean(positions)) if positions else None,
                     "iterations_per_cycle": result["iterations"] / result["cycles"]})
    # The line is fitted to the trace records alone, as the CI figures were
    errors = [row["error_ps"] * 1e-12 for row in rows[:len(TRACE_ERRORS)]]
    lines = {}
    for kind, key in (("row", "mean_code"), ("continuous", "mean_code_continuous")):
        fit = measure.tdc_line(errors, [row[key] for row in rows[:len(TRACE_ERRORS)]])
        lines[kind] = {"step_ps": fit.step_s * 1e12, "offset_lsb": fit.offset_code,
                       "offset_gap_lsb": fit.offset_code - offsets[kind], "residual_lsb": fit.residual_lsb}
    return {"limit_ps": limit * 1e12, "step_ps": step * 1e12, "offset_lsb": offsets["row"],
            "offset_continuous_lsb": offsets["continuous"], "records": rows, "lines": lines}


def profiles(results, limit, names):
    """Local step by gap inside the named conversions and in the free-running rings.

    The first positions after a start are left out of the conversions' table and given instead as
    their mean step less the steady step of the same gap bin.
    """
    inside = np.concatenate([np.array(results[name]["profile"]).reshape(-1, 3) for name in names])
    steady = inside[inside[:, 2] >= START_POSITIONS]
    free = np.array(results[("rings", limit)]["profile"]).reshape(-1, 2)
    table = binned(steady[:, 0], steady[:, 1])
    starts = {}
    for index in range(START_POSITIONS):
        excess = []
        for gap, step, _ in inside[inside[:, 2] == index]:
            for (low, high), key in zip(zip(GAP_BINS, GAP_BINS[1:]), [f"{low * 1e12:.0f}_{high * 1e12:.0f}"
                                                                       for low, high in zip(GAP_BINS, GAP_BINS[1:])]):
                if low <= gap < high and key in table:
                    excess.append(step - table[key][0])
        if excess:
            starts[str(index)] = float(np.mean(excess)) * 1e12
    return {"conversion": table, "free": binned(free[:, 0], free[:, 1]), "start_excess_ps": starts}


# RUNS
def jobs_of(corner, folder):
    word, error = WORDS[corner], HELD_ERRORS[corner]
    jobs = {}
    for limit in LIMITS:
        where = folder / f"limit_{limit * 1e12:g}ps"
        jobs[("rings", limit)] = (free_running, where, word, limit)
        jobs[("lead", limit)] = (record, where, "lead", 0.0, tdc.CAL_CODES, word, "lead", limit)
        jobs[("zero", limit)] = (record, where, "zero", 0.0, ZERO_CODES, word, "zero", limit)
        jobs[("held", limit)] = (record, where, "held", error, tdc.HELD_CODES, word, "normal", limit)
    if corner == "tt":
        for limit in TRACE_LIMITS:
            where = folder / f"limit_{limit * 1e12:g}ps"
            for error in TRACE_ERRORS:
                jobs[("trace", limit, error)] = (record, where, f"trace_{abs(error) * 1e12:.0f}", error,
                                                 tdc.HELD_CODES, word, "normal", limit)
    return jobs


def run_all(jobs, reuse):
    """Every job in RUNS threads, the finest and longest first so that the pool drains evenly."""
    def cost(key):
        codes = {"rings": 1, "lead": tdc.CAL_CODES, "zero": ZERO_CODES}.get(key[0], tdc.HELD_CODES)
        return codes / key[1]

    results, failures = {}, {}
    with ThreadPoolExecutor(RUNS) as pool:
        futures = {key: pool.submit(job[0], *job[1:], reuse=reuse)
                   for key, job in sorted(jobs.items(), key=lambda item: -cost(item[0]))}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (spice.SimulationError, measure.MeasurementError) as error:
                failures[key] = str(error)
    return results, failures


def label(key):
    return "_".join(f"{part * 1e12:g}ps" if isinstance(part, float) else str(part) for part in key)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true",
                        help="read a record again from a finished run of the same deck in the work folder instead of running it")
    reuse = parser.parse_args().reuse
    corner = spice.corner()["name"]
    folder = spice.work_folder()
    results, failures = run_all(jobs_of(corner, folder), reuse)
    for key, error in failures.items():
        print(f"{label(key)} failed: {error}", file=sys.stderr)

    report, missing = {"corner": corner, "word": WORDS[corner], "held_error_ps": HELD_ERRORS[corner] * 1e12}, []

    def attempt(name, work):
        try:
            return work()
        except (KeyError, measure.MeasurementError) as error:
            missing.append(name)
            print(f"{name} not measured: {error!r}", file=sys.stderr)
            return None

    print(f"trim_word = {WORDS[corner]}")
    print(f"held_error_ps = {HELD_ERRORS[corner] * 1e12:.0f}")
    figures = [attempt(f"limit_{limit * 1e12:g}ps", lambda limit=limit: limit_figures(results, limit, HELD_ERRORS[corner]))
               for limit in LIMITS]
    for row in figures:
        if row is None:
            continue
        tag = f"limit_{row['limit_ps']:g}ps"
        for key, value in row.items():
            if key != "limit_ps":
                print(f"{tag}_{key} = {value:.4f}")
    report["limits"] = figures

    # The halvings below the finest limit that did not run, so a coarse limit that stopped still
    # leaves the finer ones judged
    missing_at = [index for index, row in enumerate(figures) if row is None]
    finer = figures[missing_at[-1] + 1:] if missing_at else figures
    if len(finer) >= 2:
        moves, chosen = halving(finer)
        for move in moves:
            tag = f"halving_{move['from_ps']:g}_to_{move['to_ps']:g}ps"
            for key in ("figure_lsb", "figure_row_lsb", "resolution_lsb", "conversion_mean_ps", "conversion_max_ps"):
                print(f"{tag}_{key} = {move[key]:.4f}")
            print(f"{tag}_passes = {int(move['passes'])}")
        print(f"chosen_limit_ps = {chosen:g}" if chosen is not None else "chosen_limit_ps = none")
        report.update(halving=moves, chosen_limit_ps=chosen)

    if corner == "tt":
        report["trace"] = []
        for limit in TRACE_LIMITS:
            found = attempt(f"trace_{limit * 1e12:g}ps", lambda limit=limit: trace(results, limit))
            if found is None:
                continue
            report["trace"].append(found)
            tag = f"trace_{limit * 1e12:g}ps"
            print(f"{tag}_step_ps = {found['step_ps']:.4f}")
            print(f"{tag}_offset_lsb = {found['offset_lsb']:.4f}")
            print(f"{tag}_offset_continuous_lsb = {found['offset_continuous_lsb']:.4f}")
            for row in found["records"]:
                name = f"{tag}_{'minus' if row['error_ps'] < 0 else 'plus'}{abs(row['error_ps']):.0f}"
                for key in ("mean_code", "mean_code_continuous", "resolution_lsb", "gap_lsb", "gap_continuous_lsb",
                            "start_gap_ps", "start_gap_less_input_ps", "ring_positions", "end_gap_lsb",
                            "end_gap_spread_lsb", "catch_positions", "iterations_per_cycle"):
                    if row[key] is not None:
                        print(f"{name}_{key} = {row[key]:.4f}")
            for kind, line in found["lines"].items():
                for key, value in line.items():
                    print(f"{tag}_line_{kind}_{key} = {value:.4f}")
            names = [("held", limit)] + [("trace", limit, error) for error in TRACE_ERRORS]
            shape = attempt(f"{tag}_profile", lambda limit=limit, names=names: profiles(results, limit, names))
            if shape is not None:
                found["profile"] = shape
                for kind in ("conversion", "free"):
                    for span, (step, count) in shape[kind].items():
                        print(f"{tag}_{kind}_step_gap_{span.replace('-', 'm')}_ps = {step * 1e12:.4f}")
                        print(f"{tag}_{kind}_step_gap_{span.replace('-', 'm')}_count = {count}")
                for index, excess in shape["start_excess_ps"].items():
                    print(f"{tag}_start_position_{index}_excess_ps = {excess:.4f}")

    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    report["failures"] = {label(key): error for key, error in failures.items()}
    report["results"] = {label(key): value for key, value in results.items()}
    (folder / "tdc_accuracy.json").write_text(json.dumps(report, indent=1, default=float))
    return 1 if failures or missing else 0


if __name__ == "__main__":
    sys.exit(main())
