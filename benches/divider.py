import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rasvel import shared, spice  # noqa: E402
from rasvel.measure import (MeasurementError, crossings, edge_count, flip_point, mean_power,  # noqa: E402
                            periods_between, retime_margins, worst_runt)
from rasvel.netlist import device_count  # noqa: E402

REF_HZ = 250e6
RATIOS = range(14, 29, 2)
SEARCH_MODULI = (14, 7)                  # cheap screen inside the bisection
CHECK_MODULI = (14, 7, 13, 8, 12, 9, 11, 10)
SEARCH_LOW_HZ = 4e9
SEARCH_HIGH_HZ = 36e9
SEARCH_STEPS = 6
CHECK_RETRIES = 4
POWER_RATIO = 24
WORKERS = 2

# Longer steps end in "timestep too small" at the clock driver with these models.
MAX_STEP = 2e-12

# CKV RUNT CHECK
RUNT_SETTLE = 25e-12
RUNT_SHARE = 0.25

# Counter state 3 at start, so div_out rises on the second ckd2 edge and falls on the third.
PRESET = {"xdivn.q0b": 0, "xdivn.q1b": 0, "xdivn.q2b": 1, "xdivn.q3b": 1, "xdivn.tcqb": 1,
          "xdivn.load": 0, "xdivn.loadb": 1, "divout": 0}
FIRST_RISE_EDGE = 2

# Levels of the clock nets and flop outputs with the clock low, held for the operating point
QUIET = {"ckm": 1, "ck": 0, "obm": 1, "xd2a.q": 0, "xd2a.qb": 1, "ckd2": 0, "xd2b.q": 0, "xd2b.qb": 1, "ckd4": 0,
         "ckd4b": 1, "xdivn.ckb": 1, "xdivn.cki": 0, "xret.qb": 1, "ckv": 0, "ckvb": 1}

# Data input of each TSPC flop in the preset state. The counter flops see state 2, the next after 3.
FLOP_DATA = {"xd2a": 0, "xd2b": 0, "xret": 0, "xdivn.x0": 0, "xdivn.x1": 1, "xdivn.x2": 0, "xdivn.x3": 0,
             "xdivn.x4": 0}


def flop_levels(flop, data):
    """Inner nodes of a TSPC flop with its clock low: stage 1 follows the data, stage 2 is precharged."""
    first = 1 - data
    return {f"{flop}.s1": first, f"{flop}.a": first, f"{flop}.s2": first, f"{flop}.b": 1, f"{flop}.s3": 0}


# The chain starts from an operating point with these nodes held, not with uic. Under uic a flop's
# b node starts at 0 V, so stage 3 pulls the held output up until b is precharged, and the models'
# internal nodes start at 0 V, so the first step kicks every net. At ff, 125 C and 0.665 V the
# counter then left its preset before the first clock edge. A TSPC flop has no operating point of
# its own, so its inner nodes are held as well.
START = {**QUIET, **PRESET}
for flop, data in FLOP_DATA.items():
    START.update(flop_levels(flop, data))

# At ff the operating point stays singular at the models' thermal nodes, and gmin and source
# stepping both fail. A 1 Gohm shunt on every node lets it converge and leaks under 1 nA.
SHUNT = 1e9


class BenchError(RuntimeError):
    pass


# DECKS

def clock_lines(period):
    """Pulse source through 1 kohm into two inverters sized as clkbuf, so ck has real edges."""
    edge = 0.15 * period
    return [
        "* CLOCK, CLKBUF STAND-IN",
        f"Vck src 0 pulse(0 {{vdd}} {period / 2:.9g} {edge:.9g} {edge:.9g} {period / 2 - edge:.9g} {period:.9g})",
        "Rck src srci {1k*rscale}",
        "Npb1 ckm srci vddb vddb pmos_rvt nfin=8 l=21n",
        "Nnb1 ckm srci 0 0 nmos_rvt nfin=8 l=21n",
        "Npb2 ck ckm vddb vddb pmos_rvt nfin=24 l=21n",
        "Nnb2 ck ckm 0 0 nmos_rvt nfin=24 l=21n",
        "Cw_srci srci 0 {cwire}",
        "Cw_ckm ckm 0 {cwire}",
        "Cw_ck ck 0 {cwire}",
        "* outbuf input stage",
        "Npo1 obm ck vddb vddb pmos_rvt nfin=6 l=21n",
        "Nno1 obm ck 0 0 nmos_rvt nfin=6 l=21n",
        "Cw_obm obm 0 {cwire}",
    ]


def mod_lines(schedule, vdd):
    """Modulus bits as PWL sources through 1 kohm. schedule is [(time, modulus), ...], the first at 0."""
    lines = ["* MODULUS"]
    for bit in range(4):
        levels = [vdd if modulus >> bit & 1 else 0.0 for _, modulus in schedule]
        points = [f"0 {levels[0]:.4g}"]
        for (when, _), before, after in zip(schedule[1:], levels, levels[1:]):
            points += [f"{when:.9g} {before:.4g}", f"{when + 20e-12:.9g} {after:.4g}"]
        lines.append(f"Vm{bit} mods{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Rm{bit} mods{bit} mod{bit} {{1k*rscale}}")
    return lines


def chain_deck(title, period, stop, schedule, vdd, probes):
    header, netlist = spice.signoff_files()
    preset = " ".join(f"v({node})={level * vdd:.4g}" for node, level in START.items())
    lines = [
        f"divider {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* SUPPLIES",
        "* The cells have their own supply so their power is read apart from the stand-ins.",
        "Vdd vdd 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "",
        *clock_lines(period),
        "",
        *mod_lines(schedule, vdd),
        "",
        "* DIVIDER CHAIN",
        "Xd2a vdd 0 ck ckd2 div2",
        "Xd2b vdd 0 ckd2 ckd4 div2",
        "Xdivn vdd 0 ckd2 mod0 mod1 mod2 mod3 divout divn",
        "Xret vdd 0 divout ck ckv retime",
        "",
        "* LOADS",
        "* ckd4 feeds the Gray counter and CKV the TDC input mux, a few gate fins each.",
        "Npl1 ckd4b ckd4 vddb vddb pmos_rvt nfin=2 l=21n",
        "Nnl1 ckd4b ckd4 0 0 nmos_rvt nfin=2 l=21n",
        "Npl2 ckvb ckv vddb vddb pmos_rvt nfin=2 l=21n",
        "Nnl2 ckvb ckv 0 0 nmos_rvt nfin=2 l=21n",
        "Cw_ckd4b ckd4b 0 {cwire}",
        "Cw_ckvb ckvb 0 {cwire}",
        "",
        f".ic {preset}",
        f".option rshunt={SHUNT:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.9g} 0 {MAX_STEP:.3g}",
        f"wrdata {title}.dat {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def simulate(folder, job):
    name, text, stop = job
    spice.run(text, folder, name)
    return spice.read_wrdata(Path(folder) / f"{name}.dat", stop=stop)


def trace(data, node):
    """Time and voltage of a node, without the repeated time points that wrdata can print at a breakpoint."""
    t = data["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], data[f"v({node})"][keep]


def rises(data, node, vdd, minimum=1):
    return crossings(*trace(data, node), vdd / 2, "rise", minimum)


def falls(data, node, vdd, minimum=1):
    return crossings(*trace(data, node), vdd / 2, "fall", minimum)


# COUNT TEST

def ckd2_edge(period, number):
    """Nominal time of the numbered ckd2 rising edge, the first coming on the first clock edge."""
    return period / 2 + 2 * period * (number - 1)


def count_job(name, frequency, moduli, vdd):
    """Each modulus for one whole count, changed half-way through the count before it."""
    period = 1 / frequency
    first_rise = ckd2_edge(period, FIRST_RISE_EDGE)
    schedule = [(0.0, moduli[0])]
    start = first_rise + 2 * period
    for current, following in zip(moduli, moduli[1:]):
        schedule.append((start + current * period, following))
        start += current * 2 * period
    stop = first_rise + 2 * period * (sum(moduli) + 1.5)
    deck = chain_deck(name, period, stop, schedule, vdd, ["v(ck)", "v(ckd2)", "v(ckd4)", "v(divout)"])
    return name, deck, stop


def count_right(data, frequency, moduli, vdd):
    """True when every count is its modulus, and both div2 outputs keep their ratio over the run."""
    period = 1 / frequency
    divout = rises(data, "divout", vdd, 0)
    expected = 2 * np.array(moduli)
    if divout.size != len(moduli) + 1:
        return False, f"{divout.size} div_out edges, {len(moduli) + 1} expected"
    counts = periods_between(divout, period)
    if np.any(np.abs(counts - expected) > 0.5):
        return False, f"counts {np.round(counts, 2).tolist()} against {expected.tolist()}"

    span = (divout[-1] - divout[0]) / period
    for node, ratio in (("ckd2", 2), ("ckd4", 4)):
        found, expected = edge_count(rises(data, node, vdd, 0), divout[0], divout[-1], ratio * period)
        if abs(found - expected) > 1:
            return False, f"{found} {node} edges over {span:.1f} input periods"
    return True, f"counts {np.round(counts, 2).tolist()}"


# RETIME

def timing_job(name, ratio, vdd, counts=0):
    """The chain at the ratio's locked frequency, to the first div_out fall, or over counts whole counts."""
    modulus = ratio // 2
    period = 1 / (ratio * REF_HZ)
    first_rise = ckd2_edge(period, FIRST_RISE_EDGE)
    stop = first_rise + 2 * period * (modulus * counts + 1.75)
    deck = chain_deck(name, period, stop, [(0.0, modulus)], vdd, ["v(ck)", "v(divout)", "v(ckv)", "i(vdd)"])
    return name, deck, stop


def flop_deck(title, period, stop, data_points, vdd):
    header, netlist = spice.signoff_files()
    pwl = " ".join(f"{when:.6g} {level:.6g}" for when, level in data_points)
    lines = [
        f"retime window {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "",
        *clock_lines(period),
        "Xd2a vdd 0 ck ckd2 div2",
        "",
        "* DATA, DIVN OUTPUT STAND-IN",
        f"Vd dsrc 0 pwl({pwl})",
        "Rd dsrc dsrci {1k*rscale}",
        "Npd1 dm dsrci vddb vddb pmos_rvt nfin=2 l=21n",
        "Nnd1 dm dsrci 0 0 nmos_rvt nfin=2 l=21n",
        "Npd2 d dm vddb vddb pmos_rvt nfin=2 l=21n",
        "Nnd2 d dm 0 0 nmos_rvt nfin=2 l=21n",
        "Cw_dsrci dsrci 0 {cwire}",
        "Cw_dm dm 0 {cwire}",
        "Cw_d d 0 {cwire}",
        "",
        "Xret vdd 0 d ck ckv retime",
        "Npl2 ckvb ckv vddb vddb pmos_rvt nfin=2 l=21n",
        "Nnl2 ckvb ckv 0 0 nmos_rvt nfin=2 l=21n",
        "Cw_ckvb ckvb 0 {cwire}",
        "",
        f".ic v(ckm)={vdd} v(ck)=0 v(obm)={vdd} v(xd2a.qb)={vdd} v(ckd2)=0 v(xret.qb)={vdd} v(ckv)=0 "
        f"v(ckvb)={vdd} v(dm)={vdd} v(d)=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.9g} 0 {MAX_STEP:.3g} uic",
        f"wrdata {title}.dat v(ck) v(d) v(ckv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_job(name, frequency, rise_offsets, fall_offsets, vdd):
    """Data steps at the given offsets from clock edges (at the sources), rises and falls two periods apart."""
    period = 1 / frequency
    ramp = 20e-12
    points = [(0.0, 0.0)]
    level = 0.0
    for index, offset in enumerate(np.column_stack([rise_offsets, fall_offsets]).ravel()):
        edge = period / 2 + 0.075 * period + (4 + 2 * index) * period
        start = edge + offset - ramp / 2
        points += [(start, level), (start + ramp, vdd - level)]
        level = vdd - level
    stop = points[-1][0] + 3 * period
    return name, flop_deck(name, period, stop, points, vdd), stop


def flip_points(data, count, vdd):
    """Offset of data from the clock edge (at the retime pins) at which CKV moves to the next edge, for rise and fall.

    A data step at offset delta from clock edge c is taken by edge c while delta is below the flip
    point, and by edge c + 1 above it.
    """
    clock = rises(data, "ck", vdd, 4)
    found = {}
    for edge, pick in (("rise", rises), ("fall", falls)):
        steps = pick(data, "d", vdd, count)
        outputs = pick(data, "ckv", vdd, count)
        # Only CKV edges after the first data step belong to the sweep.
        outputs = outputs[outputs > steps[0]]
        if steps.size != count or outputs.size != count:
            raise BenchError(f"retime window: {steps.size} data and {outputs.size} CKV {edge} edges, {count} expected")
        try:
            found[edge] = flip_point(clock, steps, outputs)
        except MeasurementError as error:
            raise BenchError(f"retime window, {edge} sweep: {error}") from None
    return found


def margins(data, flips, vdd):
    """Setup and hold margins of both div_out edges of a timing run, the smallest over the windows' flip points.

    Setup margin is the extra delay div_out can take before CKV moves to the next DCO edge, and
    hold margin the delay it can lose before CKV moves to the edge before.
    """
    clock = rises(data, "ck", vdd, 4)
    result = {}
    for edge, pick in (("rise", rises), ("fall", falls)):
        try:
            found = retime_margins(clock, pick(data, "divout", vdd)[0], pick(data, "ckv", vdd)[0],
                                   [flip[edge] for flip in flips])
        except MeasurementError as error:
            raise BenchError(f"CKV {edge}: {error}") from None
        result[edge] = {"setup_ps": 1e12 * found.setup_s, "hold_ps": 1e12 * found.hold_s,
                        "delay_ps": 1e12 * found.delay_s}
    return result


def glitches(data, vdd, rises_expected, falls_expected):
    """CKV must make exactly the expected edges, and stay within a quarter supply of its rail in between."""
    up = rises(data, "ckv", vdd, 0)
    down = falls(data, "ckv", vdd, 0)
    if up.size != rises_expected or down.size != falls_expected:
        raise BenchError(f"CKV has {up.size} rises and {down.size} falls, {rises_expected} and {falls_expected} expected")

    runt = worst_runt(*trace(data, "ckv"), up, down, vdd, RUNT_SETTLE)
    if runt.departure_v > RUNT_SHARE * vdd:
        raise BenchError(f"CKV runt of {runt.level_v:.3f} V between {runt.start_s:.4g} and {runt.end_s:.4g} s")


# FIGURES

def count_test(folder, frequency, moduli, vdd, tag):
    name = f"count_{tag}_{frequency / 1e9:.3f}".replace(".", "p")
    data = simulate(folder, count_job(name, frequency, moduli, vdd))
    passed, detail = count_right(data, frequency, moduli, vdd)
    return passed, detail


def search_fmax(folder, vdd, log):
    """Bisection on the two extreme moduli, then every modulus at the result, stepping down while it fails."""
    low, high = SEARCH_LOW_HZ, SEARCH_HIGH_HZ
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        passed, detail = count_test(folder, middle, SEARCH_MODULI, vdd, "search")
        log.append({"run": "search", "ghz": middle / 1e9, "pass": passed, "detail": detail})
        low, high = (middle, high) if passed else (low, middle)

    resolution = (SEARCH_HIGH_HZ - SEARCH_LOW_HZ) / 2 ** SEARCH_STEPS
    candidate = low
    for _ in range(CHECK_RETRIES):
        passed, detail = count_test(folder, candidate, CHECK_MODULI, vdd, "check")
        log.append({"run": "check", "ghz": candidate / 1e9, "pass": passed, "detail": detail})
        if passed:
            return candidate
        candidate -= resolution
    raise BenchError(f"every ratio fails at {candidate / 1e9 + resolution / 1e9:.3f} GHz and each step below it")


def window(folder, frequency, vdd):
    """Flip points of the retime flop, a coarse sweep and then a fine one around each."""
    tag = f"{frequency / 1e9:.2f}".replace(".", "p")
    coarse = np.linspace(-35e-12, 25e-12, 9)
    data = simulate(folder, window_job(f"window_{tag}_coarse", frequency, coarse, coarse, vdd))
    flips = flip_points(data, coarse.size, vdd)

    # Offsets are set at the sources and measured at the pins, so shift the fine sweep by the measured skew.
    clock = rises(data, "ck", vdd)
    fine = {}
    for edge, pick in (("rise", rises), ("fall", falls)):
        steps = pick(data, "d", vdd, coarse.size)
        skew = np.median(steps - clock[np.argmin(np.abs(clock[None, :] - steps[:, None]), axis=1)] - coarse)
        fine[edge] = flips[edge] - skew + np.linspace(-5e-12, 5e-12, 9)
    data = simulate(folder, window_job(f"window_{tag}_fine", frequency, fine["rise"], fine["fall"], vdd))
    return flip_points(data, 9, vdd)


def retime_figures(folder, vdd):
    flips = [window(folder, ratio * REF_HZ, vdd) for ratio in (min(RATIOS), max(RATIOS))]
    rows = []
    for ratio in RATIOS:
        counts = 1 if ratio == POWER_RATIO else 0
        data = simulate(folder, timing_job(f"timing_{ratio}", ratio, vdd, counts))
        glitches(data, vdd, 1 + counts, 1 + counts)
        found = margins(data, flips, vdd)
        row = {"ratio": ratio, "ghz": ratio * REF_HZ / 1e9}
        for edge in ("rise", "fall"):
            row[f"{edge}_setup_ps"] = found[edge]["setup_ps"]
            row[f"{edge}_hold_ps"] = found[edge]["hold_ps"]
        row["delay_ps"] = found["rise"]["delay_ps"]
        if ratio == POWER_RATIO:
            edges = rises(data, "divout", vdd, 2)
            row["power_mw"] = 1e3 * mean_power(data["time"], -data["i(vdd)"], vdd, edges[0], edges[1])
        rows.append(row)
    return flips, rows


def measure(folder):
    """Run the divider bench at the current corner in folder; returns the figures as a dict.

    The divider, loop and model benches all take these figures; in a sign-off run the first to ask runs
    the bench and the others read its result (rasvel/shared.py), so the runs and divider.json lie in
    the folder of the bench that ran them.
    """
    return shared.once("divider", ("div2", "divn", "retime"), lambda: _measure(Path(folder)))


def _measure(folder):
    folder.mkdir(parents=True, exist_ok=True)
    _, netlist = spice.signoff_files()
    vdd = spice.corner()["vdd"]
    text = Path(netlist).read_text()
    count = 2 * device_count(text, "div2") + device_count(text, "divn") + device_count(text, "retime")

    # The retime runs go on beside the frequency search, two ngspice runs at a time.
    search_log = []
    with ThreadPoolExecutor(WORKERS - 1) as side:
        retime = side.submit(retime_figures, folder, vdd)
        fmax = search_fmax(folder, vdd, search_log)
        flips, rows = retime.result()

    smallest = min(min(row[key] for key in row if key.endswith(("setup_ps", "hold_ps"))) for row in rows)
    nominal = next(row for row in rows if row["ratio"] == POWER_RATIO)
    figures = {
        "fmax_ghz": round(fmax / 1e9, 3),
        "retime_margin_ps": round(smallest, 2),
        "delay_ps": round(nominal["delay_ps"], 2),
        "divider_devices": count,
        "divider_power_mw": round(nominal["power_mw"], 4),
    }
    details = {"figures": figures, "search": search_log, "search_top_ghz": SEARCH_HIGH_HZ / 1e9, "retime": rows,
               "flip_ps": [{edge: 1e12 * value for edge, value in flip.items()} for flip in flips]}
    (folder / "divider.json").write_text(json.dumps(details, indent=2, default=float) + "\n")
    return figures


def main():
    try:
        figures = measure(spice.work_folder())
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
