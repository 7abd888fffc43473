import json
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rasvel import measure, spice  # noqa: E402
from rasvel.netlist import device_count  # noqa: E402

import dcc  # noqa: E402
import dco  # noqa: E402
import divider  # noqa: E402
import tdc  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.loop import BUFFER, bus  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 24
F_TARGET = RATIO * F_REF
STAGES = 15
FINE_UNITS = 63
CORE = ROOT / "spice" / "rasvel_core.sp"

# CYCLES RUN TIMING
PREROLL = 7e-9           # pre-roll length, with REF low after its first fall
SETTLED = 2.5e-9         # the ring runs fast for about 1.5 ns after start-up
REF_EDGES = 17
PRIMING = 3              # REF edges that the logic's reset synchronizer and the decode's dropped code take
FIRST_MEASURED = 4       # the loop writes its first word 2 ns after this edge
# The TDC's limit while its rings run (doc/tdc-accuracy.md); a run that stops with "timestep too
# small" is repeated at the next, never at a coarser one
MAX_STEPS = (2e-12, 1.5e-12)
REVERSAL = 2e-12         # d_cosim step-back allowed; the logic acts 2 ns from any REF edge
MEASURED = 12
STEP_AFTER = 6           # the phase step follows the sixth measured cycle
PHASE_STEP = 20e-12      # REF moved late, so CKV reads early
EDGE = 15e-12            # source edge, 0 to 100 percent
TDC_CLEAR = 0.1e-9       # REF's first fall, before the logic leaves reset at 0.5 ns
WINDOW_BITS = 6          # fine bits each side of the preset that can move in twelve cycles

# SETTLING RUN AND ITS MODEL
SETTLE_CYCLES = 96       # lock is judged on these
RESPONSE_CYCLES = 12     # after the phase step, compared with the model

# The rings and the TSPC flops have no DC solution, so the run starts with uic from held ring
# states and from levels that give no flop a false clock edge.
START = {"xcore.xdco.p0": 1, "xcore.xdco.p1": 0, "xcore.dco_out": 0, "xcore.xclkbuf.mid": 1, "xcore.ck": 0,
         "xcore.xdiv2.qb": 1, "xcore.ckd2": 0, "xcore.xdiv4.qb": 1, "ckd4": 0, "xcore.xdivn.ckb": 1,
         "xcore.xdivn.cki": 0, "xcore.xdivn.q0b": 0, "xcore.xdivn.q1b": 0, "xcore.xdivn.q2b": 1,
         "xcore.xdivn.q3b": 1, "xcore.xdivn.tcqb": 1, "xcore.xdivn.load": 0, "xcore.xdivn.loadb": 1,
         "xcore.div_out": 0, "xcore.xretime.qb": 1, "xcore.ckv": 0}

SLOW_RING = ["q0"] + [f"phs{index}" for index in range(1, STAGES)]
TDC_OUTPUTS = SLOW_RING + bus("phf", STAGES) + bus("count", 3) + ["sign", "sat"]


# CYCLES DECK
def cycles_deck(presets, ref_edges, stop, vvp, folder, max_step, waves, xtrtol=None):
    """The whole loop on transistors, rasvel_core with the logic in d_cosim. The start runs stop it early.

    xtrtol, when given, overrides the trtol of 1 that ngspice takes for the XSPICE devices.
    """
    header, netlist = spice.signoff_files()
    fine = presets["fine"]

    # d_cosim takes each Verilog vector most significant bit first
    inputs = (["ref_src", "ckd4", "rst_n"] + SLOW_RING[::-1] + bus("phf", STAGES, True) + bus("count", 3, True)
              + ["sign", "sat"])
    outputs = (bus("band", 5, True) + bus("fine", FINE_UNITS, True) + ["frac"] + bus("mod", 4, True)
               + bus("trim", 5, True) + bus("cal", 3, True) + ["realign", "lock"])
    args = [f"+band={presets['band']}", f"+fine={fine * 32 + presets['fraction']}", f"+mod={RATIO // 2}",
            f"+trim={presets['trim']}", f"+lead={presets['lead']}", f"+offset={presets['offset_code32']}",
            f"+kp={presets['kp']}", f"+ki={presets['ki']}", "+record"]
    core = (["vdd", "vdd_dco", "0", "ref"] + bus("band", 5) + bus("fine", FINE_UNITS) + ["frac"] + bus("mod", 4)
            + bus("cal", 3) + bus("trim", 5) + ["realign"] + TDC_OUTPUTS + ["ckd4", "clk_out"])
    vdd = spice.corner()["vdd"]
    lines = [
        "* rasvel cycles run",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'tdc.sp'}",
        f".include {CORE}",
        f".include {model_loop.kit_cell(BUFFER, folder)}",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vdco vdd_dco 0 {vdd}",
        "",
        "* REFERENCE",
        "* A real edge through 200 ohm, about the drive of a kit inverter.",
        f"Vref ref_src 0 PWL({pwl(ref_edges, stop)})",
        "Rref ref_src ref {200*rscale}",
        "Vrst rst_n 0 PWL(0 0 0.5n 0 0.52n {vdd})",
        "",
        "* ANALOG CORE",
        "Xcore " + " ".join(core) + " rasvel_core",
        "* The corrector is not built yet: its input is a capacitor.",
        "Cdcc clk_out 0 {5f*cscale}",
    ]
    lines += [f"Cw_{name} {name} 0 {{cwire}}" for name in ["ref", "ckd4", "clk_out"] + TDC_OUTPUTS]
    lines += [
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
        "* Bits that can change during the run go through kit buffers. Bits held for the whole run",
        "* come from the bridge through 1 kohm, about a kit buffer's drive. A bridge driving a gate",
        "* directly stalls the transient at its first edge, so 100 ohm stands between them.",
    ]
    moving = moving_bits(fine)
    for name in outputs:
        if name == "lock":
            continue
        if name in moving:
            lines.append(f"Rin_{name} l_{name} b_{name} {{100*rscale}}")
            lines.append(f"Cw_b_{name} b_{name} 0 {{cwire}}")
            lines.append(f"Xbuf_{name} b_{name} vdd 0 {name} {BUFFER}")
        else:
            lines.append(f"R_{name} l_{name} {name} {{1k*rscale}}")
        lines.append(f"Cw_{name} {name} 0 {{cwire}}")

    ic = [f"v({node})={vdd * level:g}" for node, level in START.items()] + tdc.ring_ic("xcore.xtdc", vdd)
    lines += [
        "",
        ".ic " + " ".join(ic),
        ".options method=trap abstol=1e-10",
        f".tran 1p {stop:.6e} 0 {max_step:g} uic",
        ".control",
        *([f"set xtrtol={xtrtol}"] if xtrtol else []),
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        f"wrdata {waves} v(xcore.ck) v(ref) v(xcore.ckv) i(vdd) i(vdco)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def moving_bits(fine):
    return {"frac", "realign"} | {f"fine{index}" for index in range(FINE_UNITS) if abs(index - fine) <= WINDOW_BITS}


def loop_devices(folder, presets):
    """Transistors of the cycles run: rasvel_core and the kit buffers."""
    _, netlist = spice.signoff_files()
    buffer = model_loop.kit_cell(BUFFER, folder)
    text = "\n".join(Path(path).read_text() for path in (netlist, ROOT / "spice" / "tdc.sp", CORE, buffer))
    return device_count(text, "rasvel_core") + len(moving_bits(presets["fine"])) * device_count(text, BUFFER)


def pwl(edges, stop):
    """REF from its source: high from the start, then high for half a period from each edge.

    The fall at 0.1 ns resets the TDC and realigns its rings while the logic is still in reset.
    Each edge has a corner at mid-swing, so the logic's bridge switches on a time point of its own.
    """
    fall = T_REF / 2
    points = [(0.0, 1), (TDC_CLEAR - EDGE / 2, 1), (TDC_CLEAR, 0.5), (TDC_CLEAR + EDGE / 2, 0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0), (edge, 0.5), (edge + EDGE / 2, 1),
                   (edge + fall - EDGE / 2, 1), (edge + fall, 0.5), (edge + fall + EDGE / 2, 0)]
    points = [point for point in points if point[0] < stop] + [(stop, 0)]
    return " ".join(f"{time:.6e} {{vdd*{level}}}" for time, level in points)


def logic_image(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return model_loop.logic_image(folder, "settle_cosim")


# PRE-ROLL
def start_run(folder, presets, name, ref_edges=()):
    """The start of the cycles run, up to PREROLL or to a period after the last REF edge given.

    Returns the DCO period over the last divider cycle before PREROLL, and the last CKV edge.
    The logic's modulator starts only about three REF edges after the first, and until then the
    DCO runs on the preset band and integer fine code, so these runs match the cycles run.
    """
    folder = Path(folder)
    stop = ref_edges[-1] + T_REF + 0.3e-9 if ref_edges else PREROLL
    vvp = logic_image(folder)
    spice.run_ladder(lambda limit: cycles_deck(presets, ref_edges, stop, vvp, folder, limit, f"{name}.txt"),
                     folder, name, MAX_STEPS, reversal_s=REVERSAL)
    data = spice.read_wrdata(folder / f"{name}.txt", stop=stop)
    vdd = spice.corner()["vdd"]
    ck = measure.crossings(data["time"], data["v(xcore.ck)"], vdd / 2)
    ckv = measure.crossings(data["time"], data["v(xcore.ckv)"], vdd / 2)
    ck, ckv = ck[(ck > SETTLED) & (ck < PREROLL)], ckv[ckv > SETTLED]
    if ck.size <= RATIO or ckv.size == 0:
        raise spice.SimulationError(f"{name}: {ck.size} DCO and {ckv.size} CKV edges after {SETTLED * 1e9:g} ns, "
                                    f"at least {RATIO + 1} and 1 needed")

    # Whole divider cycles only, since each one's loads follow the same pattern
    window = (float(ck[-RATIO - 1]), float(ck[-1]))
    return {"period_s": (window[1] - window[0]) / RATIO, "window_s": window, "ckv_edges_s": ckv.tolist(),
            "ckv_edge_s": float(ckv[-1]), "fine": presets["fine"]}


def dco_creep(folder, presets, windows):
    """Mean period in each window of one long run of the dco bench's deck at the preset code.

    The ring slows for tens of nanoseconds after its start while the off legs' floating nodes
    settle, so the pre-roll alone would set the codes for a faster DCO than the cycles see.
    """
    stop = float(f"{max(end for _, end in windows) + 0.1e-9:.4g}")
    limits = [float(f"{1 / F_TARGET / 100 / 2 ** attempt:.3g}") for attempt in range(3)]
    spice.run_ladder(lambda step: dco.deck(presets["band"], presets["fine"], 0, stop, step, "creep"), folder,
                     "creep", limits)
    data = spice.read_wrdata(Path(folder) / "creep.dat", stop=stop)
    edges = measure.crossings(data["time"], data["v(ring)"], spice.corner()["vdd"] / 2)
    return [1 / measure.clock_frequency(edges[(edges >= start) & (edges <= end)], minimum=RATIO // 2)
            for start, end in windows]


def fine_law(codes, fit):
    """Period per fine LSB at the code found for 6.0 GHz, and per modulator bit, from the dco bench's runs."""
    low, high = sorted(codes["measured_hz"])
    per_lsb = (1 / codes["measured_hz"][high] - 1 / codes["measured_hz"][low]) / (high - low)
    return per_lsb, per_lsb * fit["period_per_frac_s"] / fit["period_per_lsb_mid_s"]


def nearest_word(words, period):
    """The (fine, fraction) word whose period(fine, fraction) is nearest 1/F_TARGET."""
    words = list(words)
    if not words:
        raise spice.SimulationError(f"no fine code reaches {F_TARGET / 1e9:.1f} GHz")
    return min(words, key=lambda word: abs(period(*word) - 1 / F_TARGET))


def error_ppm(period):
    return (1 / period / F_TARGET - 1) * 1e6


# CYCLES RUN
def cycles_run(folder, presets, priming, first_ckv):
    """Twelve reference cycles of the whole transistor loop started in lock, a phase step after the sixth.

    The priming edges come first. The logic locks the code to the zero-input code, so from then on
    REF is placed on CKV at the TDC's pins.
    """
    folder = Path(folder)
    edges = list(priming) + [first_ckv + (k - len(priming)) * T_REF + PHASE_STEP * (k >= FIRST_MEASURED + STEP_AFTER)
                             for k in range(len(priming), REF_EDGES)]
    stop = edges[-1] + 0.5e-9
    vvp = logic_image(folder)
    log, max_step = spice.run_ladder(lambda limit: cycles_deck(presets, edges, stop, vvp, folder, limit, "waves.txt"),
                                     folder, "cycles", MAX_STEPS, reversal_s=REVERSAL)
    data = spice.read_wrdata(folder / "waves.txt", stop=stop)
    found = judge_cycles(data)
    found["max_step_ps"] = max_step * 1e12
    found["cycles_iterations_per_cycle"] = spice.iterations(log)[0] * T_REF / stop
    return found


def judge_cycles(data):
    """The cycles run's figures. One that can't be measured is left out with its reason, so the others still count."""
    time, vdd = data["time"], spice.corner()["vdd"]
    ck = measure.crossings(time, data["v(xcore.ck)"], vdd / 2, minimum=RATIO * MEASURED)
    ckv = measure.crossings(time, data["v(xcore.ckv)"], vdd / 2, minimum=FIRST_MEASURED + MEASURED)

    # REF starts high, and its node rises from 0 V at the start of the run
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    ref = ref[ref > TDC_CLEAR][FIRST_MEASURED:FIRST_MEASURED + MEASURED + 1]
    if ref.size < MEASURED + 1:
        raise spice.SimulationError(f"{ref.size} REF edges from the first measured one, {MEASURED + 1} expected")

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
        params[f"tfull{band}"] = row["period_fine0_s"] + FINE_UNITS * row["period_per_lsb_s"]
    params["frac_share"] = fit["period_per_frac_s"] / fit["period_per_lsb_mid_s"]
    return params


def divider_params(figures):
    """The divider bench gives the retime flop's clock-to-CKV delay; the chain ahead of it keeps the plan's delay."""
    params = model_loop.default_divider()
    params["tretime"] = figures["delay_ps"] * 1e-12
    return params


# PARTS
def timed(function, *args, **kwargs):
    """Run one part and return its result with the CPU seconds of this process and its ngspice runs.

    Parts that run side by side each take a process of their own, so their times stay apart.
    """
    start = spice.cpu_seconds()
    result = function(*args, **kwargs)
    return result, spice.cpu_seconds() - start


def settle_part(folder, fit, div_figures, trim):
    """The settling run, with the phase step after its lock cycles. One that fails leaves its rows
    unmeasured and the cycles run goes on."""
    spice.set_priority(spice.HIGH)   # the longest run of the sign-off
    try:
        settle, table = model_loop.run_settle(folder, dco=dco_params(fit), divider=divider_params(div_figures),
                                              tdc=trim, cycles=SETTLE_CYCLES + RESPONSE_CYCLES,
                                              step=(SETTLE_CYCLES, PHASE_STEP))
        settle["phases_ps"] = table["phase_error_ps"].tolist()
        return settle
    except spice.SimulationError as error:
        return {"failed": str(error)}


def model_part(folder, fit, div_figures, trim):
    """The same settling run and phase step with the TDC model in place of the transistor TDC.

    The model's slow-ring step and stop timer keep their plan values, since a 20 ps step in lock
    reaches neither the wrap nor saturation.
    """
    step_ps = trim["step_s"] * 1e12
    tdc_model = dict(model_loop.default_tdc(), step=step_ps, skew=trim["offset_code"] * step_ps, lead=trim["lead"])
    try:
        result, table = model_loop.run_behavioural(folder, cycles=SETTLE_CYCLES + RESPONSE_CYCLES,
                                                   dco=dco_params(fit), divider=divider_params(div_figures),
                                                   tdc=tdc_model, vdd=spice.corner()["vdd"],
                                                   step=(SETTLE_CYCLES, PHASE_STEP))
        result["phases_ps"] = table["phase_error_ps"].tolist()
        return result
    except spice.SimulationError as error:
        return {"failed": str(error)}


def cycles_part(folder, table, fit, trim, cpu):
    """The transistor DCO's own codes for 6.0 GHz, corrected by the pre-roll, then the cycles run."""
    codes, cpu["codes"] = timed(dco.find_codes, F_TARGET, folder / "codes", table=table, workers=2)
    kfine = F_TARGET ** 2 * fit["period_per_lsb_mid_s"]
    gains = model_loop.loop_gains(kfine, trim["step_s"], F_TARGET)
    presets = {"band": codes["band"], "fine": codes["fine"], "fraction": codes["fraction_32"], "trim": trim["trim"],
               "lead": trim["lead"], "offset_code32": int(round(trim["offset_code"] * 32)), "kp": gains["kp"],
               "ki": gains["ki"]}

    # PRE-ROLL AND CODE CORRECTION
    per_lsb, per_frac = fine_law(codes, fit)
    first, cpu["preroll"] = timed(start_run, folder / "cycles", presets, "preroll")
    measured = [first["ckv_edge_s"] + cycle * T_REF for cycle in (FIRST_MEASURED, FIRST_MEASURED + STEP_AFTER)]
    (early, late), cpu["dco_creep"] = timed(dco_creep, folder / "creep", presets, [first["window_s"], measured])

    def expected(run, fine, fraction):
        """Mean period in the measured cycles, from a start run's period and the fine law."""
        return run["period_s"] + late - early + (fine - run["fine"]) * per_lsb + fraction / 32 * per_frac

    centre = presets["fine"] + int(np.floor((1 / F_TARGET - expected(first, presets["fine"], 0)) / per_lsb))
    fine, fraction = nearest_word(((fine, fraction) for fine in range(centre - 1, centre + 3)
                                   if 0 <= fine < FINE_UNITS for fraction in range(32)),
                                  lambda *word: expected(first, *word))

    # PRIMING
    # Without the modulator CKV walks by up to a fine LSB of period every DCO cycle, about 20 ps
    # over the priming cycles. Their run gives the CKV edge that the measured cycles start from,
    # and its period at the new fine code sets the fraction once more.
    priming = [first["ckv_edge_s"] + cycle * T_REF for cycle in range(PRIMING)]
    second, cpu["priming"] = timed(start_run, folder / "cycles", dict(presets, fine=fine, fraction=fraction),
                                   "priming", priming)
    fine, fraction = nearest_word(((fine, fraction) for fraction in range(32)), lambda *word: expected(second, *word))
    ckv = np.array(second["ckv_edges_s"])
    walk = ckv[-1] - ckv[np.argmin(np.abs(ckv - priming[0]))] - PRIMING * T_REF
    corrected = dict(presets, fine=fine, fraction=fraction)
    preroll_figures = {
        "preroll_f_ghz": 1 / first["period_s"] / 1e9,
        "preroll_error_before_ppm": error_ppm(first["period_s"] + presets["fraction"] / 32 * per_frac),
        "preroll_error_after_ppm": error_ppm(second["period_s"] + fraction / 32 * per_frac),
        "dco_creep_ppm": error_ppm(late) - error_ppm(early),
        "expected_cycles_error_ppm": error_ppm(expected(second, fine, fraction)),
        "priming_walk_ps": walk * 1e12,
    }

    # CYCLES
    cycles, cpu["cycles"] = timed(cycles_run, folder / "cycles", corrected, priming, second["ckv_edge_s"])
    return {"codes": codes, "gains": gains, "presets": presets, "corrected": corrected, "prerolls": [first, second],
            "preroll": preroll_figures, "cycles": cycles}


def main():
    folder = spice.work_folder()
    model_loop.build()
    cpu = {}

    # The TDC trim (two ngspice runs at a time), the DCO bands (three), the divider and the corrector go
    # side by side, then the settling run and its model beside the cycles run's chain. Parts that run
    # side by side each take a process of their own, so that each one's CPU time can be read apart. In
    # a sign-off run the tdc, dco and divider benches need the same trim, bands and divider figures,
    # and whichever bench asks first runs them (rasvel/shared.py), so this bench's CPU time for them
    # is that of the runs it made itself.
    with ProcessPoolExecutor(4, mp_context=multiprocessing.get_context("spawn")) as pool:

        # BLOCK BENCHES AT THE CORNER
        trimming = pool.submit(timed, tdc.trim, folder / "tdc")
        bands = pool.submit(timed, dco.measure_bands, folder / "dco", workers=3)
        dividers = pool.submit(timed, divider.measure, folder / "divider")
        corrector = pool.submit(timed, dcc.power_run, folder / "dcc", spice.corner()["vdd"])
        (table, cpu["dco"]), (div_figures, cpu["divider"]) = bands.result(), dividers.result()
        trim, cpu["tdc_trim"] = trimming.result()
        fit, cpu["dco_fit"] = timed(dco.fit, table, folder / "dco")

        # SETTLING RUN AND ITS MODEL BESIDE THE CYCLES RUN
        # The settling run and the cycles run's chain are the sign-off's longest, so their slots come first
        spice.set_priority(spice.HIGH)
        settling = pool.submit(timed, settle_part, folder / "settle", fit, div_figures, trim)
        modelling = pool.submit(timed, model_part, folder / "model", fit, div_figures, trim)
        loop = cycles_part(folder, table, fit, trim, cpu)
        settle, cpu["settle"] = settling.result()
        model, cpu["model"] = modelling.result()
        corrector_mw, cpu["corrector"] = corrector.result()

    if "failed" in settle:
        print(f"settling run failed: {settle['failed']}", file=sys.stderr)
    else:
        print(f"settle_locked = {settle['locked']}")
        print(f"settle_lock_cycle = {settle['lock_cycle']}")
        print(f"settle_end_phase_ps = {settle['tail_mean_phase_error_ps']:.4g}")
        print(f"settle_iterations_per_cycle = {settle['iterations_per_cycle']:.0f}")
        print(f"settle_max_step_ps = {settle['max_step_ps']:g}")
        print(f"settle_pace_ghz = {settle['pace_ghz']:g}")

    # MODEL AGAINST SETTLING RUN
    if "failed" in model:
        print(f"model run failed: {model['failed']}", file=sys.stderr)
    elif "failed" not in settle:
        try:
            gap = measure.step_response_gap(settle["phases_ps"], model["phases_ps"], SETTLE_CYCLES, -PHASE_STEP * 1e12,
                                            after=RESPONSE_CYCLES)
            print(f"model_lock_cycle = {model['lock_cycle']}")
            print(f"settle_step_error_pct = {gap:.4g}")
        except measure.MeasurementError as error:
            print(f"settle_step_error_pct not measured: {error}", file=sys.stderr)

    presets, corrected = loop["presets"], loop["corrected"]
    print(f"preroll codes {presets['band']}/{presets['fine']}+{presets['fraction']}/32, "
          f"corrected {corrected['band']}/{corrected['fine']}+{corrected['fraction']}/32")
    for name, value in loop["preroll"].items():
        print(f"{name} = {value:.6g}")
    cycles = loop["cycles"]
    print(f"loop_devices = {loop_devices(folder / 'cycles', corrected)}")
    for name, value in cycles.items():
        if name.startswith(("cycles_", "loop_")):
            print(f"{name} = {value:.6g}")
    # The corrector and its spine run on their own, driven by outbuf at 6.0 GHz, and add to the loop's power
    print(f"corrector_power_mw = {corrector_mw:.6g}")
    if "loop_power_mw" in cycles:
        print(f"cycles_power_mw = {cycles['loop_power_mw'] + corrector_mw:.6g}")
    for name, reason in cycles["not_measured"].items():
        print(f"{name} not measured: {reason}", file=sys.stderr)
    for part, seconds in cpu.items():
        print(f"cpu_{part}_s = {seconds:.0f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    record = {"settle": settle, "model": model, "trim": trim, "cpu_s": cpu, **loop}
    (folder / "loop.json").write_text(json.dumps(record, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
