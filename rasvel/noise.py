import numpy as np
from scipy import integrate

BAND_HZ = (1e4, 1e8)
REFERENCE_DBC = -150.0


class NoiseError(ValueError):
    pass


# INPUT CHECKS

def _array(name, values, minimum=1, dimensions=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name}: not an array of numbers ({error})") from None
    if array.ndim != dimensions:
        raise NoiseError(f"{name}: expected {dimensions} dimensions, got shape {array.shape}")
    if array.size < minimum:
        raise NoiseError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name}: holds NaN or infinite values")
    return array


def _grid(name, values, minimum=2):
    array = _array(name, values, minimum)
    if np.any(array <= 0):
        raise NoiseError(f"{name}: frequencies must be positive")
    if np.any(np.diff(array) <= 0):
        raise NoiseError(f"{name}: not increasing")
    return array


def _psd(name, values, f):
    array = _array(name, values, len(f))
    if array.shape != f.shape:
        raise NoiseError(f"{name}: {array.size} values against {f.size} frequencies")
    if np.any(array < 0):
        raise NoiseError(f"{name}: negative spectral density")
    return array


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(value) or value <= 0:
        raise NoiseError(f"{name}: must be positive and finite, got {value}")
    return value


def _band(f, low, high):
    low, high = _positive("low", low), _positive("high", high)
    if low >= high:
        raise NoiseError(f"band {low:g} to {high:g} Hz is empty")
    if low < f[0] * (1 - 1e-12) or high > f[-1] * (1 + 1e-12):
        raise NoiseError(f"band {low:g} to {high:g} Hz is outside the grid {f[0]:g} to {f[-1]:g} Hz")
    return low, high


# INTEGRATION

def _segment_integrals(f, psd):
    """Integral over each grid interval, exact for a power law between neighbours."""
    f1, f2, s1, s2 = f[:-1], f[1:], psd[:-1], psd[1:]
    trapezoid = 0.5 * (s1 + s2) * (f2 - f1)
    result = trapezoid.copy()
    positive = (s1 > 0) & (s2 > 0)
    ratio = f2[positive] / f1[positive]
    slope = np.log(s2[positive] / s1[positive]) / np.log(ratio)
    power = slope + 1
    flat = np.abs(power) < 1e-9
    exact = np.where(flat, s1[positive] * f1[positive] * np.log(ratio),
                     s1[positive] * f1[positive] / np.where(flat, 1, power) * (ratio ** power - 1))
    result[positive] = exact
    return result


def _log_interpolate(f, psd, points):
    """PSD at points, interpolated as a power law where both neighbours are positive."""
    index = np.clip(np.searchsorted(f, points) - 1, 0, len(f) - 2)
    f1, f2, s1, s2 = f[index], f[index + 1], psd[index], psd[index + 1]
    share = np.log(points / f1) / np.log(f2 / f1)
    linear = s1 + (s2 - s1) * (points - f1) / (f2 - f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = s1 * (s2 / s1) ** share
    return np.where((s1 > 0) & (s2 > 0), logarithmic, linear)


def band_power(f, psd, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a one-sided PSD from low to high."""
    f = _grid("f", f)
    psd = _psd("psd", psd, f)
    low, high = _band(f, low, high)
    inside = (f > low) & (f < high)
    ends = _log_interpolate(f, psd, np.array([low, high]))
    grid = np.concatenate([[low], f[inside], [high]])
    values = np.concatenate([[ends[0]], psd[inside], [ends[1]]])
    return float(_segment_integrals(grid, values).sum())


def integrated_rms(f, psd, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Root of the band power, so a time-error PSD in s^2/Hz gives the rms jitter in s."""
    return float(np.sqrt(band_power(f, psd, low, high)))


# SAMPLED LOOP

def open_loop(f, kp, ki, gain, ref_period):
    """Open-loop gain of the type-II loop with 1.5 cycles of latency, kp and ki in fine LSB per code LSB.

    The word written 1.5 cycles after a sample holds for one cycle, so a cycle's phase change
    averages the words of the two previous samples.
    """
    f = _grid("f", f, 1)
    kp, ki = _positive("kp", kp), _positive("ki", ki)
    gain, ref_period = _positive("gain", gain), _positive("ref_period", ref_period)
    z = np.exp(2j * np.pi * f * ref_period)
    integrator = 1 / (1 - 1 / z)
    return gain / 2 * (z ** -2 + z ** -3) * (kp + ki * integrator) * integrator


def loop_transfers(f, kp, ki, gain, ref_period):
    """Closed-loop transfers to the DCO's phase: from the loop's input (reference, TDC) and from the DCO itself."""
    loop = open_loop(f, kp, ki, gain, ref_period)
    return loop / (1 + loop), 1 / (1 + loop)


# SOURCES
# Every PSD is one-sided, of the DCO's time error in s^2/Hz.

def reference_psd(f, f_ref, level_dbc=REFERENCE_DBC):
    """A flat reference phase noise, taken as time error at the reference frequency."""
    f = _grid("f", f, 1)
    f_ref = _positive("f_ref", f_ref)
    level = 2 * 10 ** (float(level_dbc) / 10)
    return np.full(f.shape, level / (2 * np.pi * f_ref) ** 2)


def tdc_psd(f, step_s, f_ref):
    """Quantization of step^2/12 a sample, first-order shaped because the rings hold their residue."""
    f = _grid("f", f, 1)
    step_s, f_ref = _positive("step_s", step_s), _positive("f_ref", f_ref)
    white = step_s ** 2 / 12 * 2 / f_ref
    return white * 4 * np.sin(np.pi * f / f_ref) ** 2


def modulator_psd(f, unit_hz, f_out, f_clock):
    """First-order modulator toggling one fine unit, held for a clock period, integrated into phase."""
    f = _grid("f", f, 1)
    unit_hz, f_out, f_clock = _positive("unit_hz", unit_hz), _positive("f_out", f_out), _positive("f_clock", f_clock)
    shaped = 2 / 12 / f_clock * 4 * np.sin(np.pi * f / f_clock) ** 2 * np.sinc(f / f_clock) ** 2
    return (unit_hz / f_out) ** 2 * shaped / (2 * np.pi * f) ** 2


def _cycle_mean(phases, values):
    """Mean over one period of values sampled at phases in [0, 1), trapezoidal with wrap-around."""
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 1)
    y = np.append(values[order], values[order][0])
    return integrate.trapezoid(y, x)


def ring_psd(f, phases, sensitivity, bias_phases, noise_f, noise_psd, nodes=3):
    """Free-running time-error PSD of a ring from one node's sensitivity and noise current.

    sensitivity is the edge shift per injected charge (s/C) at phases of the period, noise_psd the
    node's noise current (A^2/Hz) at bias_phases (rows) over noise_f (columns). The white part is the
    level at the highest noise frequency and reaches the phase through every harmonic of the
    sensitivity, the excess over it (flicker) only through its cycle mean. The nodes are taken as equal.
    """
    f = _grid("f", f, 1)
    phases = _array("phases", phases, 2)
    sensitivity = _array("sensitivity", sensitivity, 2)
    bias_phases = _array("bias_phases", bias_phases, 2)
    noise_f = _grid("noise_f", noise_f)
    noise_psd = _array("noise_psd", noise_psd, 2, dimensions=2)
    if sensitivity.shape != phases.shape:
        raise NoiseError(f"{sensitivity.size} sensitivities against {phases.size} phases")
    if noise_psd.shape != (bias_phases.size, noise_f.size):
        raise NoiseError(f"noise_psd has shape {noise_psd.shape}, expected {(bias_phases.size, noise_f.size)}")
    if np.any(noise_psd < 0):
        raise NoiseError("noise_psd: negative spectral density")
    for name, values in (("phases", phases), ("bias_phases", bias_phases)):
        if np.any((values < 0) | (values >= 1)) or len(np.unique(values)) != values.size:
            raise NoiseError(f"{name}: must be distinct fractions of a period in [0, 1)")
    if f[0] < noise_f[0] * (1 - 1e-12) or f[-1] > noise_f[-1] * (1 + 1e-12):
        raise NoiseError(f"noise runs cover {noise_f[0]:g} to {noise_f[-1]:g} Hz, not {f[0]:g} to {f[-1]:g} Hz")
    if not isinstance(nodes, int) or nodes < 1:
        raise NoiseError(f"nodes must be a whole number of at least 1, not {nodes!r}")

    # BIAS POINTS TO KICK PHASES
    order = np.argsort(bias_phases)

    def at_kicks(values):
        return np.interp(phases, bias_phases[order], values[order], period=1.0)

    white = noise_psd[:, -1]
    excess = np.clip(np.array([_log_interpolate(noise_f, row, f) for row in noise_psd]) - white[:, None], 0, None)

    # CYCLE MEANS
    white_part = _cycle_mean(phases, sensitivity ** 2 * at_kicks(white))
    flicker_part = np.array([_cycle_mean(phases, sensitivity * np.sqrt(at_kicks(column))) ** 2
                             for column in excess.T])
    return nodes * (white_part + flicker_part) / (2 * np.pi * f) ** 2


def isf_terms(phases, sensitivity, qmax, period):
    """rms and dc terms of the normalised impulse sensitivity, positive where charge advances the edge."""
    phases = _array("phases", phases, 2)
    sensitivity = _array("sensitivity", sensitivity, 2)
    if sensitivity.shape != phases.shape:
        raise NoiseError(f"{sensitivity.size} sensitivities against {phases.size} phases")
    gamma = -2 * np.pi * sensitivity * _positive("qmax", qmax) / _positive("period", period)
    return float(np.sqrt(_cycle_mean(phases, gamma ** 2))), float(_cycle_mean(phases, gamma))


# KICK MEASUREMENT

EDGE_SPACING_TOLERANCE = 0.25


def kick_shifts(edges, kicks, settle=2, fit=4):
    """Phase of each kick in the period and the edge shift it leaves (s, later is positive).

    Lines are fitted to the fit edges before each kick and to fit edges from settle periods after
    it, and both are read at the first edge after the kick. Edges are those of one direction.
    """
    edges = _array("edges", edges, 2 * fit + settle)
    kicks = _array("kicks", kicks, 1)
    for name, values in (("edges", edges), ("kicks", kicks)):
        if np.any(np.diff(values) <= 0):
            index = int(np.argmax(np.diff(values) <= 0))
            raise NoiseError(f"{name}: not increasing at index {index + 1}")
    if not (isinstance(settle, int) and isinstance(fit, int) and settle >= 0 and fit >= 2):
        raise NoiseError(f"settle must be at least 0 and fit at least 2 edges, got {settle} and {fit}")

    firsts = np.searchsorted(edges, kicks)
    phases, shifts = [], []
    for number, first in enumerate(firsts):
        earliest = firsts[number - 1] + settle if number else 0
        latest = firsts[number + 1] if number + 1 < len(firsts) else len(edges)
        before = np.arange(first - fit, first)
        after = np.arange(first + settle, first + settle + fit)
        if before[0] < earliest or after[-1] >= latest:
            raise NoiseError(f"kick {number} at {kicks[number]:.6g} s: too few edges around it "
                             f"({first - earliest} before, {latest - first - settle} after, {fit} needed each side)")
        slope_before, start_before = np.polyfit(before, edges[before], 1)
        slope_after, start_after = np.polyfit(after, edges[after], 1)

        # An extra or a lost edge near the kick would read as a shift of a whole period
        spacing = np.diff(edges[first - fit:first + settle + fit])
        if np.any(np.abs(spacing / slope_before - 1) > EDGE_SPACING_TOLERANCE):
            raise NoiseError(f"kick {number} at {kicks[number]:.6g} s: edge spacings from "
                             f"{spacing.min():.4g} to {spacing.max():.4g} s around a period of {slope_before:.4g} s")
        shifts.append((start_after + slope_after * first) - (start_before + slope_before * first))
        phases.append(((kicks[number] - edges[first - 1]) / slope_before) % 1.0)
    return np.array(phases), np.array(shifts)


def node_capacitance(time, voltage, kicks, width, period, charge):
    """Node capacitance from the voltage step of each kick, against the same phase one period earlier.

    The median over the kicks is returned, so kicks that land on a fast edge do not set it.
    """
    time = _array("time", time, 2)
    voltage = _array("voltage", voltage, time.size)
    if voltage.shape != time.shape:
        raise NoiseError(f"{voltage.size} voltages against {time.size} times")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time: not increasing")
    kicks = _array("kicks", kicks, 1)
    width, period, charge = _positive("width", width), _positive("period", period), _positive("charge", charge)
    if kicks.min() - width - period < time[0] or kicks.max() + width > time[-1]:
        raise NoiseError("a kick is too near the ends of the record")
    start, end = kicks - width, kicks + width
    steps = (np.interp(end, time, voltage) - np.interp(start, time, voltage)
             - np.interp(end - period, time, voltage) + np.interp(start - period, time, voltage))
    step = float(np.median(steps))
    if step <= 0:
        raise NoiseError(f"the kicks raise the node by {step:.3g} V, not a positive step")
    return charge / step


# BUDGET

def budget(f, input_psd, output_psd, kp, ki, gain, ref_period, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Closed-loop PSD and rms jitter of each source and their total.

    input_psd holds sources at the loop's input (reference, TDC), which the loop passes below its
    bandwidth, and output_psd sources at the DCO, which it rejects there.
    """
    f = _grid("f", f)
    _band(f, low, high)
    if not input_psd and not output_psd:
        raise NoiseError("no noise sources given")
    common = set(input_psd) & set(output_psd)
    if common:
        raise NoiseError(f"sources given twice: {sorted(common)}")
    through, rejected = loop_transfers(f, kp, ki, gain, ref_period)
    shaped = {}
    for sources, transfer in ((input_psd, through), (output_psd, rejected)):
        for name, psd in sources.items():
            shaped[name] = _psd(name, psd, f) * np.abs(transfer) ** 2
    power = {name: band_power(f, psd, low, high) for name, psd in shaped.items()}
    total = sum(power.values())
    if total <= 0:
        raise NoiseError("the sources hold no power in the band")
    return {"f": f, "psd": shaped, "rms_s": {name: float(np.sqrt(value)) for name, value in power.items()},
            "share": {name: value / total for name, value in power.items()}, "total_s": float(np.sqrt(total))}


def largest_source(rms):
    """Name of the source with the largest rms."""
    if not rms:
        raise NoiseError("no sources to compare")
    values = {name: _array(name, [value])[0] for name, value in rms.items()}
    return max(values, key=values.get)


def dbc_per_hz(psd, f_out):
    """Single-sideband phase noise of a time-error PSD at the output frequency."""
    psd = np.asarray(psd, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi * _positive("f_out", f_out)) ** 2 * psd / 2)
