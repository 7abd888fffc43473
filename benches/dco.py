import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rasvel import shared, spice  # noqa: E402
from rasvel.measure import MeasurementError, band_overlaps, clock_frequency, crossings, mean_power  # noqa: E402
from rasvel.netlist import device_count, subcircuits  # noqa: E402

BANDS = 32
FINE_MAX = 63
WORKERS = 3
SWEEP_PERIODS = 5
SWEEP_SETTLE = 0.6e-9
FIND_PERIODS = 24
FIND_SETTLE = 1.5e-9
RETRIES = 2
TARGET_HZ = 6.0e9
LOAD_CELLS = ("div2", "retime", "outbuf")
DCO_CELLS = ("dco", "clkbuf")   # the cells under test, which every bench that measures the DCO holds

# The kick starts the ring with its output low. The operating point fails with the TSPC flops'
# dynamic nodes left free, so the clock chain and the next stages start at their levels for that.
START = {"xdco.p0": 0, "xdco.p1": 1, "ring": 0, "xbuf.mid": 1, "ck": 0, "xoutbuf.mid": 1, "clk_out": 0,
         "ckd2": 0, "ckd2b": 1, "ckd4": 0, "ckv": 0, "xdiv2.q": 0, "xdiv4.q": 0}
for flop in ("xdiv2", "xdiv4", "xretime"):
    START.update({f"{flop}.a": 1, f"{flop}.b": 1, f"{flop}.s1": 1, f"{flop}.s3": 0, f"{flop}.qb": 1})

# The dummy loads' outputs are held too. Left free at ss, 0.665 V and -40 C, two of them stopped
# at 50 mV in an operating point that passed with 90 MA in vdd_dco, and the first step failed.
START.update({"xdco.dummy0": 1, "xdco.dummy1": 0, "xdco.dummy2": 1})

# Longer steps often end in "timestep too small" at a band gate. A run that fails so is
# repeated at half the step.
MAX_STEP = 4e-12


# DECK

def load_includes(netlist):
    """Next stages of clkbuf that the bench's netlist lacks, read from spice/."""
    present = subcircuits(Path(netlist).read_text())
    return [f'.include "{ROOT / "spice" / f"{cell}.sp"}"' for cell in LOAD_CELLS if cell not in present]


def code_bits(band, fine, frac):
    bits = [(f"band{i}", band >> i & 1) for i in range(5)]
    bits += [(f"fine{j}", int(j < fine)) for j in range(FINE_MAX)]
    bits.append(("frac", frac))
    return bits


def deck(band, fine, frac, stop, step, title):
    header, netlist = spice.signoff_files()
    bits = code_bits(band, fine, frac)
    lines = [
        f"dco {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *load_includes(netlist),
        "",
        "* SUPPLIES",
        "Vdco vdd_dco 0 {vdd}",
        "Vdd vdd 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "",
        "* CODE",
        "* Held bits through 1 kohm, which stands for a kit buffer's drive.",
    ]
    lines += [f"R{name} {name} {'hi' if level else 'lo'} {{1k*rscale}}" for name, level in bits]
    lines += [
        "",
        "* DCO AND CLOCK BUFFER",
        "Xdco vdd_dco 0 " + " ".join(name for name, _ in bits) + " ring dco",
        "Xbuf vdd_dco 0 ring ck clkbuf",
        "Cw_ring ring 0 {cwire}",
        "Cw_ck ck 0 {cwire}",
        "",
        "* NEXT STAGES, AS IN THE LOOP",
        "Xdiv2 vdd 0 ck ckd2 div2",
        "Xdiv4 vdd 0 ckd2 ckd4 div2",
        "* divn's clock input is its first clock inverter.",
        "Npdivn ckd2b ckd2 vdd vdd pmos_rvt nfin=2 l=21n",
        "Nndivn ckd2b ckd2 0 0 nmos_rvt nfin=2 l=21n",
        "Xretime vdd 0 lo ck ckv retime",
        "Xoutbuf vdd 0 ck clk_out outbuf",
        "* The corrector is not built yet: its input is a capacitor, as in the loop.",
        "Cdcc clk_out 0 {5f*cscale}",
        "Cw_ckd2 ckd2 0 {cwire}",
        "Cw_ckd4 ckd4 0 {cwire}",
        "Cw_ckd2b ckd2b 0 {cwire}",
        "Cw_ckv ckv 0 {cwire}",
        "Cw_clk_out clk_out 0 {cwire}",
        "",
        ".ic " + " ".join(f"v({node})={'{vdd}' if level else 0}" for node, level in START.items()),
        ".options method=trap",
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {title}.dat v(ring) i(vdco)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUNS

def simulate(folder, band, fine, frac=0, period_guess=250e-12, periods=SWEEP_PERIODS, steps=50, settle=SWEEP_SETTLE):
    """Frequency and vdd_dco power of one held code, averaged over whole periods after settling."""
    title = f"b{band:02d}_f{fine:02d}_r{frac}"
    start = max(settle, 2 * period_guess)
    stop = float(f"{start + (periods + 1.5) * period_guess:.4g}")
    limits = [float(f"{min(period_guess / steps, MAX_STEP) / 2 ** attempt:.3g}") for attempt in range(RETRIES + 1)]
    spice.run_ladder(lambda step: deck(band, fine, frac, stop, step, title), folder, title, limits)

    data = spice.read_wrdata(Path(folder) / f"{title}.dat", stop=stop)
    time, voltage, current = data["time"], data["v(ring)"], data["i(vdco)"]
    vdd = spice.corner()["vdd"]

    edges = crossings(time, voltage, vdd / 2, "rise", minimum=0)
    edges = edges[edges >= start]
    try:
        frequency = clock_frequency(edges, minimum=4)
    except MeasurementError as error:
        raise spice.SimulationError(f"{title}: no frequency after {start * 1e9:.2f} ns ({error})") from None
    count = len(edges) - 1

    power = mean_power(time, -current, vdd, edges[0], edges[-1])
    return {"band": band, "fine": fine, "frac": frac, "f_hz": frequency, "periods": count, "power_w": power}


def simulate_many(folder, points, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(simulate, folder, **point) for point in points]
        return [job.result() for job in jobs]


# BAND SWEEP

def measure_bands(folder, workers=WORKERS):
    """Every band at fine 0 and fine 63, as a list of {band, f_fine0_hz, f_fine63_hz}.

    The dco, loop and model benches all read the bands; in a sign-off run the first to ask measures
    them and the others read its result (rasvel/shared.py).
    """
    return shared.once("dco_bands", DCO_CELLS, lambda: _measure_bands(Path(folder), workers))


def _measure_bands(folder, workers):
    # The top band runs first, and its period sizes the window of the bottom band. The
    # bottom is at most 7.5 top periods at every corner.
    top = 1 / simulate(folder, 0, 0, period_guess=150e-12)["f_hz"]
    bottom = 1 / simulate(folder, BANDS - 1, FINE_MAX, period_guess=7.5 * top)["f_hz"]

    def guess(band, fine):
        return top + (bottom - top) * (band + fine / FINE_MAX * 1.3) / (BANDS - 1 + 1.3)

    points = [{"band": band, "fine": fine, "period_guess": guess(band, fine)}
              for band in range(BANDS) for fine in (0, FINE_MAX)
              if (band, fine) not in ((0, 0), (BANDS - 1, FINE_MAX))]
    found = {(0, 0): 1 / top, (BANDS - 1, FINE_MAX): 1 / bottom}
    found.update({(result["band"], result["fine"]): result["f_hz"] for result in simulate_many(folder, points, workers)})
    return [{"band": band, "f_fine0_hz": found[band, 0], "f_fine63_hz": found[band, FINE_MAX]}
            for band in range(BANDS)]


def nearest_codes(table, f_target):
    """Band whose fine range holds f_target nearest its middle, and the fine code from 1/f linear."""
    def distance(row):
        middle = 2 / (1 / row["f_fine0_hz"] + 1 / row["f_fine63_hz"])
        inside = row["f_fine63_hz"] <= f_target <= row["f_fine0_hz"]
        return (not inside, abs(1 / f_target - 1 / middle))

    row = min(table, key=distance)
    t0, t63 = 1 / row["f_fine0_hz"], 1 / row["f_fine63_hz"]
    code = (1 / f_target - t0) / (t63 - t0) * FINE_MAX
    return row["band"], float(np.clip(code, 0, FINE_MAX))


# MODEL PARAMETERS

def fit(table, folder, workers=WORKERS):
    """Parameters of the behavioural DCO, period linear in the fine code within a band.

    The loop and model benches both fit the bands of measure_bands; in a sign-off run the first to ask
    runs the fit and the other reads its result (rasvel/shared.py).
    """
    return shared.once("dco_fit", DCO_CELLS, lambda: _fit(table, folder, workers))


def _fit(table, folder, workers):
    bands = [{"band": row["band"],
              "period_fine0_s": 1 / row["f_fine0_hz"],
              "period_per_lsb_s": (1 / row["f_fine63_hz"] - 1 / row["f_fine0_hz"]) / FINE_MAX}
             for row in table]

    band, _ = nearest_codes(table, TARGET_HZ)
    guess = 1 / TARGET_HZ
    points = [{"band": band, "fine": fine, "frac": frac, "period_guess": guess, "periods": FIND_PERIODS, "steps": 100,
               "settle": FIND_SETTLE}
              for fine, frac in ((16, 0), (32, 0), (32, 1), (48, 0))]
    runs = simulate_many(folder, points, workers)
    period = {(run["fine"], run["frac"]): 1 / run["f_hz"] for run in runs}

    # Bow of the fine law at mid-code against the straight line through fine 16 and 48
    line = (period[16, 0] + period[48, 0]) / 2
    return {
        "bands": bands,
        "frac_band": band,
        "frac_fine": 32,
        "period_per_frac_s": period[32, 1] - period[32, 0],
        "period_per_lsb_mid_s": (period[48, 0] - period[16, 0]) / 32,
        "fine_bow_s": period[32, 0] - line,
    }


# CODES FOR A FREQUENCY

def find_codes(f_target, folder, tolerance=0.3e6, table=None, workers=WORKERS, rounds=4):
    """Band, fine code and fraction (in 1/32 LSB) of the transistor DCO for f_target.

    Without a table the band is found by a binary search at mid-fine.
    """
    folder = Path(folder)
    accurate = {"periods": FIND_PERIODS, "steps": 100, "settle": FIND_SETTLE, "period_guess": 1 / f_target}

    if table is None:
        low, high = 0, BANDS - 1
        while low < high:
            band = (low + high) // 2
            result = simulate(folder, band, 32, **accurate)
            if result["f_hz"] > f_target:
                low = band + 1
            else:
                high = band
        candidates = sorted({max(low - 1, 0), low})
        ends = simulate_many(folder, [dict(accurate, band=band, fine=fine) for band in candidates
                                      for fine in (0, FINE_MAX)], workers)
        table = []
        for band in candidates:
            found = {run["fine"]: run["f_hz"] for run in ends if run["band"] == band}
            table.append({"band": band, "f_fine0_hz": found[0], "f_fine63_hz": found[FINE_MAX]})

    band, code = nearest_codes(table, f_target)
    fine = int(np.clip(np.floor(code), 0, FINE_MAX - 1))
    for _ in range(rounds):
        below, above = simulate_many(folder, [dict(accurate, band=band, fine=fine),
                                              dict(accurate, band=band, fine=fine + 1)], workers)
        t_below, t_above, t_target = 1 / below["f_hz"], 1 / above["f_hz"], 1 / f_target
        share = (t_target - t_below) / (t_above - t_below)
        if share < 0 and fine > 0:
            fine -= max(1, int(np.ceil(-share)))
        elif share >= 1 and fine < FINE_MAX - 1:
            fine += max(1, int(np.floor(share)))
        else:
            break
    else:
        raise spice.SimulationError(f"no fine code brackets {f_target / 1e9:.4f} GHz in band {band}")

    fraction = int(np.clip(np.round(share * 32), 0, 32))
    if fraction == 32:
        fine, fraction, t_below = fine + 1, 0, t_above
    f_expected = 1 / (t_below + fraction / 32 * (t_above - t_below))
    if abs(f_expected - f_target) > tolerance:
        raise spice.SimulationError(
            f"codes {band}/{fine}+{fraction}/32 give {f_expected / 1e9:.6f} GHz, outside {tolerance / 1e6} MHz")
    return {"band": band, "fine": fine, "fraction_32": fraction, "f_expected_hz": f_expected,
            "measured_hz": {below["fine"]: below["f_hz"], above["fine"]: above["f_hz"]}}


# BENCH

def main():
    folder = spice.work_folder()
    _, netlist = spice.signoff_files()

    table = measure_bands(folder / "bands")
    shares = band_overlaps([row["f_fine0_hz"] for row in table], [row["f_fine63_hz"] for row in table])
    (folder / "dco_bands.json").write_text(json.dumps(table, indent=1) + "\n")

    band, code = nearest_codes(table, TARGET_HZ)
    fine = int(round(code))
    at_target = simulate(folder / "power", band, fine, period_guess=1 / TARGET_HZ, periods=FIND_PERIODS, steps=100,
                         settle=FIND_SETTLE)
    (folder / "dco_power.json").write_text(json.dumps(at_target, indent=1) + "\n")

    worst = int(np.argmin(shares))
    print(f"worst overlap between bands {worst} and {worst + 1}")
    print(f"power taken at band {band}, fine {fine}, {at_target['f_hz'] / 1e9:.4f} GHz")
    print(f"fmin_ghz = {table[-1]['f_fine63_hz'] / 1e9:.4f}")
    print(f"fmax_ghz = {table[0]['f_fine0_hz'] / 1e9:.4f}")
    print(f"overlap_pct = {100 * min(shares):.2f}")
    text = Path(netlist).read_text()
    print(f"dco_devices = {device_count(text, 'dco') + device_count(text, 'clkbuf')}")
    print(f"dco_power_mw = {at_target['power_w'] * 1e3:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
