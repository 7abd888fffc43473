import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rasvel import noise, spice  # noqa: E402
from rasvel.measure import MeasurementError, crossings  # noqa: E402
from rasvel.netlist import subcircuits  # noqa: E402

import dco  # noqa: E402

F_REF = 250e6
REF_PERIOD = 1 / F_REF
STEPS = 200              # time points a DCO period
STEP_RETRIES = 2

# CHARGE KICKS
KICKS = 24
KICK_CHARGE = 4e-15
KICK_TOP = 1e-12
KICK_EDGE = 0.5e-12
SPACING = 7              # DCO periods from one kick to the next
SETTLE_EDGES = 2
FIT_EDGES = 4
WARM_UP = 2.5e-9         # the ring runs fast for about 1.5 ns after start-up

# NOISE RUNS
BIAS_POINTS = 8
NOISE_SWEEP = (1e3, 1e11, 10)   # Hz from, to, points a decade
RING_NODES = 3

# BUDGET GRID
GRID = np.logspace(3, np.log10(F_REF / 2) - 1e-6, 600)
BAND = noise.BAND_HZ
HEADLINE_OFFSET = 1e6


# KICK RUN

def kick_times(period):
    """Kick centres, one every SPACING periods, stepping an extra KICKS-th of a period each time."""
    first = WARM_UP + (FIT_EDGES + 2) * period
    return np.array([first + number * (SPACING + 1 / KICKS) * period for number in range(KICKS)])


def kick_source(times):
    current = KICK_CHARGE / (KICK_TOP + KICK_EDGE)
    points = [(0.0, 0.0)]
    for centre in times:
        start = centre - KICK_TOP / 2
        points += [(start - KICK_EDGE, 0.0), (start, current), (start + KICK_TOP, current),
                   (start + KICK_TOP + KICK_EDGE, 0.0)]
    return "Ikick 0 ring PWL(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def kick_deck(band, fine, stop, step, times):
    """The dco bench's deck at a held code, with the charge kicks into the ring's output node."""
    text = dco.deck(band, fine, 0, stop, step, "kicks")
    wave = "wrdata kicks.dat v(ring) i(vdco)"
    if "\n.ic " not in text or wave not in text:
        raise spice.SimulationError("the dco bench's deck no longer has the .ic and wrdata lines the kick run edits")
    text = text.replace("\n.ic ", f"\n* CHARGE KICKS\n{kick_source(times)}\n\n.ic ", 1)
    text = text.replace(".control\n", ".control\nset num_threads=1\n", 1)
    return text.replace(wave, "wrdata kicks.dat v(ring) v(xdco.p1)")


def run_kicks(folder, band, fine, period_guess):
    times = kick_times(period_guess)
    stop = float(f"{times[-1] + (SETTLE_EDGES + FIT_EDGES + 2) * period_guess:.4g}")
    limits = [float(f"{period_guess / STEPS / 2 ** attempt:.3g}") for attempt in range(STEP_RETRIES + 1)]
    _, step = spice.run_ladder(lambda limit: kick_deck(band, fine, stop, limit, times), folder, "kicks", limits)
    data = spice.read_wrdata(Path(folder) / "kicks.dat", stop=stop)
    return data, times, step


# HELD STAGE NOISE

def held_stage(netlist):
    """Devices of the ring stage that drives the DCO's output, with their nets renamed for the held deck."""
    cells = subcircuits(Path(netlist).read_text())
    if "dco" not in cells:
        raise spice.SimulationError(f"no dco subcircuit in {netlist}")
    rename = {"out": "held", "vdd_dco": "vdd", "vss": "0"}
    devices = []
    for words in cells["dco"]:
        words = words[:words.index("$")] if "$" in words else words
        if words[0][0].lower() == "n" and len(words) > 5 and words[1].lower() == "out":
            gate = words[2]
            nets = [rename.get(net.lower(), "gate" if net == gate else net) for net in words[1:5]]
            devices.append(" ".join([words[0]] + nets + words[5:]))
    if len(devices) != 2:
        raise spice.SimulationError(f"expected the two devices of the stage driving out in dco, found {len(devices)}")
    return devices


def noise_deck(header, devices, gate_v, held_v, name):
    low, high, points = NOISE_SWEEP
    return "\n".join([
        f"jitter held stage {name}",
        f'.include "{header}"',
        "",
        "* HELD STAGE",
        "* Both nodes are held by sources, and the noise current into the output node is read as",
        "* the voltage of a unit current-controlled source on the output's holding source.",
        "Vdd vdd 0 {vdd}",
        f"Vgate gate 0 dc {gate_v:.6f} ac 1",
        f"Vheld held 0 dc {held_v:.6f}",
        "Hsense sense 0 Vheld 1",
        *devices,
        "",
        "* KLU breaks .noise, so the Sparse solver is used.",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(sense) vgate dec {points} {low:g} {high:g}",
        "setplot noise1",
        f"wrdata {name}.dat onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def run_noise(folder, bias):
    """Noise current PSD (A^2/Hz) of the held stage at each bias point, over the sweep."""
    header, netlist = spice.signoff_files()
    devices = held_stage(netlist)
    rows, frequency = [], None
    for index, (gate_v, held_v) in enumerate(bias):
        name = f"noise_{index:02d}"
        spice.run(noise_deck(header, devices, gate_v, held_v, name), folder, name)
        data = spice.read_wrdata(Path(folder) / f"{name}.dat")
        names = list(data)
        if len(names) != 2 or "onoise_spectrum" not in names:
            raise spice.SimulationError(f"{name}.dat: columns {names}, expected frequency and onoise_spectrum")
        if frequency is None:
            frequency = data[names[0]]
        elif not np.array_equal(frequency, data[names[0]]):
            raise spice.SimulationError(f"{name}.dat: frequencies differ from the first run")
        rows.append(data["onoise_spectrum"] ** 2)
    return frequency, np.array(rows)


# PART

def jitter_part(folder, step_s, kp, ki, gain, f_hz=6.0e9, codes=None):
    """Integrated jitter at f_hz and each source's share, at the corner of the environment.

    kp, ki and gain are those of model/loop.py's sampled_response (kp and ki in fine LSB per code
    LSB, so gain codes divided by 2^10 and 2^14). codes, as dco.find_codes gives them, saves the
    search for them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # A gain code passed by mistake is a whole number of at least 1, far above any stable gain here.
    for name, value in (("kp", kp), ("ki", ki)):
        if not 0 < float(value) < 1:
            raise ValueError(f"{name} = {value!r}: expected fine LSB per code LSB, below 1 "
                             "(a gain code over 2^10 or 2^14)")
    start = spice.cpu_seconds()
    vdd = spice.corner()["vdd"]

    # CODES FOR THE FREQUENCY
    if codes is None:
        codes = dco.find_codes(f_hz, folder / "codes", workers=1)
    band, fine = codes["band"], int(codes["fine"] + (codes["fraction_32"] >= 16))

    # KICKS
    data, times, step = run_kicks(folder / "kicks", band, fine, 1 / f_hz)
    time, ring, inner = data["time"], data["v(ring)"], data["v(xdco.p1)"]
    try:
        edges = crossings(time, ring, vdd / 2, "rise", minimum=KICKS * SPACING, rearm=vdd / 4)
    except MeasurementError as error:
        raise spice.SimulationError(f"kick run: {error}") from None
    quiet = edges[(edges > WARM_UP) & (edges < times[0])]
    if quiet.size < 3:
        raise spice.SimulationError(f"kick run: {quiet.size} edges between the warm-up and the first kick, 3 needed")
    period = float(np.mean(np.diff(quiet)))
    phases, shifts = noise.kick_shifts(edges, times, SETTLE_EDGES, FIT_EDGES)
    sensitivity = shifts / KICK_CHARGE
    capacitance = noise.node_capacitance(time, ring, times, KICK_TOP / 2 + KICK_EDGE + 0.2e-12, period, KICK_CHARGE)
    gamma_rms, gamma_dc = noise.isf_terms(phases, sensitivity, capacitance * vdd, period)

    # BIAS POINTS OF A QUIET PERIOD
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_times = quiet[-2] + bias_phases * period
    bias = np.column_stack([np.interp(bias_times, time, inner), np.interp(bias_times, time, ring)])
    noise_f, noise_psd = run_noise(folder / "noise", bias)

    # SOURCES AND LOOP
    kfine = gain * f_hz * step_s / REF_PERIOD
    dco_free = noise.ring_psd(GRID, phases, sensitivity, bias_phases, noise_f, noise_psd, RING_NODES)
    inputs = {"reference": noise.reference_psd(GRID, F_REF), "tdc": noise.tdc_psd(GRID, step_s, F_REF)}
    outputs = {"dco": dco_free, "modulator": noise.modulator_psd(GRID, kfine, f_hz, f_hz / 4)}
    found = noise.budget(GRID, inputs, outputs, kp, ki, gain, REF_PERIOD, *BAND)
    write_spectra(folder / "phase_noise.txt", found, dco_free, f_hz)

    result = {"jitter_ps": found["total_s"] * 1e12, "largest_source": noise.largest_source(found["rms_s"])}
    for name in found["rms_s"]:
        result[f"{name}_ps"] = found["rms_s"][name] * 1e12
        result[f"{name}_share"] = found["share"][name]
    headline = noise.dbc_per_hz(np.interp(HEADLINE_OFFSET, GRID, dco_free), f_hz)
    result.update({
        "dco_free_dbc_1mhz": float(headline), "isf_rms": gamma_rms, "isf_dc": gamma_dc,
        "node_capacitance_ff": capacitance * 1e15, "dco_period_ps": period * 1e12, "band": band, "fine": fine,
        "kicks": KICKS, "kick_charge_fc": KICK_CHARGE * 1e15, "kick_step_ps": step * 1e12, "kfine_mhz": kfine / 1e6,
        "cpu_s": spice.cpu_seconds() - start,
    })
    table = {"phase": phases.tolist(), "shift_s": shifts.tolist(), "bias_phase": bias_phases.tolist(),
             "bias_v": bias.tolist(), "noise_f_hz": noise_f.tolist(), "noise_a2_hz": noise_psd.tolist()}
    (folder / "jitter.json").write_text(json.dumps({"result": result, "kicks": table}, indent=1) + "\n")
    return result


def write_spectra(path, found, dco_free, f_hz):
    names = list(found["psd"])
    columns = [found["f"], noise.dbc_per_hz(dco_free, f_hz)] + [noise.dbc_per_hz(found["psd"][name], f_hz)
                                                               for name in names]
    total = noise.dbc_per_hz(sum(found["psd"].values()), f_hz)
    lines = [" ".join(["f_hz", "dco_free"] + names + ["total"])]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in np.column_stack(columns + [total])]
    Path(path).write_text("\n".join(lines) + "\n")


# STAND-ALONE RUN
# At tt, with the gains model/loop.py's loop_gains sets for the tt fine gain and a 3.0 ps step.

def main():
    from model.loop import loop_gains

    folder = spice.work_folder("jitter")
    f_hz, step_s = 6.0e9, 3.0e-12
    codes = dco.find_codes(f_hz, folder / "codes", workers=1)
    measured = codes["measured_hz"]
    low, high = sorted(measured)
    kfine = (measured[low] - measured[high]) / (high - low)
    gains = loop_gains(kfine, step_s, f_hz)
    result = jitter_part(folder, step_s, gains["kp"] / 2 ** 10, gains["ki"] / 2 ** 14, gains["loop_gain"], f_hz,
                         codes=codes)
    print(f"kp = {gains['kp']}")
    print(f"ki = {gains['ki']}")
    print(f"loop_gain = {gains['loop_gain']:.6g}")
    for name, value in result.items():
        if name == "cpu_s":
            print(f"part_cpu_s = {value:.0f}")
        elif not isinstance(value, str):
            print(f"{name} = {value:.6g}")
    print(f"largest source: {result['largest_source']}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
