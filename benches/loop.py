import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rasvel import measure, spice  # noqa: E402
from rasvel.netlist import device_count  # noqa: E402

import dco  # noqa: E402
import divider  # noqa: E402
import tdc  # noqa: E402
from model import loop as model_loop  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 24
F_TARGET = RATIO * F_REF
STAGES = 15

# CYCLES RUN TIMING
PREROLL = 6.5e-9         # DCO start-up with REF held low, to find CKV's phase
SETTLED = 2.5e-9         # the ring runs fast for about 1.5 ns after start-up
REF_EDGES = 17
FIRST_MEASURED = 4       # the logic's reset synchronizer, the decode's first code and its warm-up take four edges
MAX_STEPS = (2e-12, 4e-12, 1.5e-12)  # a run that stops with "timestep too small" is repeated at the next limit
REVERSAL = 2e-12         # d_cosim step-back allowed; the logic acts 2 ns from any REF edge
MEASURED = 12
STEP_AFTER = 6           # the phase step follows the sixth measured cycle
PHASE_STEP = 20e-12      # REF moved late, so CKV reads early
EDGE = 15e-12            # source edge, 10 to 90 percent
WINDOW_BITS = 6          # fine bits each side of the preset that can move in twelve cycles
START = {"xdco.p0": 1, "xdco.p1": 0, "dco_out": 0, "xclkbuf.mid": 1, "ck": 0, "xdiv2.qb": 1, "ckd2": 0,
         "xdiv4.qb": 1, "ckd4": 0, "xdivn.ckb": 1, "xdivn.cki": 0, "xdivn.q0b": 0, "xdivn.q1b": 0, "xdivn.q2b": 1,
         "xdivn.q3b": 1, "xdivn.tcqb": 1, "xdivn.load": 0, "xdivn.loadb": 1, "div_out": 0, "xretime.qb": 1, "ckv": 0}


def bus(name, width, msb_first=False):
    nodes = [f"{name}{index}" for index in range(width)]
    return nodes[::-1] if msb_first else nodes


# CYCLES DECK
def cycles_deck(presets, ref_edges, stop, vvp, folder, preroll=False, max_step=2e-12):
    """The whole loop on transistors: DCO, clkbuf, dividers, retime, output buffer and TDC, with the logic in d_cosim.

    The pre-roll leaves out the TDC and the logic and holds the preset codes, so it runs three times faster.
    """
    header, netlist = spice.signoff_files()
    band, fine = presets["band"], presets["fine"]
    fine_word = fine * 32 + presets["fraction"]
    vdd = spice.corner()["vdd"]

    # d_cosim takes each Verilog vector most significant bit first
    inputs = ["ref_src", "ckd4", "rst_n"] + bus("ph", STAGES, True) + bus("count", 6, True) + ["sign", "sat"]
    outputs = (bus("band", 5, True) + bus("fine", 63, True) + ["frac"] + bus("mod", 4, True) + bus("trim", 15, True)
               + bus("cal", 2, True) + ["lock"])
    levels = {**{f"band{i}": band >> i & 1 for i in range(5)}, **{f"fine{i}": int(i < fine) for i in range(63)},
              "frac": 0, **{f"mod{i}": RATIO // 2 >> i & 1 for i in range(4)}}
    moving = moving_bits(fine)
    args = [f"+band={band}", f"+fine={fine_word}", f"+mod={RATIO // 2}", f"+trim={presets['trim']}",
            f"+offset={presets['offset_code32']}", f"+kp={presets['kp']}", f"+ki={presets['ki']}", "+record"]
    lines = [
        "* rasvel cycles run",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'tdc.sp'}",
        f".include {kit_cell('BUFx2_ASAP7_75t_R', folder)}",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vdco vdd_dco 0 {vdd}",
        "",
        "* OSCILLATOR, DIVIDERS, RETIME AND OUTPUT",
        "Xdco vdd_dco 0 " + " ".join(bus("band", 5) + bus("fine", 63)) + " frac dco_out dco",
        "Xclkbuf vdd_dco 0 dco_out ck clkbuf",
        "Xdiv2 vdd 0 ck ckd2 div2",
        "Xdiv4 vdd 0 ckd2 ckd4 div2",
        "Xdivn vdd 0 ckd2 " + " ".join(bus("mod", 4)) + " div_out divn",
        "Xretime vdd 0 div_out ck ckv retime",
        "Xoutbuf vdd 0 ck clk_out outbuf",
        "* The corrector is not built yet: its input is a capacitor.",
        "Cdcc clk_out 0 {5f*cscale}",
        "",
    ]
    if preroll:
        lines += ["* PRESET CODES"] + [f"V_{name} l_{name} 0 {{vdd*{level}}}" for name, level in levels.items()]
        lines += ["Vref ref 0 0", ""]
    else:
        lines += [
            "* REFERENCE",
            "* A real edge through 200 ohm, about the drive of a kit inverter.",
            f"Vref ref_src 0 PWL({pwl(ref_edges, stop)})",
            "Rref ref_src ref {200*rscale}",
            "Cref ref 0 {cwire}",
            "Vrst rst_n 0 PWL(0 0 0.5n 0 0.52n {vdd})",
            "",
            "* TDC",
            "Xtdc vdd 0 ref ckv " + " ".join(bus("cal", 2) + bus("trim", 15) + bus("ph", STAGES) + bus("count", 6))
            + " sign sat tdc",
            "",
            "* LOGIC",
            "aadc [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name in inputs) + "] bridge_in",
            ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
            "actl [" + " ".join(f"d_{name}" for name in inputs) + "] [" + " ".join(f"q_{name}" for name in outputs)
            + "] ctl",
            f'.model ctl d_cosim simulation="ivlng" sim_args=["{vvp}" ' + " ".join(f'"{arg}"' for arg in args)
            + "] delay=1e-12",
            "adac [" + " ".join(f"q_{name}" for name in outputs) + "] [" + " ".join(f"l_{name}" for name in outputs)
            + "] bridge_out",
            ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p",
            "",
        ]
    lines += [
        "* Bits that can change during the run go through kit buffers. Bits held for the whole run",
        "* come from the bridge through 1 kohm, about a kit buffer's drive. A bridge driving a gate",
        "* directly stalls the transient at its first edge, so 100 ohm stands between them.",
    ]
    for name in outputs:
        if name == "lock" or preroll and name not in levels:
            continue
        if name in moving:
            lines.append(f"Rin_{name} l_{name} b_{name} {{100*rscale}}")
            lines.append(f"Xbuf_{name} b_{name} vdd 0 {name} BUFx2_ASAP7_75t_R")
        else:
            lines.append(f"R_{name} l_{name} {name} {{1k*rscale}}")
        lines.append(f"Cw_{name} {name} 0 {{cwire}}")

    # The TDC rings and the TSPC flops have no DC solution, so the run starts with uic from held
    # ring states and from levels that give no flop a false clock edge
    ic = [f"v({node})={vdd * level:g}" for node, level in START.items()]
    if not preroll:
        ic += tdc.ring_ic("xtdc", vdd)
    lines += [
        "",
        ".ic " + " ".join(ic),
        ".options method=trap",
        f".tran 1p {stop:.6e} 0 {max_step:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt v(ck) v(ref) v(ckv) i(vdd) i(vdco)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def moving_bits(fine):
    return {"frac"} | {f"fine{index}" for index in range(63) if abs(index - fine) <= WINDOW_BITS}


def loop_devices(folder, presets):
    """Transistors of the cycles run's loop: every block once (div2 twice) and the kit buffers."""
    _, netlist = spice.signoff_files()
    buffer = kit_cell("BUFx2_ASAP7_75t_R", folder)
    text = "\n".join(Path(path).read_text() for path in (netlist, ROOT / "spice" / "tdc.sp", buffer))
    blocks = ["dco", "clkbuf", "div2", "div2", "divn", "retime", "outbuf", "tdc"]
    count = sum(device_count(text, block) for block in blocks)
    return count + len(moving_bits(presets["fine"])) * device_count(text, "BUFx2_ASAP7_75t_R")


def pwl(edges, stop):
    """REF low until its first edge, then high for half a period at each edge.

    Each edge has a corner at mid-swing, so the logic's bridge switches on a time point of its own.
    """
    fall = T_REF / 2
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0), (edge, 0.5), (edge + EDGE / 2, 1),
                   (edge + fall - EDGE / 2, 1), (edge + fall, 0.5), (edge + fall + EDGE / 2, 0)]
    points = [point for point in points if point[0] < stop] + [(stop, 0)]
    return " ".join(f"{time:.6e} {{vdd*{level}}}" for time, level in points)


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


def vvp_file(folder, name):
    """ngspice lowers the case of sim_args, so the compiled logic is linked into the run folder by a lower-case name."""
    built = ROOT / "build" / f"{name}.vvp"
    if not built.is_file():
        raise spice.SimulationError(f"{built} is missing; run make build")
    Path(folder).mkdir(parents=True, exist_ok=True)
    link = Path(folder) / f"{name.lower()}.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    return link.name


def ckv_edge(folder, presets):
    """Run the pre-roll alone and return the last CKV edge after the DCO has settled, to place REF on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = vvp_file(folder, "settle_cosim")
    spice.run(cycles_deck(presets, [], PREROLL, vvp, folder, preroll=True), folder, "preroll")
    data = spice.read_wrdata(Path(folder) / "waves.txt", stop=PREROLL)
    (Path(folder) / "waves.txt").rename(Path(folder) / "preroll.txt")
    ckv = measure.crossings(data["time"], data["v(ckv)"], spice.corner()["vdd"] / 2)
    settled = ckv[ckv > SETTLED]
    if settled.size == 0:
        raise spice.SimulationError(f"no CKV edge between {SETTLED * 1e9:g} and {PREROLL * 1e9:g} ns in the pre-roll")
    return settled[-1]


def cycles_run(folder, presets, first_ckv, start_phase):
    """Twelve reference cycles of the whole transistor loop started in lock, a phase step after the sixth."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # REF placed so CKV trails it by the phase the settling run ended on
    first = first_ckv - start_phase
    edges = [first + k * T_REF + PHASE_STEP * (k >= FIRST_MEASURED + STEP_AFTER) for k in range(REF_EDGES)]
    stop = edges[-1] + 0.5e-9
    vvp = vvp_file(folder, "settle_cosim")
    for attempt, max_step in enumerate(MAX_STEPS):
        try:
            spice.run(cycles_deck(presets, edges, stop, vvp, folder, max_step=max_step), folder, "cycles",
                      reversal_s=REVERSAL)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(MAX_STEPS) - 1:
                raise
    data = spice.read_wrdata(folder / "waves.txt", stop=stop)
    found = judge_cycles(data)
    found["max_step_ps"] = max_step * 1e12
    return found


def judge_cycles(data):
    """The cycles run's figures. One that can't be measured is left out with its reason, so the others still count."""
    time, vdd = data["time"], spice.corner()["vdd"]
    ck = measure.crossings(time, data["v(ck)"], vdd / 2, minimum=RATIO * MEASURED)
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, minimum=FIRST_MEASURED + MEASURED + 1)
    ckv = measure.crossings(time, data["v(ckv)"], vdd / 2, minimum=FIRST_MEASURED + MEASURED)
    ref = ref[FIRST_MEASURED:FIRST_MEASURED + MEASURED + 1]

    # phase of CKV against REF at the TDC's pins, one value a cycle
    phases = measure.cycle_phases(ref[:MEASURED], ckv)
    before = phases[:STEP_AFTER]
    current = -(data["i(vdd)"] + data["i(vdco)"])
    figures = {
        "cycles_count_errors": lambda: measure.count_errors(ck, ref, RATIO),
        "cycles_phase_error_ps": lambda: abs(np.mean(before)) * 1e12,
        "cycles_phase_drift_ps": lambda: measure.phase_drift(before) * 1e12,
        "cycles_correction_ok": lambda: int(measure.correction_ok(phases, STEP_AFTER, -PHASE_STEP)),
        "cycles_spur_dbc": lambda: measure.spur_dbc(ck[(ck >= ref[0]) & (ck < ref[STEP_AFTER])], F_REF),
        "loop_power_mw": lambda: measure.mean_power(time, current, vdd, ref[0], ref[STEP_AFTER]) * 1e3,
    }
    found, missing = {}, {}
    for name, figure in figures.items():
        try:
            found[name] = figure()
        except measure.MeasurementError as error:
            missing[name] = str(error)
    found["phases_ps"] = (phases * 1e12).round(3).tolist()
    found["not_measured"] = missing
    return found


# VERILOG-A FIT
def dco_params(fit):
    params = model_loop.default_dco()
    for row in fit["bands"]:
        band = row["band"]
        params[f"tempty{band}"] = row["period_fine0_s"]
        params[f"tfull{band}"] = row["period_fine0_s"] + 63 * row["period_per_lsb_s"]
    params["frac_share"] = fit["period_per_frac_s"] / fit["period_per_lsb_mid_s"]
    return params


def divider_params(figures):
    """The divider bench gives the retime flop's clock-to-CKV delay; the chain ahead of it keeps the plan's delay."""
    params = model_loop.default_divider()
    params["tretime"] = figures["delay_ps"] * 1e-12
    return params


def main():
    folder = spice.work_folder()
    model_loop.build()

    # BLOCK BENCHES AT THE CORNER
    with ThreadPoolExecutor(3) as pool:
        bands = pool.submit(dco.measure_bands, folder / "dco")
        dividers = pool.submit(divider.measure, folder / "divider")
        trims = pool.submit(tdc.trim, folder / "tdc")
        table, div_figures, trim = bands.result(), dividers.result(), trims.result()
    fit = dco.fit(table, folder / "dco")

    # SETTLE AND TRANSISTOR CODES
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(model_loop.run_settle, folder / "settle", dco=dco_params(fit),
                               divider=divider_params(div_figures), tdc=trim)

        # the transistor DCO's own codes for 6.0 GHz, and the pre-roll that finds CKV's phase
        codes = dco.find_codes(F_TARGET, folder / "codes", table=table, workers=1)
        kfine = F_TARGET ** 2 * fit["period_per_lsb_mid_s"]
        gains = model_loop.loop_gains(kfine, trim["step_s"], F_TARGET)
        presets = {"band": codes["band"], "fine": codes["fine"], "fraction": codes["fraction_32"], "trim": trim["trim"],
                   "offset_code32": int(round(trim["offset_code"] * 32)), "kp": gains["kp"], "ki": gains["ki"]}
        first_ckv = ckv_edge(folder / "cycles", presets)

        # A failed settling run leaves its rows unmeasured, and the cycles run then starts aligned
        try:
            settle, _ = settling.result()
            start_phase = settle["tail_mean_phase_error_ps"] * 1e-12
            print(f"settle_locked = {settle['locked']}")
            print(f"settle_lock_cycle = {settle['lock_cycle']}")
            print(f"settle_end_phase_ps = {settle['tail_mean_phase_error_ps']:.4g}")
        except spice.SimulationError as error:
            settle, start_phase = {"failed": str(error)}, 0.0
            print(f"settling run failed, cycles run started aligned: {error}", file=sys.stderr)

    # CYCLES RUN
    cycles = cycles_run(folder / "cycles", presets, first_ckv, start_phase)
    print(f"loop_devices = {loop_devices(folder / 'cycles', presets)}")
    for name, value in cycles.items():
        if name.startswith(("cycles_", "loop_")):
            print(f"{name} = {value:.6g}")
    for name, reason in cycles["not_measured"].items():
        print(f"{name} not measured: {reason}", file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    (folder / "loop.json").write_text(json.dumps({"settle": settle, "cycles": cycles, "codes": codes, "trim": trim,
                                                  "gains": gains}, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
