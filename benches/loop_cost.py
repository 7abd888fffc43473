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

import loop as loop_bench  # noqa: E402
from model import loop as model_loop  # noqa: E402

SETTLE_CYCLES = 10
CYCLES_EDGES = 3         # REF edges of the cycles deck's start run, placed on the pre-roll's CKV
WORKERS = 2
SETTINGS = ("base", "xtrtol", "sources")
# The settling deck also at the 2 ps limit that the TDC needs while its rings run (doc/tdc-accuracy.md),
# and paced as the loop bench runs it; the cycles deck runs at 2 ps already
SETTLE_SETTINGS = SETTINGS + ("limit_2ps", "paced")
XTRTOL = 7               # ngspice's own trtol, which the XSPICE devices otherwise cut to 1
SETTLE_LIMIT = 5e-12     # the settling run's limit when the study ran (doc/notes/loop-simulation-cost.md)

# The plan's oscillator and divider laws with the TDC trim that CI found at tt
TRIM = {"trim": 7, "step_s": 3.057e-12, "offset_code": 3.5, "lead": 7}

# Band 5, fine 7 runs the transistor DCO at 6.0 GHz at tt, with 0.29 ps of period a fine LSB
CODES = {"band": 5, "fine": 7, "fraction": 0}
PERIOD_PER_LSB = 0.29e-12

# Supply grid of 1 ohm and 10 pF of decoupling at the block
SUPPLY_R = "{1*rscale}"
SUPPLY_C = "{10p*cscale}"


# DECK EDITS
def edit(deck, old, new):
    if deck.count(old) != 1:
        raise spice.SimulationError(f"deck holds {deck.count(old)} copies of {old.strip()!r}, one expected")
    return deck.replace(old, new)


def supply(deck, source, node):
    """An ideal supply moved behind the grid resistance, with the decoupling on the circuit's side."""
    deck = edit(deck, f"{source} {node} 0 {{vdd}}\n",
                f"{source} {node}_source 0 {{vdd}}\nR{source} {node}_source {node} {SUPPLY_R}\n"
                f"C{source} {node} 0 {SUPPLY_C}\n")
    return edit(deck, ".ic ", f".ic v({node})={{vdd}} ")


def settle_sources(deck):
    """REF's PWL reaches the kit inverters through 100 ohm and a wire node, as in the tdc bench."""
    deck = edit(deck, "Vref ref_src 0 PWL", "Vref ref_pwl 0 PWL")
    deck = edit(deck, "Npr1 ref_m ref_src", "Rref ref_pwl ref_src {100*rscale}\nCref_src ref_src 0 {cwire}\n"
                "Npr1 ref_m ref_src")
    deck = supply(deck, "Vdd", "vdd")
    deck = edit(deck, "save v(ref) v(ckv)", "save v(ref) v(ckv) v(vdd)")
    return edit(deck, "wrdata wave.txt v(ref) v(ckv)\n", "wrdata wave.txt v(ref) v(ckv)\nwrdata supply.txt v(vdd)\n")


def cycles_sources(deck):
    """Both supplies behind the grid. REF already comes through 200 ohm and a wire node."""
    deck = supply(deck, "Vdd", "vdd")
    deck = supply(deck, "Vdco", "vdd_dco")
    return edit(deck, "i(vdd) i(vdco)\n", "i(vdd) i(vdco) v(vdd) v(vdd_dco)\n")


# RUNS
def counts(log, stop):
    iterations, points = spice.iterations(log)
    rejected = re.search(r"(?m)^Rejected timepoints = (\d+)\s*$", log)
    if not rejected:
        raise spice.SimulationError("the log reports no rejected time points")
    cycles = stop / model_loop.REF_PERIOD
    return {"iterations": iterations, "iterations_per_cycle": iterations / cycles, "points_per_cycle": points / cycles,
            "rejected": int(rejected.group(1)), "trtol_cut": int("Reducing trtol to 1" in log),
            "cpu_s": model_loop.analysis_time(log)}


def droop(path, names, vdd, start):
    data = spice.read_wrdata(path)
    later = data["time"] > start
    low = {name: vdd - data[name][later] for name in names}
    return {"droop_mean_mv": max(float(value.mean()) for value in low.values()) * 1e3,
            "droop_peak_mv": max(float(value.max()) for value in low.values()) * 1e3}


def settle_run(folder, setting):
    header, netlist = spice.signoff_files()
    vdd = spice.corner()["vdd"]
    dco, divider = model_loop.default_dco(), model_loop.default_divider()
    band, fine_code = model_loop.preset_word(dco, loop_bench.F_TARGET)
    kfine = model_loop.fine_gain(dco, band, fine_code / 32)
    gains = model_loop.loop_gains(kfine, TRIM["step_s"], loop_bench.F_TARGET)
    presets = {"band": band, "fine": fine_code, "mod": loop_bench.RATIO // 2, "trim": TRIM["trim"],
               "lead": TRIM["lead"], "offset": int(round(TRIM["offset_code"] * 32)), "kp": gains["kp"],
               "ki": gains["ki"]}

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cycles.txt").unlink(missing_ok=True)
    limit = {"limit_2ps": 2e-12, "paced": model_loop.SETTLE_PACED_STEP}.get(setting, SETTLE_LIMIT)
    deck, stop = model_loop.settle_deck(folder, header, netlist, dco, divider, presets, vdd, SETTLE_CYCLES, 30e-12,
                                        limit, xtrtol=XTRTOL if setting in ("xtrtol", "paced") else None,
                                        pace_hz=model_loop.SETTLE_PACE_HZ if setting == "paced" else None)
    if setting == "sources":
        deck = settle_sources(deck)
    log = spice.run(deck, folder, "settle", reversal_s=model_loop.PACED_REVERSAL if setting == "paced" else 0.0)
    result = counts(log, stop)
    if setting == "paced":
        result.update(max_step_ps=limit * 1e12, pace_ghz=model_loop.SETTLE_PACE_HZ / 1e9)
    table = model_loop.cycle_table(folder, stop, vdd, SETTLE_CYCLES)
    result["phases_ps"] = table["phase_error_ps"].tolist()
    result["codes"] = table["code"].tolist()
    if setting == "sources":
        result.update(droop(folder / "supply.txt", ["v(vdd)"], vdd, model_loop.FIRST_EDGE))
    return result


def cycles_presets():
    gains = model_loop.loop_gains(loop_bench.F_TARGET ** 2 * PERIOD_PER_LSB, TRIM["step_s"], loop_bench.F_TARGET)
    return dict(CODES, trim=TRIM["trim"], lead=TRIM["lead"], offset_code32=int(round(TRIM["offset_code"] * 32)),
                kp=gains["kp"], ki=gains["ki"])


def cycles_run(folder, setting, edges):
    """A start run of the cycles deck: the pre-roll without edges, else a run through the REF edges given."""
    folder = Path(folder)
    stop = edges[-1] + loop_bench.T_REF + 0.3e-9 if edges else loop_bench.PREROLL
    vvp = loop_bench.logic_image(folder)
    deck = loop_bench.cycles_deck(cycles_presets(), edges, stop, vvp, folder, loop_bench.MAX_STEPS[0], "waves.txt",
                                  xtrtol=XTRTOL if setting == "xtrtol" else None)
    if setting == "sources":
        deck = cycles_sources(deck)
    log = spice.run(deck, folder, "start", reversal_s=loop_bench.REVERSAL)
    result = counts(log, stop)
    data = spice.read_wrdata(folder / "waves.txt", stop=stop)
    vdd = spice.corner()["vdd"]
    ckv = measure.crossings(data["time"], data["v(xcore.ckv)"], vdd / 2)
    result["ckv_edges_s"] = ckv[ckv > loop_bench.SETTLED].tolist()
    if setting == "sources":
        result.update(droop(folder / "waves.txt", ["v(vdd)", "v(vdd_dco)"], vdd, loop_bench.SETTLED))
    return result


# AGAINST THE BASE DECK
def settle_moves(run, base):
    return {"phase_move_ps": float(np.abs(np.subtract(run["phases_ps"], base["phases_ps"])).max()),
            "codes_moved": int(np.sum(np.array(run["codes"]) != np.array(base["codes"])))}


def cycles_moves(run, base):
    if len(run["ckv_edges_s"]) != len(base["ckv_edges_s"]):
        raise spice.SimulationError(f"{len(run['ckv_edges_s'])} CKV edges against {len(base['ckv_edges_s'])}")
    return {"ckv_move_ps": float(np.abs(np.subtract(run["ckv_edges_s"], base["ckv_edges_s"])).max()) * 1e12}


def main():
    folder = spice.work_folder()
    model_loop.build()
    results, failures = {}, []

    def attempt(name, function, *args):
        try:
            results[name] = function(*args)
        except spice.SimulationError as error:
            failures.append(f"{name}: {error}")

    with ThreadPoolExecutor(WORKERS) as pool:
        preroll = pool.submit(attempt, "cycles_preroll", cycles_run, folder / "cycles_preroll", "base", [])
        settling = [pool.submit(attempt, f"settle_{setting}", settle_run, folder / f"settle_{setting}", setting)
                    for setting in SETTLE_SETTINGS]
        preroll.result()
        if "cycles_preroll" in results:
            first = results["cycles_preroll"]["ckv_edges_s"][-1]
            edges = [first + cycle * loop_bench.T_REF for cycle in range(CYCLES_EDGES)]
            starts = [pool.submit(attempt, f"cycles_{setting}", cycles_run, folder / f"cycles_{setting}", setting,
                                  edges) for setting in SETTINGS]
            for future in starts:
                future.result()
        for future in settling:
            future.result()

    # FIGURES
    for deck, moves in (("settle", settle_moves), ("cycles", cycles_moves)):
        base = results.get(f"{deck}_base")
        for setting in (SETTLE_SETTINGS if deck == "settle" else SETTINGS):
            run = results.get(f"{deck}_{setting}")
            if run is None:
                continue
            if setting == "xtrtol" and run["trtol_cut"]:
                failures.append(f"{deck}_xtrtol: the log still reports trtol cut to 1")
            if setting != "base" and base is not None:
                try:
                    run.update(moves(run, base))
                except spice.SimulationError as error:
                    failures.append(f"{deck}_{setting}: {error}")
    names = [f"settle_{setting}" for setting in SETTLE_SETTINGS] + ["cycles_preroll"]
    names += [f"cycles_{setting}" for setting in SETTINGS]
    for name in names:
        for key, value in results.get(name, {}).items():
            if not isinstance(value, list):
                print(f"{name}_{key} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    (folder / "loop_cost.json").write_text(json.dumps(results, indent=1))

    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
