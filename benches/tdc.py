import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rasvel import measure, shared, spice  # noqa: E402
from rasvel.netlist import device_count  # noqa: E402

CELLS = ("tdc_arbiter", "tdc_ring", "tdc_sampler", "tdc_counter", "tdc_calmux")   # the netlist's TDC cells
STAGES = 15
COUNT_BITS = 3
LAPS = 8
WORDS = 32
PERIOD = 4e-9            # reference period
FIRST_EDGE = 2.1e-9      # first REF rise; REF falls at 0.1 ns so that the TDC is reset and realigned first
SAMPLE_DELAY = 1.95e-9   # outputs read just before REF falls, where the logic takes them
# Ring-period modes run until REF falls and are read where the logic takes them, before the next REF
# rise. At ss the fast ring stops 0.2 ns after REF falls and the count can ripple 0.4 ns after it.
PERIOD_READ = PERIOD - 0.1e-9
LATE_EDGES = 0.35e-9     # each deck runs this long past its last read, to see outputs that settle late
PRIME_AHEAD = 0.3e-9     # the realigned state is read this long before the first REF edge
REALIGN_END = 1.0e-9     # realign is held over the first reset pulse only
EDGE = 15e-12            # source edges, 0 to 100%
WORKERS = 8              # runs queued at once; the simulator pool sets how many run

TARGET_STEP = 3.0e-12
FREE_WINDOW = 3.0e-9     # free-running window of the trim decks, four or more periods at ss
REF_HIGH = PERIOD / 2
WINDOW_SETTLE = 0.3e-9   # start-up of the rings left out of the period reading
CAL_CODES = 8        # lead and zero-input codes move by one LSB at most, so 8 give the mean to about 0.1 LSB
HELD_CODES = 16
PERIOD_WINDOWS = 4
SATURATING_CODES = 4
HELD_ERRORS = (-100e-12, -40e-12, -8e-12, -3e-12, 3e-12, 8e-12, 40e-12, 100e-12)   # four inside the sign flip's 10 ps
# Four records of 64 codes in parallel run folders: one record of 256 would set the bench's wall time
# alone (about an hour of CPU). Over four records of 64 the estimator reads an ideal first-order
# sequence within the row on about 89% of seeds, against 97% for one record of 256.
SPECTRUM_RECORDS = 4
SPECTRUM_CODES = 64
SPECTRUM_ERROR = 3.7e-12
DITHER_LSB = 2.0
SPECTRUM_SEED = 2026
SATURATION_ERROR = 300e-12
RANGE_TOLERANCE_LSB = 0.5
# 2 ps while the rings run, the limit from which halving moves a held record's figure by less than
# 0.03 LSB and its conversion time by less than 10 ps (doc/tdc-accuracy.md); 4 ps moved the conversion
# time by 20 ps at tt. The trim and calibration decks take it for the whole run. A run that stops with
# "timestep too small" is repeated at 1.5 ps.
MAX_STEPS = (2e-12, 1.5e-12)
# Held, saturating and spectrum records run under a 4 ps limit with the pacer below holding the step
# under 2 ps from 40 ps before each input rise until both rings stop, about 30% fewer iterations.
# With the pacer the means matched a 2 ps limit carrying the same pacer, so the longer steps while the
# rings are stopped move no code (doc/notes/tdc-simulation-cost.md, Paced records after the ff repair).
PACED = "paced"
PACED_LIMIT = 4e-12
PACER_HZ = 70e9          # ring-run steps 1.78 ps median, 1.92 ps largest at ff
# They run first under a 10 ps limit (WIDE) with the same pacer and a second, coarse one that holds the
# step near 4 ps from 40 ps before each REF or CKV fall until 1 ns after it, over the reset pulse and
# the realignment. Only the stretches where the whole TDC is still, about half of every reference
# cycle, then take longer steps: 15 to 19% fewer iterations, held means unchanged, and spectrum codes
# equal or moved in +1/-1 pairs (doc/notes/tdc-simulation-cost.md, Wide steps while the TDC is still).
# Without the coarse pacer 10 and 20 ps limits stopped in the first reset pulse, and with it a 20 ps
# limit stopped a spectrum record. A record that stops runs again as before.
WIDE = "wide"
WIDE_LIMIT = 10e-12
COARSE_HZ = 31e9         # about 4 ps steps, the paced records' limit
COARSE_AFTER = 1.0e-9    # the reset pulse ends about 0.56 ns after REF falls at tt
HELD_STEPS = (WIDE, PACED) + MAX_STEPS
# At ff a record that stops at 4 ps too ends the bench rather than running again at 1.5 ps, which
# would not fit the bench's time. Before the mutex and ring ballast of doc/notes/tdc-timestep-ff.md ff
# records stopped every few to few tens of cycles at 4, 3 and 2 ps.
HELD_STEPS_AT = {"ff": HELD_STEPS[:3]}
# ngspice tests the currents of its voltage sources against abstol. At the default 1 pA the trim
# capacitors' bits fail that test at points where nothing moves, and each failed point costs 100
# iterations, so 0.1 nA cuts the iterations of a reference cycle to about a third.
SOLVER = ".options method=trap abstol=1e-10"

# cal0, cal1, cal2 of each mode
MODES = {"normal": (0, 0, 0), "zero": (1, 0, 0), "lead": (1, 1, 0), "slow_period": (0, 0, 1), "fast_period": (1, 0, 1)}

OUTPUTS = (["q0"] + [f"phs{i}" for i in range(1, STAGES)] + [f"phf{i}" for i in range(STAGES)]
           + [f"count{i}" for i in range(COUNT_BITS)] + ["sign", "sat"])
SETTLING = ["q0", "count0", "count1", "count2", "sign", "sat"]   # outputs whose last edge ends a conversion
PORTS = (["ref", "ckv", "cal0", "cal1", "cal2"] + [f"trim{i}" for i in range(5)] + ["realign"] + OUTPUTS)


# SOURCES
def driver(name, source, node):
    """Two kit inverters between an ideal edge and the TDC, so the input has a real edge and impedance.

    The ideal source reaches the first gate through 100 ohm. Driving the gate directly, its branch
    current grows as the time step shrinks and fails ngspice's current test at every retry.
    """
    return "\n".join([
        f"R{name}s {source} {name}_g {{100*rscale}}",
        f"C{name}g {name}_g 0 {{cwire}}",
        f"Np{name}1 {name}_m {name}_g vdd vdd pmos_rvt nfin=2 l=21n",
        f"Nn{name}1 {name}_m {name}_g 0 0 nmos_rvt nfin=2 l=21n",
        f"Np{name}2 {node} {name}_m vdd vdd pmos_rvt nfin=2 l=21n",
        f"Nn{name}2 {node} {name}_m 0 0 nmos_rvt nfin=2 l=21n",
        f"C{name}m {name}_m 0 {{cwire}}",
        f"C{name}o {node} 0 {{cwire}}",
    ])


def clock_pwl(edges_s, stop_s):
    """A clock that starts high, falls at 0.1 ns and rises at each time in edges_s, high for half a period."""
    points = [(0.0, 1), (0.1e-9, 1), (0.1e-9 + EDGE, 0)]
    for edge in edges_s:
        points += [(edge, 0), (edge + EDGE, 1), (edge + PERIOD / 2, 1), (edge + PERIOD / 2 + EDGE, 0)]
    points = [point for point in points if point[0] < stop_s]
    points.append((stop_s, points[-1][1]))
    return " ".join(f"{t:.6e} {{vdd*{level}}}" for t, level in points)


def ring_ic(instance, vdd):
    """Initial conditions for one tdc instance whose output ports are nets of the same name.

    They are the realignment pattern (node i at i mod 2 on both rings) and the arbiter at rest, so
    that the first realignment starts from a quiet circuit.
    """
    slow = [f"{instance}.ps0"] + [f"phs{i}" for i in range(1, STAGES)]
    fast = [f"phf{i}" for i in range(STAGES)]
    levels = [index % 2 for index in range(STAGES)]
    ic = [f"v({node})={vdd * level:g}" for node, level in zip(slow, levels)]
    ic += [f"v({node})={vdd * level:g}" for node, level in zip(fast, levels)]
    ic += [f"v({instance}.caught)=0"]
    ic += [f"v({instance}.xarb.{node})={vdd:g}" for node in ("ar", "ac", "tmrxb", "first", "wrap")]
    return ic


# PACER
def pacer(hz, rises, stop):
    """Eight sines across 1 pF whose amplitude is high from 40 ps before every REF or CKV rise until both
    rings have stopped.

    Their truncation error holds the step near the pacer's while the start paths and the rings run, and
    the .tran limit holds it elsewhere. Both start paths must see the fine step from before the first
    input edge: a window that opens only at the ring enables leaves the slow ring's start 2 ps late at
    +100 ps, and the ring run amplifies that about twelvefold. Apart from the PWL window, the amplitude
    comes from B-sources that read the TDC's nodes and adds no breakpoints. It is smoothed over 10 ps so
    that turning on and off costs no rejected points. With four phases instead of eight, a fifth of the
    pacer's own points are rejected.
    """
    window = [(0.0, 0)]
    for edge in sorted(rises):
        window += [(edge - 42e-12, 0), (edge - 40e-12, 1), (edge + 20e-12, 1), (edge + 22e-12, 0)]
    window = [point for point in window if point[0] < stop] + [(stop, 0)]
    rise = "max(0, v(pace_ref) - v(pace_refd)) + max(0, v(pace_ckv) - v(pace_ckvd))"
    run = "max(v(pace_run), v(pace_hold))"
    lines = [
        "Vwindow pace_window 0 PWL(" + " ".join(f"{t:.6e} {level}" for t, level in window) + ")",
        "Bpref pace_ref 0 V = v(ref)",
        "Bpckv pace_ckv 0 V = v(ckv)",
        "Rpref pace_ref pace_refd 100k",
        "Cpref pace_refd 0 1f",
        "Rpckv pace_ckv pace_ckvd 100k",
        "Cpckv pace_ckvd 0 1f",
        "Brun pace_run 0 V = max(v(xtdc.en_s), v(xtdc.en_f))",
        "Rrun pace_run pace_hold 30k",
        "Crun pace_hold 0 1f",
        f"Bamp pace_amp 0 V = min(1, max(0, 2*v(pace_window) + ({rise} - 0.05*vdd)/(0.05*vdd)"
        f" + ({run} - 0.1*vdd)/(0.2*vdd)))",
        "Ramp pace_amp pace_smooth 10k",
        "Camp pace_smooth 0 1f",
    ]
    return lines + sines("pace", "pace_smooth", hz)


def sines(name, amplitude, hz):
    """Eight sines at hz, a phase of pi/8 apart, each across 1 pF, scaled by the node amplitude."""
    lines = []
    for phase in range(8):
        lines += [f"B{name}{phase} {name}{phase} 0 V = v({amplitude})*sin({2 * np.pi * hz:.6e}*time + {phase * np.pi / 8:.6f})",
                  f"C{name}{phase} {name}{phase} 0 1p"]
    return lines


def coarse_pacer(hz, falls, stop):
    """Eight sines across 1 pF whose amplitude is high from 40 ps before every REF or CKV fall until
    COARSE_AFTER past it, for the WIDE records: their truncation error holds the step near the paced
    records' limit over the reset pulse, where 10 and 20 ps limits stopped. Windows that overlap merge."""
    spans = []
    for fall in sorted(falls):
        begin, end = fall - 40e-12, fall + COARSE_AFTER
        if spans and begin <= spans[-1][1] + 4e-12:
            spans[-1][1] = max(spans[-1][1], end)
        else:
            spans.append([begin, end])
    window = [(0.0, 0)]
    for begin, end in spans:
        window += [(max(begin - 2e-12, window[-1][0] + 1e-13), 0), (max(begin, window[-1][0] + 2e-13), 1),
                   (end, 1), (end + 2e-12, 0)]
    window = [point for point in window if point[0] < stop] + [(stop, 0)]
    lines = ["Vcoarse coarse_window 0 PWL(" + " ".join(f"{t:.6e} {level}" for t, level in window) + ")",
             "Rcoarse coarse_window coarse_amp 10k",
             "Ccoarse coarse_amp 0 1f"]
    return lines + sines("coarse", "coarse_amp", hz)


def clock_falls(edges_s):
    """Where the falls of clock_pwl's clock end: the first at 0.1 ns, then half a period after each rise."""
    return [0.1e-9 + EDGE] + [edge + PERIOD / 2 + EDGE for edge in edges_s]


# DECKS
def read_delay(mode):
    return PERIOD_READ if mode.endswith("_period") else SAMPLE_DELAY


def tdc_deck(title, ref_edges, ckv_edges, stop_s, word, mode, max_step):
    """A TDC record at a fixed step limit, at PACED_LIMIT with the pacer when max_step is PACED, or at
    WIDE_LIMIT with the pacer and the coarse pacer when it is WIDE."""
    wide = max_step == WIDE
    paced = max_step in (PACED, WIDE)
    if paced:
        max_step = WIDE_LIMIT if wide else PACED_LIMIT
    header, netlist = spice.signoff_files()
    vdd = spice.corner()["vdd"]
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'tdc.sp'}",
        "Vdd vdd 0 {vdd}",
        "",
        "* REFERENCE AND CKV",
        f"Vref ref_src 0 PWL({clock_pwl(ref_edges, stop_s)})",
        f"Vckv ckv_src 0 PWL({clock_pwl(ckv_edges, stop_s)})",
        driver("r", "ref_src", "ref"),
        driver("c", "ckv_src", "ckv"),
        "",
        "* CONTROLS",
        "* Bits held for the run come through 1 kohm, about a kit buffer's drive.",
    ]
    controls = {f"trim{index}": word >> index & 1 for index in range(5)}
    controls.update({f"cal{index}": bit for index, bit in enumerate(MODES[mode])})
    for name, bit in controls.items():
        lines += [f"V{name} {name}_src 0 {{vdd*{bit}}}", f"R{name} {name}_src {name} {{1k*rscale}}"]
    lines += [f"Vrealign realign_src 0 PWL(0 {{vdd}} {REALIGN_END:.3e} {{vdd}} {REALIGN_END + EDGE:.3e} 0)",
              "Rrealign realign_src realign {1k*rscale}"]
    lines += ["", "* TDC, ITS OUTPUTS WIRED TO THE LOGIC", "Xtdc vdd 0 " + " ".join(PORTS) + " tdc"]
    lines += [f"Cw_{name} {name} 0 {{cwire}}" for name in OUTPUTS]
    if paced:
        lines += ["", "* PACER"] + pacer(PACER_HZ, list(ref_edges) + list(ckv_edges), stop_s)
    if wide:
        lines += ["", "* COARSE PACER"] + coarse_pacer(COARSE_HZ, clock_falls(ref_edges) + clock_falls(ckv_edges), stop_s)
    lines += ["", ".ic " + " ".join(ring_ic("xtdc", vdd)), SOLVER,
              f".tran 1p {stop_s:.6e} 0 {max_step:g} uic", ""]

    reads = [("prime", ref_edges[0] - PRIME_AHEAD)] + [(str(k), edge + read_delay(mode)) for k, edge in enumerate(ref_edges)]
    for tag, at in reads:
        for name in OUTPUTS:
            lines.append(f".meas tran {name}_{tag} find v({name}) at={at:.6e}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage traniter tranpoints",
              "wrdata timing.txt v(ref) v(xtdc.en_s) v(xtdc.en_f) v(xtdc.caught) "
              + " ".join(f"v({name})" for name in SETTLING), "quit", ".endc"]  # .meas lines make batch mode run it again
    lines += [".end", ""]
    return "\n".join(lines)


# Newton iterations and simulated time of every TDC record this process ran, and the paced records
# that stopped and ran again at a fixed limit
RECORD_COSTS = []
FALLBACKS = []


def run_tdc(folder, name, title, ref_edges, ckv_edges, word, mode, limits=MAX_STEPS):
    folder = Path(folder) / name
    stop_s = ref_edges[-1] + read_delay(mode) + LATE_EDGES
    text, limit = spice.run_ladder(lambda step: tdc_deck(title, ref_edges, ckv_edges, stop_s, word, mode, step),
                                   folder, name, limits)
    RECORD_COSTS.append((spice.iterations(text)[0], stop_s))
    if limits[0] in (PACED, WIDE) and limit != limits[0]:
        FALLBACKS.append(name)
    vdd = spice.corner()["vdd"]
    samples = read_samples(text, len(ref_edges), vdd)
    if mode in ("normal", "zero", "lead"):
        timing(spice.read_wrdata(folder / "timing.txt", stop=stop_s), ref_edges, samples[1:], vdd)
    return samples


def timing(waves, ref_edges, samples, vdd):
    """Conversion time and the fast ring's run to the catch, a conversion each.

    A conversion ends when the slow ring has stopped and the last of the code's outputs has settled,
    whichever is later. The period counter ripples on for up to about 0.2 ns after the stop at ss.
    Output edges count until REF falls, where the logic takes the code. The reset pulse after that
    moves some outputs, and they do not count.
    """
    time = waves["time"]
    edges = {name: measure.crossings(time, waves[f"v({node})"], vdd / 2, direction, minimum=0)
             for name, node, direction in (("ref", "ref", "rise"), ("start", "xtdc.en_f", "rise"),
                                           ("catch", "xtdc.caught", "rise"), ("stop", "xtdc.en_s", "fall"))}
    outputs = np.concatenate([measure.crossings(time, waves[f"v({name})"], vdd / 2, "both", minimum=0)
                              for name in SETTLING])
    for edge, sample in zip(ref_edges, samples):
        inside = {name: found[(found > edge - 0.1e-9) & (found < edge + SAMPLE_DELAY)] for name, found in edges.items()}
        if inside["ref"].size != 1 or inside["stop"].size != 1:
            raise spice.SimulationError(f"conversion at {edge * 1e9:.3f} ns: {inside['ref'].size} REF edges and "
                                        f"{inside['stop'].size} slow-ring stops before the code is read")
        moved = outputs[(outputs > inside["ref"][0]) & (outputs < edge + REF_HIGH)]
        end = max(inside["stop"][0], moved.max(initial=-np.inf))
        sample["conversion_s"] = float(end - inside["ref"][0])
        if inside["start"].size == 1 and inside["catch"].size == 1:
            sample["fast_run_s"] = float(inside["catch"][0] - inside["start"][0])


def read_samples(text, conversions, vdd):
    """Per read (the primed state first): held node voltages of both rings, count, sign and sat."""
    found = spice.measures(text)

    def value(key):
        if key not in found:
            raise spice.SimulationError(f"measure {key} is missing")
        return found[key]

    samples = []
    for tag in ["prime"] + [str(k) for k in range(conversions)]:
        bit = lambda name: int(value(f"{name}_{tag}") > vdd / 2)
        samples.append({"slow_v": [value(f"q0_{tag}")] + [value(f"phs{i}_{tag}") for i in range(1, STAGES)],
                        "fast_v": [value(f"phf{i}_{tag}") for i in range(STAGES)],
                        "count": sum(bit(f"count{i}") << i for i in range(COUNT_BITS)),
                        "sign": bit("sign"), "sat": bit("sat")})
    return samples


# DECODE
def ring_steps(levels, laps):
    """Position of a held ring in steps, as rtl/tdc_decode.sv finds it."""
    edge_node = 0
    for index in range(STAGES - 1, -1, -1):
        if levels[index] == levels[(index + STAGES - 1) % STAGES]:
            edge_node = index
    rising = 1 - levels[edge_node]
    delays = edge_node if rising == 1 - (edge_node & 1) else edge_node + STAGES
    delays = (delays + 2 * STAGES - 1) % (2 * STAGES)
    return laps * STAGES + delays // 2


def advances(samples, vdd):
    """Slow-ring advance of each conversion, with its sign and flag. The first follows the realignment."""
    totals = [ring_steps([int(v > vdd / 2) for v in sample["slow_v"]], sample["count"]) for sample in samples]
    rows = []
    for previous, total, sample in zip(totals, totals[1:], samples[1:]):
        rows.append({"advance": (total - previous) % (LAPS * STAGES), "sign": sample["sign"], "sat": sample["sat"],
                     "conversion_s": sample.get("conversion_s"), "fast_run_s": sample.get("fast_run_s")})
    return rows


def codes_of(rows, lead):
    """Signed codes with the held lead subtracted, leaving out the conversion after the realignment."""
    codes = [(row["advance"] - lead) * (1 if row["sign"] else -1) for row in rows[1:]]
    return np.array(codes), np.array([row["sat"] for row in rows[1:]], dtype=bool)


# FREE-RUNNING RINGS
def ring_deck(name, word, max_step):
    """Both rings, loaded as in the TDC, run together for one window; every node is written out."""
    header, netlist = spice.signoff_files()
    vdd = spice.corner()["vdd"]
    slow = ["ps0"] + [f"phs{i}" for i in range(1, STAGES)]
    fast = [f"phf{i}" for i in range(STAGES)]
    trims = " ".join(f"trim{index}" for index in range(5))
    start, stop = 50e-12, 50e-12 + FREE_WINDOW
    lines = [
        "* tdc ring periods",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
    ]
    for index in range(5):
        lines += [f"Vtrim{index} trim{index}_src 0 {{vdd*{word >> index & 1}}}",
                  f"Rtrim{index} trim{index}_src trim{index} {{1k*rscale}}"]
    lines += [
        f"Vwin win_src 0 PWL(0 0 {start:.4e} 0 {start + EDGE:.4e} {{vdd}} {stop:.4e} {{vdd}} {stop + EDGE:.4e} 0)",
        driver("w", "win_src", "en"),
        "Npb enb en vdd vdd pmos_rvt nfin=10 l=21n",
        "Nnb enb en 0 0 nmos_rvt nfin=10 l=21n",
        "Cenb enb 0 {cwire}",
        f"Xslow vdd 0 en enb vdd vdd vdd vdd vdd 0 vdd {' '.join(slow)} tdc_ring",
        f"Xfast vdd 0 en enb {trims} 0 vdd {' '.join(fast)} tdc_ring",
        "* Samplers as in a conversion, never cleared, and the counter's clock mux on both node 0s.",
    ]
    for index in range(STAGES):
        lines.append(f"Xs{index} vdd 0 {slow[index]} {fast[index]} 0 vdd caught tdc_sampler")
    lines += ["Xcount vdd 0 ps0 phf0 0 0 vdd vdd vdd count0 count1 count2 q0 tdc_counter", "Ccaught caught 0 {cwire}"]
    lines += [f"Cw_{node} {node} 0 {{cwire}}" for node in slow + fast]
    levels = [index % 2 for index in range(STAGES)]
    ic = [f"v({node})={vdd * level:g}" for node, level in zip(slow, levels)]
    ic += [f"v({node})={vdd * level:g}" for node, level in zip(fast, levels)]
    lines += [".ic " + " ".join(ic), SOLVER, f".tran 1p {stop:.4e} 0 {max_step:g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in slow + fast), ".endc", ".end", ""]
    return "\n".join(lines)


def ring_run(folder, word):
    """Slow and fast ring periods and the local steps at a trim word, from a free-running window."""
    name = f"rings_{word:02d}"
    _, limit = spice.run_ladder(lambda step: ring_deck(name, word, step), folder, name, MAX_STEPS)
    columns = spice.read_wrdata(Path(folder) / f"{name}.txt", stop=50e-12 + FREE_WINDOW)
    vdd = spice.corner()["vdd"]
    begin, end = 50e-12 + WINDOW_SETTLE, 50e-12 + FREE_WINDOW - 50e-12
    rises = {}
    for ring, nodes in (("slow", ["ps0"] + [f"phs{i}" for i in range(1, STAGES)]),
                        ("fast", [f"phf{i}" for i in range(STAGES)])):
        rises[ring] = []
        for node in nodes:
            edges = measure.crossings(columns["time"], columns[f"v({node})"], vdd / 2, "rise", minimum=4)
            rises[ring].append(edges[(edges > begin) & (edges < end)])
    periods = {ring: measure.ring_period(rises[ring][0]) for ring in rises}
    local = measure.local_steps(rises["slow"], rises["fast"])
    return {"word": word, "limit": limit, "slow_s": periods["slow"], "fast_s": periods["fast"],
            "step_s": (periods["slow"] - periods["fast"]) / STAGES, "local_s": local.tolist()}


def trim_word(folder, target=TARGET_STEP):
    """The word whose free-running step is nearest the target.

    The step falls almost linearly with the word, so the search starts from the straight line between
    the two end words and walks one word at a time until the target is bracketed, in about four runs
    where a bisection takes seven. The tdc, loop and model benches all trim; in a sign-off run the
    first to ask runs the rings and the others read its result (rasvel/shared.py).
    """
    return shared.once(f"tdc_rings_{target * 1e12:.3f}ps", CELLS, lambda: _trim_word(Path(folder), target))


def _trim_word(folder, target):
    with ThreadPoolExecutor(2) as pool:
        low, high = pool.map(lambda word: ring_run(folder, word), (0, WORDS - 1))
    table = {0: low, WORDS - 1: high}
    if not low["step_s"] > target > high["step_s"]:
        raise spice.SimulationError(f"a {target * 1e12:.1f} ps step is out of trim reach "
                                    f"({low['step_s'] * 1e12:.3f} to {high['step_s'] * 1e12:.3f} ps)")

    def step(word):
        if word not in table:
            table[word] = ring_run(folder, word)
        return table[word]["step_s"]

    share = (low["step_s"] - target) / (low["step_s"] - high["step_s"])
    word = min(max(int(round(share * (WORDS - 1))), 1), WORDS - 2)
    direction = 1 if step(word) > target else -1
    while (step(word + direction) > target) == (direction > 0):
        word += direction
    best = min((word, word + direction), key=lambda key: abs(table[key]["step_s"] - target))
    return table[best], table


# CALIBRATION
def calibrate(folder, word):
    """Mean slow-ring advance in lead mode (no skew, routing forced) and in zero-input mode, CAL_CODES conversions each.

    The lead-mode mean is the held lead the decode subtracts. The zero-input mean less the lead is the
    code the loop locks to, with REF and CKV aligned at the TDC's pins. The tdc and loop benches both
    calibrate; in a sign-off run the first to ask runs the records and the other reads its result.
    """
    return shared.once(f"tdc_calibration_{word:02d}", CELLS, lambda: _calibrate(Path(folder), word))


def _calibrate(folder, word):
    edges = [FIRST_EDGE + k * PERIOD for k in range(CAL_CODES + 1)]
    vdd = spice.corner()["vdd"]
    with ThreadPoolExecutor(2) as pool:
        runs = {mode: pool.submit(run_tdc, folder, mode, f"tdc {mode} mode", edges, edges, word, mode)
                for mode in ("lead", "zero")}
        rows = {mode: advances(future.result(), vdd)[1:] for mode, future in runs.items()}
    for mode, mode_rows in rows.items():
        if any(row["sat"] or not row["sign"] for row in mode_rows):
            raise spice.SimulationError(f"a {mode}-mode conversion was flagged or read CKV first")
    return {mode: float(np.mean([row["advance"] for row in mode_rows])) for mode, mode_rows in rows.items()}


def period_mode(folder, word):
    """Step from the rings' advance over REF high windows in ring-period mode, as the logic's trim search reads it."""
    edges = [FIRST_EDGE + k * PERIOD for k in range(PERIOD_WINDOWS)]
    vdd = spice.corner()["vdd"]
    advance = {}
    for mode, key in (("slow_period", "slow_v"), ("fast_period", "fast_v")):
        samples = run_tdc(folder, mode, f"tdc {mode} mode", edges, edges, word, mode)
        # q0 is node 0 of the ring the counter counts, so it stands for node 0 of either ring
        levels = [[sample["slow_v"][0]] + sample[key][1:] for sample in samples]
        totals = [ring_steps([int(v > vdd / 2) for v in level], sample["count"]) for level, sample in zip(levels, samples)]
        advance[mode] = sum((b - a) % (LAPS * STAGES) for a, b in zip(totals, totals[1:]))
    window = REF_HIGH * PERIOD_WINDOWS
    return (window / advance["slow_period"] - window / advance["fast_period"]), advance


def trim(folder):
    """Trim word, free-running step, the lead preset (whole LSB) and the offset code it gives, for the loop benches.

    The logic subtracts a whole-LSB lead. While REF leads, as in lock, a fraction left over only shifts
    every code, and the offset code taken with the same lead removes it.
    """
    chosen, _ = trim_word(folder)
    means = calibrate(folder, chosen["word"])
    lead = int(round(means["lead"]))
    return {"trim": chosen["word"], "step_s": chosen["step_s"], "lead": lead, "offset_code": means["zero"] - lead}


# HELD ERRORS
def dither_steps(dither_s):
    """Dither rounded to whole steps of the first step limit.

    At ff with the 4 ps limit, records with the dither anywhere on the time grid stopped with
    "timestep too small" every 3 to 13 cycles, mostly at a reset pulse, while undithered records ran
    through. With the dither in whole 4 ps steps one of three 24-code records stopped, at cycle 13,
    and the other two were not run to their end. At the 2 ps limit the rounded dither takes levels
    2 ps (about 0.7 LSB) apart.
    """
    return np.round(np.asarray(dither_s) / MAX_STEPS[0]) * MAX_STEPS[0]


def held(folder, name, error_s, codes, word, dither_s=None):
    """Hold CKV error_s behind REF (positive: REF leads) for the given number of codes, REF optionally dithered."""
    ref_edges = [FIRST_EDGE + k * PERIOD for k in range(codes + 1)]
    ckv_edges = [edge + error_s for edge in ref_edges]
    if dither_s is not None:
        ref_edges = [edge + shift for edge, shift in zip(ref_edges, dither_s)]
    limits = HELD_STEPS_AT.get(spice.corner()["name"], HELD_STEPS)
    samples = run_tdc(folder, name, f"tdc held error {error_s * 1e12:.1f} ps", ref_edges, ckv_edges, word, "normal",
                      limits)
    return samples


def catch_positions(rows, period_fast):
    """Fast-ring positions each conversion ran before the catch, the realigned one left out.

    At a held error they vary by the residue, under one step, plus whatever the held lead varies by.
    """
    return [row["fast_run_s"] / (period_fast / STAGES) for row in rows[1:] if row.get("fast_run_s") is not None]


def cycles_cost():
    """Newton iterations a reference cycle over every TDC record run so far."""
    iterations = sum(count for count, _ in RECORD_COSTS)
    cycles = sum(stop for _, stop in RECORD_COSTS) / PERIOD
    if cycles == 0:
        raise measure.MeasurementError("no TDC record has run")
    return iterations / cycles, iterations


def run_jobs(folder, jobs, word):
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(held, folder, name, error, codes, word, dither)
                   for name, error, codes, dither in jobs}
        try:
            return {name: future.result() for name, future in futures.items()}
        except spice.SimulationError:
            pool.shutdown(cancel_futures=True)
            raise


def report(name, figure):
    try:
        print(f"{name} = {figure():.4f}")
    except measure.MeasurementError as error:
        print(f"{name} not measured: {error}", file=sys.stderr)


def spectrum_jobs(step):
    """SPECTRUM_RECORDS dithered records of SPECTRUM_CODES codes at a small held error, and their dithers."""
    rng = np.random.default_rng(SPECTRUM_SEED)
    dithers = dither_steps(rng.uniform(-DITHER_LSB, DITHER_LSB, (SPECTRUM_RECORDS, SPECTRUM_CODES + 1)) * step)
    jobs = [(f"spectrum_{index}", SPECTRUM_ERROR, SPECTRUM_CODES, dither) for index, dither in enumerate(dithers)]
    return jobs, dithers


def shaping(results, jobs, dithers, step, lead, offset):
    """Print the slope of the quantization error's spectrum over the spectrum records."""
    vdd = spice.corner()["vdd"]
    # the code less the known input over the step holds the quantization error alone
    errors = []
    for (name, _, _, _), dither in zip(jobs, dithers):
        codes, _ = codes_of(advances(results[name], vdd), lead)
        errors.append(codes - ((SPECTRUM_ERROR - dither[1:]) / step + offset))
    report("shaping_db_per_decade", lambda: measure.spectrum_slope(errors))
    return errors


def print_costs():
    per_cycle, iterations = cycles_cost()
    print(f"iterations_per_cycle = {per_cycle:.0f}")
    print(f"iterations = {iterations}")
    print(f"paced_fallbacks = {len(FALLBACKS)}")
    if FALLBACKS:
        print(f"records run again at the next limit after a wide or paced run stopped: {sorted(FALLBACKS)}",
              file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


def main(argv):
    # With --spectrum the bench runs the trim, the calibration and the spectrum records only. They
    # take about 0.76 million Newton iterations a corner, and with them CI no longer ends within its
    # 120 minutes on a machine whose iterations cost about twice those of the run that brought them in
    # (pending, tdc_shaping), so sign-off runs the bench without them.
    only_spectrum = "--spectrum" in argv[1:]

    # At normal priority the queued records held the dco and divider benches' short runs past those
    # benches' 30-minute limits.
    spice.set_priority(spice.LOW)
    folder = spice.work_folder()
    _, netlist = spice.signoff_files()
    text = "\n".join(Path(path).read_text() for path in (netlist, ROOT / "spice" / "tdc.sp"))
    print(f"tdc_devices = {device_count(text, 'tdc')}")
    vdd = spice.corner()["vdd"]

    # TRIM AND CALIBRATION
    chosen, table = trim_word(folder / "trim")
    word, step = chosen["word"], chosen["step_s"]
    local = np.array(chosen["local_s"])
    with ThreadPoolExecutor(2) as pool:
        calibrating = pool.submit(calibrate, folder / "cal", word)
        windowing = None if only_spectrum else pool.submit(period_mode, folder / "period", word)
        means = calibrating.result()
        windowed = None if windowing is None else windowing.result()[0]
    lead, offset = means["lead"], means["zero"] - means["lead"]
    print(f"trim_word = {word}")
    print(f"step_ps = {step * 1e12:.4f}")
    print(f"local_step_spread_ps = {np.max(np.abs(local - local.mean())) * 1e12:.4f}")
    print(f"lead_lsb = {lead:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    if only_spectrum:
        spectral, dithers = spectrum_jobs(step)
        results = run_jobs(folder / "spectrum", spectral, word)
        shaping(results, spectral, dithers, step, lead, offset)
        print_costs()
        return 0
    print(f"period_mode_step_ps = {windowed * 1e12:.4f}")
    print("shaping_db_per_decade not measured: the spectrum records run outside sign-off (make tdc-spectrum)",
          file=sys.stderr)

    # HELD AND SATURATING RECORDS
    period_slow = chosen["slow_s"]
    saturating = sorted({SATURATION_ERROR, -SATURATION_ERROR, period_slow, -period_slow,
                         2 * period_slow, -2 * period_slow})
    jobs = [(f"held_{index:02d}", error, HELD_CODES, None) for index, error in enumerate(HELD_ERRORS)]
    jobs += [(f"sat_{index:02d}", error, SATURATING_CODES, None) for index, error in enumerate(saturating)]
    results = run_jobs(folder / "held", jobs, word)

    rows, spread = [], []
    for name, error, codes_wanted, _ in jobs:
        samples = results[name]
        codes, flags = codes_of(advances(samples, vdd), lead)
        conversion = [row["conversion_s"] for row in advances(samples, vdd)[1:]]
        rows.append({"name": name, "error_ps": error * 1e12, "codes": codes.tolist(), "flagged": int(flags.sum()),
                     "wanted": codes_wanted, "mean_code": float(codes.mean()),
                     "conversion_ns": [None if c is None else c * 1e9 for c in conversion]})
        if name.startswith("held") and not flags.any():
            positions = catch_positions(advances(samples, vdd), chosen["fast_s"])
            spread.append(max(positions) - min(positions))
    inside = [row for row in rows if row["name"].startswith("held")]
    outside = [row for row in rows if row["name"].startswith("sat")]
    misread = [row["error_ps"] for row in outside if row["flagged"] < row["wanted"]]
    for row in inside:
        print(f"held {row['error_ps']:+.1f} ps: mean code {row['mean_code']:.4f}, line "
              f"{row['error_ps'] * 1e-12 / step + offset:.4f}, flagged {row['flagged']}", file=sys.stderr)

    def catch_spread():
        if not spread:
            raise measure.MeasurementError("no held error inside the range converted without a flag")
        return max(spread)

    def conversion_ns():
        times = [time for row in inside for time in row["conversion_ns"]]
        if any(time is None for time in times):
            raise measure.MeasurementError("a conversion inside the range never stopped")
        return max(times)

    held_errors = [row["error_ps"] * 1e-12 for row in inside]
    held_means = [row["mean_code"] for row in inside]
    line = lambda: measure.tdc_line(held_errors, held_means)
    figures = {
        "error_lsb": lambda: measure.tdc_linearity(held_errors, held_means, step, offset),
        "range_ps": lambda: 1e12 * measure.tdc_range(held_errors, held_means, step, offset, RANGE_TOLERANCE_LSB),
        "conversion_ns": conversion_ns,
        "catch_spread_lsb": catch_spread,
        "line_step_ps": lambda: 1e12 * line().step_s,
        "line_offset_lsb": lambda: line().offset_code,
        "line_residual_lsb": lambda: line().residual_lsb,
    }
    for name, figure in figures.items():
        report(name, figure)
    print(f"flagged_inside = {sum(row['flagged'] for row in inside)}")
    print(f"misread_saturations = {len(misread)}")
    if misread:
        print(f"errors that did not read as saturated (ps): {misread}", file=sys.stderr)
    print_costs()
    (folder / "tdc.json").write_text(json.dumps({
        "word": word, "step_ps": step * 1e12, "lead": lead, "offset_code": offset,
        "trim_table": {key: value for key, value in table.items()}, "held": rows, "catch_spread": spread},
        indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
