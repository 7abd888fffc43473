import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rasvel import spice  # noqa: E402
from rasvel.measure import (MeasurementError, crossings, cycle_duties, cycles_outside, duty_cycle,  # noqa: E402
                            mean_power, settled_after, worst_duty, worst_runt)
from rasvel.netlist import device_count, subcircuits  # noqa: E402

FREQUENCY = 6.0e9
DUTIES = (0.40, 0.50, 0.60)
SEEDS = (101, 202, 303, 404, 505)
WORKERS = 2
LOW, HIGH = 0.475, 0.525

SETTLE_CYCLES = 90
MEASURE_CYCLES = 30
SETTLED_WITHIN = 0.005
SOURCE_EDGE = 15e-12
STEP = 1e-12

# Enable case: two holds, the first released while the clock is high and the second while it is low
ENABLE_DUTY = 0.60
HOLD_CYCLES = 30
AFTER_ENABLE_CYCLES = 20
ENABLE_PHASES = (0.30, 0.80)
ENABLE_WITHIN_CYCLES = 4
GLITCH_LIMIT = 0.1
PULSE_LIMIT = 0.9

# Cases that are run while designing, not in sign-off
EXTRA_FREQUENCIES = (3.5e9, 7.0e9)
EXTRA_DUTY = 0.40

# The integrator starts inside the range it settles to at every duty, the averages at mid-supply
START = {"vctl": 0.6, "avgp": 0.5, "avgn": 0.5, "rp": 0.5, "rn": 0.5}


# DECK

def mismatched(netlist, seed, sigma):
    """The corrector's subcircuit as dcc_<seed>, with a threshold offset drawn for every device."""
    words = subcircuits(Path(netlist).read_text()).get("dcc")
    if words is None:
        raise spice.SimulationError(f"{netlist} holds no subcircuit dcc")
    ports = next(line for line in Path(netlist).read_text().split("\n")
                 if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == "dcc")
    devices = [line for line in words if line[0][0].lower() == "n"]
    offsets = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    lines = [ports.replace(ports.split()[1], f"dcc_{seed}", 1)]
    drawn = iter(offsets)
    for line in words:
        text = " ".join(line)
        lines.append(f"{text} delvtrand={next(drawn):.6g}" if line[0][0].lower() == "n" else text)
    lines.append(f".ends dcc_{seed}")
    return lines, offsets


def enable_source(events, vdd):
    """PWL of the enable, high at the start and stepped at each (time, level) through 20 ps edges."""
    points, level = [f"0 {vdd:.6g}"], 1
    for time, new in events:
        points += [f"{time:.6g} {level * vdd:.6g}", f"{time + 20e-12:.6g} {new * vdd:.6g}"]
        level = new
    return "Ven en_drive 0 pwl(" + " ".join(points) + ")"


def deck(title, frequency, source_duty, stop, vdd, seed=None, events=(), gmin_stepping=True):
    header, netlist = spice.signoff_files()
    corner = spice.corner()
    period = 1 / frequency
    cell, subckt = "dcc", []
    if seed is not None:
        subckt, _ = mismatched(netlist, seed, corner["vtsigma"])
        cell = f"dcc_{seed}"
    width = source_duty * period - SOURCE_EDGE
    lines = [
        f"dcc {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *subckt,
        "",
        "* SUPPLIES",
        f"Vdd vdd 0 {vdd:.6g}",
        f"Vdcc vdd_dcc 0 {vdd:.6g}",
        "",
        "* CLOCK",
        "* The duty is set at the source, and outbuf drives the corrector as in the IP.",
        f"Vsource source 0 pulse(0 {vdd:.6g} 0 {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} {width:.6g} {period:.6g})",
        "Rsource source ck {1k*rscale}",
        "Xoutbuf vdd 0 ck clk_out outbuf",
        "",
        "* ENABLE",
        "* Through 1 kohm, which stands for a kit buffer's drive",
        enable_source(events, vdd),
        "Ren en_drive en {1k*rscale}",
        "",
        "* CORRECTOR AND SPINE",
        f"Xdcc vdd_dcc 0 clk_out en spine {cell}",
        "Cspine spine 0 {100f*cscale}",
        "Cw_ck ck 0 {cwire}",
        "Cw_clk_out clk_out 0 {cwire}",
        "Cw_en en 0 {cwire}",
        "",
        ".ic " + " ".join(f"v(xdcc.{node})={share * vdd:.6g}" for node, share in START.items())
        + f" v(xdcc.held)={vdd:.6g} v(xdcc.heldb)=0",
        ".options method=trap" + ("" if gmin_stepping else " gminsteps=0"),
        f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {title}.dat v(spine) v(clk_out) v(xdcc.vctl) i(vdcc)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUNS

def simulate(folder, title, frequency=FREQUENCY, source_duty=0.5, seed=None, events=(), cycles=None, vdd=None):
    """Duty at the spine and at the corrector's input over the last MEASURE_CYCLES, with the corrector's power."""
    period = 1 / frequency
    cycles = cycles or SETTLE_CYCLES + MEASURE_CYCLES
    stop = cycles * period
    vdd = spice.corner()["vdd"] if vdd is None else vdd
    try:
        spice.run(deck(title, frequency, source_duty, stop, vdd, seed, events), folder, title)
    except spice.SimulationError as error:
        # Gmin stepping fails on some seeds, and ngspice then finds the operating point by source
        # stepping, but the log check stops on the warning. Such a case is run again without gmin
        # stepping, where a failure of source stepping still stops it.
        if "gmin stepping failed" not in str(error).lower():
            raise
        spice.run(deck(title, frequency, source_duty, stop, vdd, seed, events, gmin_stepping=False), folder, title)
    data = spice.read_wrdata(Path(folder) / f"{title}.dat", stop=stop)
    time = data["time"]
    stop = min(stop, float(time[-1]))

    def edges(name):
        return (crossings(time, data[name], vdd / 2, "rise", minimum=2),
                crossings(time, data[name], vdd / 2, "fall", minimum=1))

    start = stop - (MEASURE_CYCLES + 0.5) * period
    spine, clock = edges("v(spine)"), edges("v(clk_out)")
    starts, duties = cycle_duties(*spine)
    steady = starts < start
    result = {
        "title": title, "seed": seed, "frequency": frequency, "source_duty": source_duty,
        "duty": duty_cycle(*spine, start, stop),
        "input_duty": duty_cycle(*clock, start, stop),
        "power_w": mean_power(time, -data["i(vdcc)"], vdd, start, stop),
        "vctl": float(np.mean(data["v(xdcc.vctl)"][time >= start])),
    }
    if not events:
        settled = settled_after(duties, SETTLED_WITHIN)
        result["settled"] = bool(settled < np.count_nonzero(steady))
        result["settle_s"] = float(starts[min(settled, starts.size - 1)] - starts[0])
    else:
        result.update(enable_figures(time, data, spine, period, events, vdd))
    return result


def enable_figures(time, data, spine, period, events, vdd):
    """Glitches and pulse widths around each hold, cycles out of range after each enable, and vctl's drift."""
    rises, falls = spine
    starts, duties = cycle_duties(rises, falls)
    glitches, widths, cycles, drifts = [], [], [], []
    for (off, _), (on, _) in zip(events[::2], events[1::2]):
        before = rises[rises < off][-10:]
        high = np.mean([falls[falls > rise][0] - rise for rise in before])
        last_rise, last_fall = rises[rises < on][-1], falls[falls < on][-1]
        first_rise = rises[rises > on][0]
        first_fall = falls[falls > first_rise][0]
        widths += [(last_fall - last_rise) / high, (first_fall - first_rise) / high]

        # The gated stretch is one low interval, from the last fall to the first rise
        gated = (time >= last_fall) & (time <= first_rise)
        glitch = worst_runt(time[gated], data["v(spine)"][gated], [first_rise], [last_fall], vdd, 0.2 * period)
        glitches.append(glitch.departure_v / vdd)

        # A duty still outside the band at the end of the window counts as the whole window
        after = (starts > on) & (starts < on + AFTER_ENABLE_CYCLES * period)
        try:
            cycles.append(cycles_outside(duties[after], LOW, HIGH))
        except MeasurementError:
            cycles.append(AFTER_ENABLE_CYCLES)
        held = (time > off + 4 * period) & (time < on)
        vctl = data["v(xdcc.vctl)"][held]
        drifts.append(float(vctl[-1] - vctl[0]) / (time[held][-1] - time[held][0]))
    return {"glitch": max(glitches), "shortest_pulse": min(widths), "enable_cycles": max(cycles),
            "hold_drift_v_per_s": max(drifts, key=abs)}


def enable_events(period):
    """Times of the enable's steps: off, on, off, on, each at its phase of the source clock."""
    events, cycle = [], SETTLE_CYCLES
    for phase in ENABLE_PHASES:
        events.append(((cycle + phase) * period, 0))
        cycle += HOLD_CYCLES
        events.append(((cycle + phase) * period, 1))
        cycle += AFTER_ENABLE_CYCLES
    return events, cycle


def power_run(folder, vdd, frequency=FREQUENCY, duty=0.5):
    """Supply power in mW of the corrector and its spine, enabled and driven by outbuf at the corner."""
    result = simulate(Path(folder), "power", frequency, duty, vdd=vdd)
    return result["power_w"] * 1e3


def run_all(folder, jobs, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, folder, **job) for job in jobs]
        return [future.result() for future in futures]


# BENCH

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frequencies", action="store_true",
                        help="also run 3.5 and 7.0 GHz at 40% input without mismatch")
    extra = parser.parse_args().frequencies
    folder = spice.work_folder()
    _, netlist = spice.signoff_files()
    period = 1 / FREQUENCY

    # outbuf moves the duty a little, so the source is set from a nominal run to give the
    # wanted duty at the corrector's input
    nominal = simulate(folder, "nominal")
    shift = nominal["input_duty"] - 0.5

    jobs = [{"title": f"s{seed}_d{round(duty * 100)}", "source_duty": duty - shift, "seed": seed}
            for seed in SEEDS for duty in DUTIES]
    events, cycles = enable_events(period)
    jobs.append({"title": "enable", "source_duty": ENABLE_DUTY - shift, "seed": SEEDS[0], "events": events,
                 "cycles": cycles})
    if extra:
        jobs += [{"title": f"f{frequency / 1e9:.1f}_d{round(EXTRA_DUTY * 100)}", "frequency": frequency,
                  "source_duty": EXTRA_DUTY - shift} for frequency in EXTRA_FREQUENCIES]
    results = run_all(folder, jobs)
    cases = [result for result in results if result["seed"] is not None and result["title"] != "enable"]
    enable = next(result for result in results if result["title"] == "enable")

    for result in results:
        line = f"{result['title']}: input {100 * result['input_duty']:.2f} %, spine {100 * result['duty']:.2f} %, " \
               f"vctl {result['vctl'] * 1e3:.1f} mV"
        if "settle_s" in result:
            line += f", settled after {result['settle_s'] * 1e9:.2f} ns"
        print(line)
    for result in results:
        if result["seed"] is not None and result["title"] != "enable":
            print(f"duty_{result['title']}_pct = {100 * result['duty']:.3f}")
    for result in results:
        if result["seed"] is None and result["title"] != "nominal":
            print(f"duty_{result['title'].replace('.', 'p')}_pct = {100 * result['duty']:.3f}")

    # A case still moving in its measured cycles can only fail the row, never pass it
    moving = [result for result in cases if not result["settled"]]
    for result in moving:
        print(f"{result['title']}: still moving by more than {100 * SETTLED_WITHIN} % in its measured cycles")
        if LOW <= result["duty"] <= HIGH:
            raise spice.SimulationError(f"{result['title']} has not settled and reads inside the row, so it can't be judged")
    worst = worst_duty([result["duty"] for result in cases])
    settle = max(result["settle_s"] for result in cases)
    at_half = [result["power_w"] for result in cases if abs(result["source_duty"] + shift - 0.5) < 1e-9]
    print(f"outbuf shift: {100 * shift:+.3f} %, taken off the source duty")
    print(f"nominal_duty_pct = {100 * nominal['duty']:.3f}")
    print(f"duty_pct = {100 * worst:.3f}")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"settle_cycles = {settle * FREQUENCY:.1f}")
    print(f"unsettled_cases = {len(moving)}")
    print(f"power_mw = {np.mean(at_half) * 1e3:.4f}")
    print(f"enable_glitch_pct = {100 * enable['glitch']:.2f}")
    print(f"enable_shortest_pulse_pct = {100 * enable['shortest_pulse']:.1f}")
    print(f"enable_cycles = {enable['enable_cycles']}")
    passed = (enable["glitch"] < GLITCH_LIMIT and enable["shortest_pulse"] > PULSE_LIMIT
              and enable["enable_cycles"] <= ENABLE_WITHIN_CYCLES)
    print(f"enable_ok = {int(passed)}")
    print(f"hold_drift_mv_per_us = {enable['hold_drift_v_per_s'] * 1e-3:.3f}")
    print(f"dcc_devices = {device_count(Path(netlist).read_text(), 'dcc')}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"dcc bench: {error}")
