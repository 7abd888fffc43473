from collections import namedtuple

import numpy as np
from scipy import special


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not a list of numbers ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        raise MeasurementError(f"lengths differ: {lengths}")


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise MeasurementError(f"{name}: not increasing at index {index + 1} ({array[index]:.6g}, {array[index + 1]:.6g})")


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{name}: not finite")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise MeasurementError(f"{name}: must be positive, got {value}")
    return value


def _whole(name, value, least):
    if isinstance(value, (bool, str)) or not np.isscalar(value):
        raise MeasurementError(f"{name}: not a whole number ({value!r})")
    if _number(name, value) != int(value) or value < least:
        raise MeasurementError(f"{name}: must be a whole number of at least {least}, not {value!r}")
    return int(value)


# EDGES

def crossings(t, v, level, edge="rise", minimum=1, rearm=None):
    """Times at which v crosses level, interpolated linearly between samples.

    A rising crossing goes from below level to at or above it, a falling one the reverse.
    With rearm, a rising crossing counts only when v has been below rearm since the last one
    counted (above it for a falling crossing), so a node pushed back over the level on its way
    down gives no extra edge. Fewer than minimum crossings is an error.
    """
    t = _vector("t", t, 2)
    v = _vector("v", v, 2)
    _same_length(t=t, v=v)
    _increasing("t", t)
    level = _number("level", level)
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be rise, fall or both, not {edge!r}")

    below = v < level
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.nonzero(chosen)[0]
    if rearm is not None:
        rearm = _number("rearm", rearm)
        if edge == "both" or (edge == "rise") != (rearm < level):
            raise MeasurementError(f"rearm {rearm:g} must lie below level {level:g} for rising crossings "
                                   "and above it for falling ones")
        armed = (v < rearm) if edge == "rise" else (v > rearm)
        kept, since = [], 0
        for candidate in index:
            if np.any(armed[since:candidate + 1]):
                kept.append(candidate)
                since = candidate + 1
        index = np.array(kept, dtype=int)
    if index.size < minimum:
        raise MeasurementError(f"{index.size} {edge} crossings of {level:g}, at least {minimum} needed")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# TDC TRANSFER

# Largest distance of a mean code from its line, in LSB, that still counts as inside the range
RANGE_TOLERANCE_LSB = 0.5

LineFit = namedtuple("LineFit", "step_s offset_code residual_lsb")


def _tdc_points(errors_s, mean_codes, step_s, offset_code):
    errors_s = _vector("errors_s", errors_s)
    mean_codes = _vector("mean_codes", mean_codes)
    _same_length(errors_s=errors_s, mean_codes=mean_codes)
    step_s = _positive("step_s", step_s)
    offset_code = _number("offset_code", offset_code)
    return errors_s, mean_codes - offset_code - errors_s / step_s


def tdc_linearity(errors_s, mean_codes, step_s, offset_code):
    """Largest |mean code - offset - error / step| over the held errors, in LSB."""
    _, gap = _tdc_points(errors_s, mean_codes, step_s, offset_code)
    return float(np.max(np.abs(gap)))


def tdc_range(errors_s, mean_codes, step_s, offset_code, tolerance_lsb=RANGE_TOLERANCE_LSB):
    """Input error magnitude up to which the mean code stays on its line, the smaller of the two signs.

    On each side the held errors are taken outward from zero, and the reach is the last one
    before the first point that is off the line by more than tolerance_lsb (zero if the first
    point already is). Both signs need at least one held error.
    """
    errors_s, gap = _tdc_points(errors_s, mean_codes, step_s, offset_code)
    tolerance_lsb = _positive("tolerance_lsb", tolerance_lsb)

    reaches = []
    for side in (errors_s >= 0, errors_s <= 0):
        magnitude = np.abs(errors_s[side])
        if magnitude.size == 0 or magnitude.max() == 0:
            raise MeasurementError("tdc_range needs held errors of both signs")
        order = np.argsort(magnitude, kind="stable")
        reach = 0.0
        for distance, off_line in zip(magnitude[order], np.abs(gap[side][order])):
            if off_line > tolerance_lsb:
                break
            reach = distance
        reaches.append(reach)
    return float(min(reaches))


def tdc_line(errors_s, mean_codes):
    """Least-squares line mean_code = offset_code + error / step_s, with the worst residual in LSB."""
    errors_s = _vector("errors_s", errors_s, 2)
    mean_codes = _vector("mean_codes", mean_codes, 2)
    _same_length(errors_s=errors_s, mean_codes=mean_codes)
    if np.ptp(errors_s) == 0:
        raise MeasurementError("tdc_line needs at least two different held errors")

    slope, intercept = np.polyfit(errors_s, mean_codes, 1)
    if slope <= 0:
        raise MeasurementError(f"the code falls as the error rises (slope {slope:.4g} per second)")
    residual = mean_codes - intercept - slope * errors_s
    return LineFit(float(1 / slope), float(intercept), float(np.max(np.abs(residual))))


# NOISE SHAPING

SPECTRUM_MIN_CODES = 256
SPECTRUM_MIN_RECORD = 64
SLOPE_TAPERS = 5
SLOPE_FIRST_BIN = 3                  # in bins of the shortest record, past the tapers' main lobe around the mean
SLOPE_HIGHEST_ORDER = 3              # the bias model is not taken beyond third-order shaping
SLOPE_ITERATIONS = 20
SLOPE_TOLERANCE = 1e-4               # in shaping orders

# Seeded noise records scattered around their fitted line by up to 2.0 times the rms of one bin, and periodic
# codes that read 15 to 25 dB per decade by 3.3 times or more (slope note)
SLOPE_SCATTER_LIMIT = 2.75


def _records(codes):
    if isinstance(codes, np.ndarray):
        if codes.ndim == 1:
            items = [codes]
        elif codes.ndim == 2:
            items = list(codes)
        else:
            raise MeasurementError(f"codes: expected one record or a list of records, got shape {codes.shape}")
    elif isinstance(codes, (list, tuple)):
        nested = [isinstance(item, (list, tuple, np.ndarray)) for item in codes]
        if any(nested) and not all(nested):
            raise MeasurementError("codes: mixes numbers and records")
        items = list(codes) if codes and all(nested) else [codes]
    else:
        raise MeasurementError(f"codes: expected one record or a list of records, not {type(codes).__name__}")

    records = []
    for index, item in enumerate(items):
        record = _vector(f"record {index}", item, SPECTRUM_MIN_RECORD)
        if np.ptp(record) == 0:
            raise MeasurementError(f"record {index}: every code is the same, so it has no spectrum")
        records.append(record)
    total = sum(record.size for record in records)
    if total < SPECTRUM_MIN_CODES:
        raise MeasurementError(f"codes: {total} in all, at least {SPECTRUM_MIN_CODES} needed")
    return records


class _Tapering:
    """Sine tapers for records of one length, with their spectra on a grid of a given size."""

    def __init__(self, length, grid):
        index = np.arange(1, length + 1)
        order = np.arange(1, SLOPE_TAPERS + 1)
        self.length = length
        self.tapers = np.sqrt(2 / (length + 1)) * np.sin(np.pi * np.outer(order, index) / (length + 1))
        self.size = grid * int(np.ceil(2 * length / grid))
        self.step = self.size // grid
        self.response = np.fft.fft(self.tapers, self.size, axis=1)
        self.lag_weight = np.fft.ifft(np.abs(self.response) ** 2, axis=1).real.mean(axis=0)

    def power(self, record, grid):
        tapered = self.tapers * (record - record.mean())
        return np.mean(np.abs(np.fft.rfft(tapered, grid, axis=1)) ** 2, axis=0)

    def expected(self, order, bins):
        """Mean of power() for unit noise shaped by |2 sin(pi f)|^(2 order), at the given bins of the grid."""
        lags = np.arange(1 - self.length, self.length)
        covariance = (-1.0) ** np.abs(lags) * special.binom(2 * order, order + np.abs(lags))
        wrapped = np.zeros(self.size)
        wrapped[lags % self.size] = covariance
        tapered = np.fft.fft(self.lag_weight * wrapped).real

        # mean removal
        sums = np.r_[0.0, np.cumsum(covariance)]
        row = sums[self.length:] - sums[: self.length]
        cross = np.fft.fft(self.tapers * row, self.size, axis=1)
        removed = (np.abs(self.response) ** 2 * row.sum() / self.length ** 2
                   - 2 / self.length * np.real(np.conj(self.response) * cross)).mean(axis=0)
        return (tapered + removed)[bins * self.step]


SlopeFit = namedtuple("SlopeFit", "slope_db scatter_db bin_rms_db")


def spectrum_fit(codes):
    """Shaping slope of one record of codes or of several, with the scatter of the fit, before any refusal.

    slope_db is the slope in dB per decade, scatter_db the rms of the spectrum around its fitted line, and
    bin_rms_db the rms that noise alone gives in one bin of the averaged spectrum. spectrum_slope describes
    the method.
    """
    records = _records(codes)
    sizes = [record.size for record in records]
    total = sum(sizes)
    grid = max(sizes)
    tapering = {size: _Tapering(size, grid) for size in set(sizes)}

    power = sum(record.size * tapering[record.size].power(record, grid) for record in records) / total
    bins = np.arange(int(np.ceil(SLOPE_FIRST_BIN * grid / min(sizes))), (grid - 1) // 2 + 1)
    power = power[bins]
    if np.any(power <= 0):
        raise MeasurementError("the spectrum has empty bins in the fitted band")

    shaping = 20 * np.log10(2 * np.sin(np.pi * bins / grid))
    level = 10 * np.log10(power)
    slope = np.polyfit(shaping, level, 1)[0]
    for _ in range(SLOPE_ITERATIONS):
        order = float(np.clip(slope, 0, SLOPE_HIGHEST_ORDER))
        expected = sum(sizes.count(size) * size * tapering[size].expected(order, bins) for size in tapering) / total
        if np.any(expected <= 0):
            raise MeasurementError(f"the tapered spectrum of order {order:.3g} has empty bins")
        corrected = level - 10 * np.log10(expected) + order * shaping
        previous = slope
        slope, intercept = np.polyfit(shaping, corrected, 1)
        if abs(slope - previous) < SLOPE_TOLERANCE:
            break
    else:
        raise MeasurementError(f"the slope fit did not settle in {SLOPE_ITERATIONS} passes")

    scatter = np.std(corrected - intercept - slope * shaping)
    effective = total ** 2 / sum(size ** 2 for size in sizes)
    bin_rms = 10 / np.log(10) * np.sqrt(special.polygamma(1, SLOPE_TAPERS * effective))
    return SlopeFit(float(20 * slope), float(scatter), float(bin_rms))


def spectrum_slope(codes):
    """Low-frequency slope, in dB per decade, of the spectrum of one record of codes or of several averaged.

    codes is one record or a list of records (separate runs, each of at least SPECTRUM_MIN_RECORD codes and
    SPECTRUM_MIN_CODES in all), and each record has its own mean removed. Each record gets a sine multitaper
    spectrum of SLOPE_TAPERS tapers, zero-padded to the longest record, and the spectra are averaged weighted by
    length. The average is fitted from SLOPE_FIRST_BIN bins of the shortest record up to just below half the
    code rate, against 20 log10(2 sin(pi f / f_ref)), so that an n-th order shaped error reads 20 n over the
    whole band and the figure equals the dB-per-decade slope where f is well below f_ref.

    The tapers and the mean removal lift the lowest bins of a steep spectrum. The fit takes this out by
    subtracting the spectrum that shaped noise of the fitted order would show through the same tapers, and
    fits again until the order settles. A spectrum that scatters around its line by more than
    SLOPE_SCATTER_LIMIT times the rms that noise gives in one bin is made of tones and is refused.

    For a first-order shaped error the figure scatters by about 1.4 dB per decade over 256 codes, 0.9 over
    512 and 0.6 over 1024 in one record, and by about 2.0 over four records of 64 (see the slope note).
    """
    fit = spectrum_fit(codes)
    limit = SLOPE_SCATTER_LIMIT * fit.bin_rms_db
    if fit.scatter_db > limit:
        raise MeasurementError(f"the spectrum scatters {fit.scatter_db:.1f} dB rms around its line, more than the "
                               f"{limit:.1f} dB that noise reaches, so it is made of tones and has no slope")
    return fit.slope_db


# CLOCK EDGES

def _edges(name, edges, minimum):
    edges = _vector(name, edges, minimum)
    _increasing(name, edges)
    return edges


def clock_frequency(edges, minimum=2):
    """Mean frequency of a clock over the whole periods from its first edge to its last."""
    edges = _edges("edges", edges, _whole("minimum", minimum, 2))
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def tie(edges, period=None):
    """Time-interval error of each edge against an ideal grid t0 + n period.

    With period None the grid is the least-squares line through the edges, so a constant
    frequency offset is removed as well. With a period given only t0 is fitted.
    """
    edges = _edges("edges", edges, 3)
    index = np.arange(edges.size)
    if period is None:
        slope, start = np.polyfit(index, edges, 1)
    else:
        slope = _positive("period", period)
        start = np.mean(edges - slope * index)
    return edges - start - slope * index


def spur_dbc(edges, f_ref):
    """Sideband at f_ref of a clock's phase, from its edge times, in dBc.

    The phase 2 pi f_out TIE is taken over a whole number of reference periods from the
    first edge. A line is fitted to it together with every harmonic of f_ref that the edge
    rate can carry, because a line fitted alone takes part of any periodic phase with it and
    moves the harmonics into the fundamental. The peak phase deviation beta at f_ref gives
    a sideband of beta / 2, which holds while beta is small.
    """
    edges = _edges("edges", edges, 3)
    f_ref = _positive("f_ref", f_ref)
    periods = int(np.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-9)))
    if periods < 1:
        raise MeasurementError("the edges span less than one reference period")
    window = edges[edges <= edges[0] + periods / f_ref * (1 - 1e-9)]
    f_out = (window.size - 1) / (window[-1] - window[0])
    if f_out < 4 * f_ref:
        raise MeasurementError(f"{f_out:.4g} Hz of edges is too few to see a tone at {f_ref:.4g} Hz")

    time = window - window[0]
    phase = 2 * np.pi * f_out * tie(window)
    harmonics = np.arange(1, int((f_out / f_ref - 1) // 2) + 1)
    angle = 2 * np.pi * f_ref * np.outer(time, harmonics)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time), time])
    weights, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    beta = np.hypot(weights[0], weights[harmonics.size])
    return float(20 * np.log10(max(beta / 2, 1e-300)))


def static_phase_error(ref_edges, ckv_edges):
    """Mean of each CKV edge minus the nearest REF edge, positive when CKV lags.

    CKV edges more than half a reference period outside the REF record are left out.
    """
    ref_edges = _edges("ref_edges", ref_edges, 2)
    ckv_edges = _edges("ckv_edges", ckv_edges, 1)
    half = np.median(np.diff(ref_edges)) / 2
    inside = (ckv_edges >= ref_edges[0] - half) & (ckv_edges <= ref_edges[-1] + half)
    ckv_edges = ckv_edges[inside]
    if ckv_edges.size == 0:
        raise MeasurementError("no CKV edge lies within the REF record")

    after = np.clip(np.searchsorted(ref_edges, ckv_edges), 1, ref_edges.size - 1)
    before = after - 1
    nearest = np.where(ckv_edges - ref_edges[before] <= ref_edges[after] - ckv_edges,
                       ref_edges[before], ref_edges[after])
    return float(np.mean(ckv_edges - nearest))


def cycle_phases(ref_edges, ckv_edges):
    """For each REF edge, the nearest CKV edge minus it, positive when CKV lags."""
    ref_edges = _edges("ref_edges", ref_edges, 1)
    ckv_edges = _edges("ckv_edges", ckv_edges, 1)
    after = np.clip(np.searchsorted(ckv_edges, ref_edges), 1, max(ckv_edges.size - 1, 1))
    before = np.clip(after - 1, 0, ckv_edges.size - 1)
    after = np.clip(after, 0, ckv_edges.size - 1)
    nearest = np.where(np.abs(ckv_edges[before] - ref_edges) <= np.abs(ckv_edges[after] - ref_edges),
                       ckv_edges[before], ckv_edges[after])
    spacing = np.median(np.diff(ref_edges if ref_edges.size > 1 else ckv_edges)) if max(ref_edges.size, ckv_edges.size) > 1 else np.inf
    if np.any(np.abs(nearest - ref_edges) > spacing / 4):
        raise MeasurementError("a REF edge has no CKV edge within a quarter of a period")
    return nearest - ref_edges


def phase_drift(phases):
    """Steady drift over a run of per-cycle phases: the least-squares slope times the span, as a magnitude."""
    phases = _vector("phases", phases, 3)
    cycles = np.arange(phases.size)
    return float(abs(np.polyfit(cycles, phases, 1)[0]) * (phases.size - 1))


def mean_power(t, current, volts, start, stop):
    """Mean power drawn from a supply between start and stop, with current into the circuit positive."""
    t = _vector("t", t, 2)
    current = _vector("current", current, 2)
    _same_length(t=t, current=current)
    _increasing("t", t)
    volts = _positive("volts", volts)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    values = np.interp(grid, t, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start) * volts)


def count_errors(dco_edges, ref_edges, ratio):
    """Reference cycles whose count of DCO edges differs from ratio.

    In lock a DCO edge sits close to every REF edge, so counting between REF edges would
    turn picoseconds of jitter into miscounts. Every window is therefore moved by the same
    amount, to half a DCO period after the DCO edge that usually lies nearest REF. A
    window the DCO record does not cover counts as an error.
    """
    dco_edges = _edges("dco_edges", dco_edges, 2)
    ref_edges = _edges("ref_edges", ref_edges, 2)
    ratio = _whole("ratio", ratio, 1)

    period = np.median(np.diff(dco_edges))
    after = np.clip(np.searchsorted(dco_edges, ref_edges), 1, dco_edges.size - 1)
    offsets = np.where(ref_edges - dco_edges[after - 1] <= dco_edges[after] - ref_edges,
                       dco_edges[after - 1], dco_edges[after]) - ref_edges
    bounds = ref_edges + np.median(offsets) + period / 2
    counts = np.diff(np.searchsorted(dco_edges, bounds))
    covered = (bounds[:-1] >= dco_edges[0]) & (bounds[1:] <= dco_edges[-1])
    return int(np.sum((counts != ratio) | ~covered))


# TDC RINGS

TDC_STAGES = 15


def _stages(stages):
    stages = _whole("stages", stages, 3)
    if stages % 2 == 0:
        raise MeasurementError(f"stages: a ring needs an odd number of stages, not {stages}")
    return stages


def rising_order(stages=TDC_STAGES):
    """Nodes of a ring of odd stages in the order their rising edges go round: 0, 2, ..., stages - 1, 1, 3, ..., stages - 2."""
    stages = _stages(stages)
    return np.r_[np.arange(0, stages, 2), np.arange(1, stages, 2)]


def ring_period(edges):
    """Mean period of a free-running ring from the rising edges of one node, over the whole cycles from first to last."""
    return 1 / clock_frequency(edges, minimum=3)


def _local_delays(name, rises, stages, start):
    if isinstance(rises, dict):
        stray = [key for key in rises if not (isinstance(key, (int, np.integer)) and 0 <= key < stages)]
        if stray:
            raise MeasurementError(f"{name}: {stray[0]!r} is not a node of a ring of {stages}")
        missing = [node for node in range(stages) if node not in rises]
        if missing:
            raise MeasurementError(f"{name}: node {missing[0]} is missing")
    elif isinstance(rises, (list, tuple, np.ndarray)):
        if len(rises) != stages:
            raise MeasurementError(f"{name}: {len(rises)} nodes for a ring of {stages}")
    else:
        raise MeasurementError(f"{name}: expected edges by node, not {type(rises).__name__}")

    order = rising_order(stages)
    position_of = np.empty(stages, dtype=int)
    position_of[order] = np.arange(stages)
    times, positions = [], []
    for node in range(stages):
        edges = _edges(f"{name} node {node}", rises[node], 0)
        if start is not None:
            edges = edges[edges >= start]
        if edges.size < 2:
            raise MeasurementError(f"{name} node {node}: {edges.size} rising edges to use, at least 2 needed")
        times.append(edges)
        positions.append(np.full(edges.size, position_of[node]))

    times = np.concatenate(times)
    positions = np.concatenate(positions)
    sort = np.argsort(times, kind="stable")
    times, positions = times[sort], positions[sort]
    wrong = (np.diff(times) <= 0) | ((np.diff(positions) - 1) % stages != 0)
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise MeasurementError(f"{name}: node {order[positions[index + 1]]} rises at {times[index + 1]:.6g} s after node "
                               f"{order[positions[index]]} at {times[index]:.6g} s, out of the ring's order")

    delays = np.diff(times)
    return np.array([delays[positions[:-1] == position].mean() for position in range(stages)])


def local_steps(slow_rise, fast_rise, stages=TDC_STAGES, start=None):
    """Vernier step at each position of the rings, slow position delay minus fast, in seconds.

    slow_rise and fast_rise hold, for each node 0 to stages - 1 (a dict or a list), the rising-edge times of
    that node in a free-running run of the ring. Position k runs from the rising edge of node rising_order()[k]
    to the next rising edge, at the node after it in that order, and its delay is averaged over every cycle
    the edges cover. Edges before start (seconds) are left out, so the start-up of the ring can be skipped.
    Every node needs two rising edges, and together they must follow the ring's order.
    """
    stages = _stages(stages)
    if start is not None:
        start = _number("start", start)
    return (_local_delays("slow_rise", slow_rise, stages, start)
            - _local_delays("fast_rise", fast_rise, stages, start))


def held_position(levels_v, vdd, stages=TDC_STAGES):
    """Position of a stopped ring's edge, in steps (rising edges) after node 0 rose, from 0 up to stages.

    levels_v holds the node voltages in node order. Read at vdd / 2, the edge is at the one node whose level
    still equals that of its input, the node before it, as the TDC decode finds it. The whole steps follow
    from that node and its direction, and the node's own move away from its rail, 0 to vdd / 2, adds 0 to
    half a step, the inverter delay it still needs to reach vdd / 2. This is linear in voltage and so an
    estimate, good to a fraction of a step. The start pattern (node i at i mod 2) reads stages - 1/2.
    """
    stages = _stages(stages)
    vdd = _positive("vdd", vdd)
    levels = _vector("levels_v", levels_v, stages)
    if levels.size != stages:
        raise MeasurementError(f"levels_v: {levels.size} nodes for a ring of {stages}")
    outside = (levels < -0.1 * vdd) | (levels > 1.1 * vdd)
    if np.any(outside):
        node = int(np.argmax(outside))
        raise MeasurementError(f"levels_v: node {node} is at {levels[node]:.4g} V, outside the rails of {vdd:.4g} V")

    high = levels >= vdd / 2
    edges = np.nonzero(high == np.roll(high, 1))[0]
    if edges.size != 1:
        raise MeasurementError(f"levels_v: {edges.size} nodes equal their input (nodes {edges.tolist()}), "
                               "so the ring does not hold exactly one edge")
    node = int(edges[0])
    rising = not high[node]
    moved = levels[node] / vdd if rising else 1 - levels[node] / vdd
    delays = node if rising == (node % 2 == 0) else node + stages
    position = ((delays - 1) / 2 + np.clip(moved, 0, 0.5)) % stages
    return float(position if position < stages else 0.0)


def held_lead(slow_v, fast_v, vdd, period_slow, step, stages=TDC_STAGES):
    """Lead of the slow ring's held edge over the fast ring's, in LSB.

    The difference of the held positions is taken modulo the ring into -stages/2 up to stages/2, so a fast
    ring ahead reads negative, and is converted with the slow ring's position delay, period_slow / stages,
    and the vernier step (both in seconds).
    """
    stages = _stages(stages)
    period_slow = _positive("period_slow", period_slow)
    step = _positive("step", step)
    difference = held_position(slow_v, vdd, stages) - held_position(fast_v, vdd, stages)
    difference = (difference + stages / 2) % stages - stages / 2
    return float(difference * period_slow / stages / step)


# DCO BANDS

def band_overlaps(fine0_hz, fine63_hz):
    """Overlap of each band with the next slower one, as a share of the wider fine range of the two.

    The bands are listed fastest first, each with its frequency at fine code 0 and at fine code 63.
    A negative share is a gap between the two bands.
    """
    fast = _vector("fine0_hz", fine0_hz, 2)
    slow = _vector("fine63_hz", fine63_hz, 2)
    _same_length(fine0_hz=fast, fine63_hz=slow)
    span = fast - slow
    if np.any(span <= 0):
        raise MeasurementError(f"band {int(np.argmax(span <= 0))}: the fine array does not lower the frequency")
    if np.any(np.diff(fast) >= 0):
        raise MeasurementError("the bands are not listed fastest first")

    return (fast[1:] - slow[:-1]) / np.maximum(span[:-1], span[1:])


# DIVIDER COUNTS

EdgeCount = namedtuple("EdgeCount", "found expected")


def periods_between(edges, period):
    """Length of each interval between successive edges, in periods of the given clock."""
    edges = _edges("edges", edges, 2)
    return np.diff(edges) / _positive("period", period)


def edge_count(edges, start, stop, period):
    """Edges from start to stop inclusive, with the number that a clock of the given period makes there."""
    edges = _edges("edges", edges, 0)
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise MeasurementError(f"the window ends at {stop:.6g} s, before it starts at {start:.6g} s")
    period = _positive("period", period)
    found = int(np.count_nonzero((edges >= start) & (edges <= stop)))
    return EdgeCount(found, (stop - start) / period)


Runt = namedtuple("Runt", "departure_v level_v start_s end_s")


def worst_runt(t, v, rises, falls, vdd, settle):
    """Largest departure of v from its rail between its own edges.

    After a rise the rail is vdd and after a fall it is 0. Samples within settle of an edge are
    left out, and the level after the last edge is taken to the end of the record. The result
    holds the departure, the worst level and the times of the edges around it.
    """
    t = _vector("t", t, 2)
    v = _vector("v", v, 2)
    _same_length(t=t, v=v)
    _increasing("t", t)
    rises = _edges("rises", rises, 0)
    falls = _edges("falls", falls, 0)
    vdd = _positive("vdd", vdd)
    settle = _number("settle", settle)
    if settle < 0:
        raise MeasurementError(f"settle must not be negative, got {settle}")

    edges = np.r_[rises, falls]
    high = np.r_[np.ones(rises.size, bool), np.zeros(falls.size, bool)]
    order = np.argsort(edges, kind="stable")
    edges, high = edges[order], high[order]
    if edges.size == 0:
        raise MeasurementError("no edges to check between")
    if np.any(high[1:] == high[:-1]):
        raise MeasurementError("the rises and falls do not alternate")

    worst = None
    for start, end, is_high in zip(edges, np.r_[edges[1:], t[-1] + settle], high):
        inside = (t > start + settle) & (t < end - settle)
        if not inside.any():
            continue
        level = v[inside].min() if is_high else v[inside].max()
        departure = vdd - level if is_high else level
        if worst is None or departure > worst.departure_v:
            worst = Runt(float(departure), float(level), float(start), float(min(end, t[-1])))
    if worst is None:
        raise MeasurementError("no sample lies between the edges")
    return worst


# DUTY CYCLE

def cycle_duties(rises, falls):
    """Start and duty of every whole cycle, from each rise to the next with one fall between.

    Falls before the first rise or after the last are left out. Rises and falls that do not
    alternate are an error.
    """
    rises = _edges("rises", rises, 2)
    falls = _edges("falls", falls, 1)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    slots = np.searchsorted(rises, falls)
    if falls.size != rises.size - 1 or np.any(slots != np.arange(1, rises.size)):
        raise MeasurementError(f"{rises.size} rises and {falls.size} falls between them do not alternate")
    return rises[:-1], (falls - rises[:-1]) / np.diff(rises)


def duty_cycle(rises, falls, start, stop):
    """Time high over time run, for the whole cycles that start at or after start and end by stop."""
    starts, duties = cycle_duties(rises, falls)
    start, stop = _number("start", start), _number("stop", stop)
    periods = np.diff(_vector("rises", rises))
    inside = (starts >= start) & (starts + periods <= stop)
    if not inside.any():
        raise MeasurementError(f"no whole cycle between {start:.6g} and {stop:.6g} s")
    return float(np.sum(duties[inside] * periods[inside]) / np.sum(periods[inside]))


def worst_duty(duties):
    """The duty farthest from one half, with its sign kept."""
    duties = _vector("duties", duties)
    return float(duties[int(np.argmax(np.abs(duties - 0.5)))])


def settled_after(duties, tolerance):
    """Index of the first cycle from which every duty stays within tolerance of the last one."""
    duties = _vector("duties", duties, 2)
    tolerance = _positive("tolerance", tolerance)
    outside = np.nonzero(np.abs(duties - duties[-1]) > tolerance)[0]
    return int(outside[-1] + 1) if outside.size else 0


def cycles_outside(duties, low, high):
    """Cycles before the duty enters low to high and stays there. Ending outside is an error."""
    duties = _vector("duties", duties)
    low, high = _number("low", low), _number("high", high)
    if not low < high:
        raise MeasurementError(f"low {low} is not below high {high}")
    outside = np.nonzero((duties < low) | (duties > high))[0]
    if outside.size and outside[-1] == duties.size - 1:
        raise MeasurementError(f"the last of {duties.size} duties ({duties[-1]:.4g}) is outside {low} to {high}")
    return int(outside[-1] + 1) if outside.size else 0


# RETIME

Margins = namedtuple("Margins", "setup_s hold_s delay_s")


def flip_point(clock_edges, data_edges, output_edges):
    """Offset of a data step from its nearest clock edge at which the flop moves to the next edge.

    Each data step is paired in order with the output edge it causes. A step is early when its
    output follows the clock edge nearest the step, and late when it follows the edge after that.
    The flip point is half-way between the latest early offset and the earliest late one, and
    every early offset must lie below every late one.
    """
    clock = _edges("clock_edges", clock_edges, 2)
    data = _edges("data_edges", data_edges, 2)
    output = _edges("output_edges", output_edges, 2)
    _same_length(data_edges=data, output_edges=output)

    nearest = np.argmin(np.abs(clock[None, :] - data[:, None]), axis=1)
    taken = np.searchsorted(clock, output) - 1
    offset = data - clock[nearest]
    stray = (taken != nearest) & (taken != nearest + 1)
    if np.any(stray):
        raise MeasurementError(f"the output at {output[stray][0]:.4g} s is on neither clock edge beside its data step")
    early = offset[taken == nearest]
    late = offset[taken == nearest + 1]
    if early.size == 0 or late.size == 0 or early.max() > late.min():
        raise MeasurementError(f"no clean flip (early {early.tolist()}, late {late.tolist()})")
    return float((early.max() + late.min()) / 2)


def retime_margins(clock_edges, data_edge, output_edge, flips):
    """Setup and hold margins of one data edge at a flop, the smallest over the flip points given, and its delay.

    With flip point f the data edge at d is taken by the first clock edge after d - f. The setup
    margin is how much later d can come before the next clock edge takes it, and the hold margin
    how much earlier before the edge in front takes it. The output must follow the capturing edge
    within one clock period, or the flip points do not describe this flop.
    """
    clock = _edges("clock_edges", clock_edges, 2)
    data_edge = _number("data_edge", data_edge)
    output_edge = _number("output_edge", output_edge)
    flips = _vector("flips", flips)

    after = np.searchsorted(clock, data_edge - flips, side="right")
    if np.any(after < 1) or np.any(after >= clock.size):
        raise MeasurementError(f"the clock record does not hold the edges on both sides of {data_edge:.4g} s")
    capture, before = clock[after], clock[after - 1]
    wrong = ~((capture < output_edge) & (output_edge < capture + (capture - before)))
    if np.any(wrong):
        raise MeasurementError(f"the output at {output_edge:.4g} s is not on the clock edge at "
                               f"{capture[wrong][0]:.4g} s that the flip point predicts")

    setup = capture + flips - data_edge
    hold = data_edge - before - flips
    return Margins(float(setup.min()), float(hold.min()), float(output_edge - capture[0]))


# LOOP RESPONSE

LOOP_BANDWIDTH_HZ = 8e6
LOOP_LATENCY_CYCLES = 1.5
REFERENCE_HZ = 250e6
CORRECTION_CYCLES = 6

# A first-order loop of 8 MHz that starts 1.5 cycles after the step has removed about half of it
# by the sixth sample (3.5 cycles of correction). Half of that is asked for, to leave room for
# the damping of the real loop and for the corner.
CORRECTION_SHARE = 0.5 * (1 - np.exp(-2 * np.pi * LOOP_BANDWIDTH_HZ
                                      * (CORRECTION_CYCLES - 1 - LOOP_LATENCY_CYCLES) / REFERENCE_HZ))


def correction_ok(phase_errors, step_index, step_s, cycles=CORRECTION_CYCLES, share=CORRECTION_SHARE):
    """Whether the loop pulls a phase step back by at least share of it within cycles samples.

    phase_errors holds one sample a reference cycle, and step_index is the first sample that
    sees the step. The step must show there with its own sign and at least half its size,
    or the bench did not apply it as stated, which is an error. The correction is judged at
    sample step_index + cycles - 1, against the sample at step_index.
    """
    phase_errors = _vector("phase_errors", phase_errors, 2)
    step_s = _number("step_s", step_s)
    if step_s == 0:
        raise MeasurementError("step_s must not be zero")
    step_index = _whole("step_index", step_index, 1)
    cycles = _whole("cycles", cycles, 2)
    share = _positive("share", share)
    last = step_index + cycles - 1
    if last >= phase_errors.size:
        raise MeasurementError(f"{phase_errors.size} samples, the correction is judged at sample {last}")

    sign = np.sign(step_s)
    jump = (phase_errors[step_index] - np.mean(phase_errors[:step_index])) * sign
    if jump < abs(step_s) / 2:
        raise MeasurementError(f"the step of {step_s:.4g} s shows as {jump * sign:.4g} s at sample {step_index}")

    pulled = (phase_errors[step_index] - phase_errors[last]) * sign
    return bool(pulled >= share * abs(step_s))


def step_response_gap(first, second, step_index, step_s, before=8, after=12):
    """Largest gap between two runs' responses to the same phase step, as a share of the step in percent.

    Each run holds one phase error a reference cycle, and step_index is the first cycle that sees
    the step. Each response is taken against the mean of its own before cycles ahead of the step,
    so the two runs' static errors drop out. Both runs must show the step with its own sign and
    at least half its size.
    """
    step_s = _number("step_s", step_s)
    if step_s == 0:
        raise MeasurementError("step_s must not be zero")
    before = _whole("before", before, 1)
    after = _whole("after", after, 1)
    step_index = _whole("step_index", step_index, before)
    responses = []
    for name, phases in (("first", first), ("second", second)):
        phases = _vector(name, phases, step_index + after)
        response = phases[step_index:step_index + after] - np.mean(phases[step_index - before:step_index])
        if response[0] * np.sign(step_s) < abs(step_s) / 2:
            raise MeasurementError(f"{name}: the step of {step_s:.4g} shows as {response[0]:.4g} at sample {step_index}")
        responses.append(response)
    return float(np.max(np.abs(responses[0] - responses[1])) / abs(step_s) * 100)


# MODEL LOOP

RESPONSE_DC_TOLERANCE = 0.2


def cycle_counts(t, frequency_hz, times):
    """Cycles an oscillator has run at each of times, integrating its frequency by the trapezoid rule."""
    t = _vector("t", t, 2)
    frequency_hz = _vector("frequency_hz", frequency_hz, 2)
    _same_length(t=t, frequency_hz=frequency_hz)
    _increasing("t", t)
    times = _vector("times", times, 1)
    _increasing("times", times)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError(f"times run from {times[0]:.6g} to {times[-1]:.6g} s, outside the waveform "
                               f"({t[0]:.6g} to {t[-1]:.6g} s)")
    total = np.concatenate([[0.0], np.cumsum(np.diff(t) * (frequency_hz[1:] + frequency_hz[:-1]) / 2)])
    return np.interp(times, t, total)


def window_frequencies(ref_edges, cycles, window=32):
    """Frequency averaged over each run of window reference cycles, and the edge that ends it.

    cycles holds the oscillator's count at each REF edge, so a window's mean is its count over its time.
    """
    ref_edges = _vector("ref_edges", ref_edges, 2)
    cycles = _vector("cycles", cycles, 2)
    _same_length(ref_edges=ref_edges, cycles=cycles)
    _increasing("ref_edges", ref_edges)
    window = _whole("window", window, 1)
    if ref_edges.size <= window:
        raise MeasurementError(f"{ref_edges.size} REF edges, no window of {window} cycles")
    frequency = (cycles[window:] - cycles[:-window]) / (ref_edges[window:] - ref_edges[:-window])
    return ref_edges[window:], frequency


def settling_time(ends, frequencies, target_hz, start, stop=None, limit_ppm=50.0):
    """Time from start to the end of the window after which every window up to stop is within limit_ppm.

    ends and frequencies come from window_frequencies. Only windows that end after start count, so a
    window that still holds cycles from before start can set the time. A record whose last window is
    outside the limit has not settled, which is an error.
    """
    ends = _vector("ends", ends, 1)
    frequencies = _vector("frequencies", frequencies, 1)
    _same_length(ends=ends, frequencies=frequencies)
    target_hz = _positive("target_hz", target_hz)
    limit_ppm = _positive("limit_ppm", limit_ppm)
    start = _number("start", start)
    stop = ends[-1] if stop is None else _number("stop", stop)
    inside = (ends > start) & (ends <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no window ends between {start:.6g} and {stop:.6g} s")
    ends, errors = ends[inside], np.abs(frequencies[inside] / target_hz - 1) * 1e6
    if errors[-1] > limit_ppm:
        raise MeasurementError(f"the window ending at {ends[-1]:.6g} s is {errors[-1]:.4g} ppm off, "
                               f"outside {limit_ppm:g} ppm")
    outside = np.nonzero(errors > limit_ppm)[0]
    settled = ends[outside[-1] + 1] if outside.size else ends[0]
    return float(settled - start)


def excess_phase(ref_edges, cycles, ratio, f_ref):
    """Oscillator phase at each REF edge, as time gained on a clock at ratio times f_ref."""
    ref_edges = _vector("ref_edges", ref_edges, 1)
    cycles = _vector("cycles", cycles, 1)
    _same_length(ref_edges=ref_edges, cycles=cycles)
    return cycles / (_positive("ratio", ratio) * _positive("f_ref", f_ref)) - ref_edges


def closed_loop_response(phase_s, step_indices, step_s, period_s, frequencies_hz, length):
    """Closed-loop magnitude in dB from the oscillator's phase after steps in the reference phase.

    phase_s holds one sample a reference cycle, and each of step_indices is the last sample that
    its step does not reach. The transfer function is the transform of the response's
    cycle-to-cycle change over length cycles, divided by the step, and the steps' transfer
    functions are averaged before the magnitude is taken. Each response, from its last sample
    before the step, must end within 20% of the step, with its sign, or it did not come from
    that step.

    No drift before a step is taken out. In a type-II loop it can only be the tail of an earlier
    transient, and a line through it would be carried on long after the tail has gone.
    """
    phase_s = _vector("phase_s", phase_s, 2)
    step_s = _number("step_s", step_s)
    if step_s == 0:
        raise MeasurementError("step_s must not be zero")
    period_s = _positive("period_s", period_s)
    frequencies_hz = _vector("frequencies_hz", frequencies_hz, 1)
    indices = [step_indices] if np.isscalar(step_indices) else list(step_indices)
    if not indices:
        raise MeasurementError("no step to measure")
    length = _whole("length", length, 2)
    lags = np.arange(1, length + 1)
    kernel = np.exp(-2j * np.pi * np.outer(frequencies_hz, lags) * period_s)

    transfer = np.zeros(frequencies_hz.size, dtype=complex)
    for step_index in indices:
        step_index = _whole("step_index", step_index, 0)
        if step_index + length >= phase_s.size:
            raise MeasurementError(f"{phase_s.size} samples: a step at {step_index} needs {length} after it")
        response = phase_s[step_index:step_index + length + 1] - phase_s[step_index]
        if abs(response[-1] / step_s - 1) > RESPONSE_DC_TOLERANCE:
            raise MeasurementError(f"the response to the step at {step_index} ends at {response[-1]:.4g} s for a "
                                   f"step of {step_s:.4g} s")
        transfer += kernel @ np.diff(response) / step_s
    return 20 * np.log10(np.abs(transfer / len(indices)))


def bandwidth_peaking(frequencies_hz, magnitude_db):
    """-3 dB bandwidth (first fall through -3 dB above the peak, interpolated) and the peak in dB."""
    frequencies_hz = _vector("frequencies_hz", frequencies_hz, 2)
    magnitude_db = _vector("magnitude_db", magnitude_db, 2)
    _same_length(frequencies_hz=frequencies_hz, magnitude_db=magnitude_db)
    _increasing("frequencies_hz", frequencies_hz)
    peak = int(np.argmax(magnitude_db))
    below = np.nonzero(magnitude_db[peak:] < -3.0)[0]
    if magnitude_db[0] < -3.0 or not below.size:
        raise MeasurementError("the response does not fall through -3 dB within the frequencies given")
    index = peak + below[0]
    f0, f1, m0, m1 = frequencies_hz[index - 1], frequencies_hz[index], magnitude_db[index - 1], magnitude_db[index]
    return float(f0 + (f1 - f0) * (-3.0 - m0) / (m1 - m0)), float(max(magnitude_db[peak], 0.0))


def _figures(name, figures):
    if not isinstance(figures, dict) or not figures:
        raise MeasurementError(f"{name}: no figures to choose from")
    return {key: _number(f"{name} {key}", value) for key, value in figures.items()}


def worst_inside(figures, low, high):
    """Key and value of the figure farthest outside low to high, or nearest an edge when all are inside."""
    figures = _figures("figures", figures)
    low, high = _number("low", low), _number("high", high)
    if not low < high:
        raise MeasurementError(f"low {low} is not below high {high}")
    key = min(figures, key=lambda name: min(figures[name] - low, high - figures[name]))
    return key, figures[key]


def largest(figures):
    """Key and value of the largest figure."""
    figures = _figures("figures", figures)
    key = max(figures, key=figures.get)
    return key, figures[key]
