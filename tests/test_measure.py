import numpy as np
import pytest

from rasvel import measure
from rasvel.measure import MeasurementError

PS = 1e-12


# CROSSINGS

def sine(frequency=1e9, periods=5, points=400, phase=0.0):
    t = np.linspace(0, periods / frequency, points * periods + 1)
    return t, np.sin(2 * np.pi * frequency * t + phase)


def test_crossings_of_a_ramp_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 1.0])
    assert measure.crossings(t, v, 0.6) == pytest.approx([1.5])


def test_crossings_of_a_sine_rise_and_fall():
    t, v = sine(phase=0.3)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    expected_rise = (np.arange(1, 6) - 0.3 / (2 * np.pi)) * 1e-9
    assert rises == pytest.approx(expected_rise, abs=0.05 * PS)
    assert falls == pytest.approx(expected_rise - 0.5e-9, abs=0.05 * PS)
    assert np.sort(measure.crossings(t, v, 0.0, "both")) == pytest.approx(np.sort(np.r_[rises, falls]))


def test_crossings_at_an_offset_level():
    t, v = sine(periods=1, phase=0.0)
    rise = measure.crossings(t, v, 0.5, "rise")
    assert rise == pytest.approx([np.arcsin(0.5) / (2 * np.pi) * 1e-9], abs=0.05 * PS)


def test_crossings_too_few():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        measure.crossings(t, np.zeros(11), 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings(t, t, 0.5, minimum=2)


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 1, 2], [0, "x", 1], "rise"),
    ([], [], "rise"),
    ([0, 1, 2], [0, 1, 0], "up"),
])
def test_crossings_refuse_bad_input(t, v, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.5, edge)


# TDC TRANSFER

STEP = 3 * PS
OFFSET = 7.0


def held_errors():
    return np.r_[-100, np.arange(-40, 15, 5), 45, 90, 100] * PS


def on_line(errors, step=STEP, offset=OFFSET):
    return offset + np.asarray(errors) / step


def test_linearity_of_an_exact_line_is_zero():
    errors = held_errors()
    assert measure.tdc_linearity(errors, on_line(errors), STEP, OFFSET) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.3, -0.05), (-0.05, 0.3), (-0.3, 0.05), (0.05, -0.3)])
def test_linearity_picks_the_worst_in_either_order(first, last):
    errors = held_errors()
    codes = on_line(errors)
    codes[0] += first
    codes[-1] += last
    assert measure.tdc_linearity(errors, codes, STEP, OFFSET) == pytest.approx(0.3)


def test_linearity_catches_a_wrong_step_and_offset():
    errors = held_errors()
    assert measure.tdc_linearity(errors, on_line(errors, 2 * STEP), STEP, OFFSET) == pytest.approx(100 / 6)
    assert measure.tdc_linearity(errors, on_line(errors, offset=-OFFSET), STEP, OFFSET) == pytest.approx(14)


@pytest.mark.parametrize("errors, codes, step", [
    ([0, 1e-12], [0], STEP),
    ([0, np.nan], [0, 1], STEP),
    ([], [], STEP),
    ([0, 1e-12], [0, 1], 0),
    ([0, 1e-12], [0, 1], -STEP),
    ([0, 1e-12], [0, 1], float("nan")),
])
def test_linearity_refuses_bad_input(errors, codes, step):
    with pytest.raises(MeasurementError):
        measure.tdc_linearity(errors, codes, step, OFFSET)


def saturating(errors, limit_s):
    codes = on_line(errors)
    codes[errors > limit_s] = OFFSET + limit_s / STEP * 0.5
    codes[errors < -limit_s] = OFFSET - limit_s / STEP * 0.5
    return codes


def test_range_ends_at_the_last_point_on_the_line():
    errors = np.r_[held_errors(), -300 * PS, 300 * PS]
    codes = saturating(errors, 150 * PS)
    assert measure.tdc_range(errors, codes, STEP, OFFSET) == pytest.approx(100 * PS)


@pytest.mark.parametrize("bad_error", [-100 * PS, 100 * PS])
def test_range_takes_the_shorter_side_in_either_order(bad_error):
    errors = np.r_[-100, -90, -45, np.arange(-40, 45, 5), 45, 90, 100] * PS
    codes = on_line(errors)
    codes[errors == bad_error] += 0.6
    assert measure.tdc_range(errors, codes, STEP, OFFSET) == pytest.approx(90 * PS)

    order = np.random.default_rng(1).permutation(errors.size)
    assert measure.tdc_range(errors[order], codes[order], STEP, OFFSET) == pytest.approx(90 * PS)
    assert measure.tdc_range(errors[::-1], codes[::-1], STEP, OFFSET) == pytest.approx(90 * PS)


def test_range_stops_at_the_first_miss():
    errors = held_errors()
    codes = on_line(errors)
    codes[errors == -20 * PS] -= 0.6
    assert measure.tdc_range(errors, codes, STEP, OFFSET) == pytest.approx(15 * PS)
    codes[errors == -5 * PS] -= 0.6
    assert measure.tdc_range(errors, codes, STEP, OFFSET) == 0


def test_range_tolerance():
    errors = held_errors()
    codes = on_line(errors)
    codes[errors == 90 * PS] += 0.4
    assert measure.tdc_range(errors, codes, STEP, OFFSET) == pytest.approx(100 * PS)
    assert measure.tdc_range(errors, codes, STEP, OFFSET, tolerance_lsb=0.3) == pytest.approx(45 * PS)


def test_range_needs_both_signs():
    errors = np.arange(0, 105, 5) * PS
    with pytest.raises(MeasurementError):
        measure.tdc_range(errors, on_line(errors), STEP, OFFSET)
    with pytest.raises(MeasurementError):
        measure.tdc_range(-errors, on_line(-errors), STEP, OFFSET)


def test_line_fit_recovers_step_and_offset():
    errors = held_errors()
    codes = on_line(errors, 2.7 * PS, -3.2)
    fit = measure.tdc_line(errors, codes)
    assert fit.step_s == pytest.approx(2.7 * PS)
    assert fit.offset_code == pytest.approx(-3.2)
    assert fit.residual_lsb == pytest.approx(0, abs=1e-9)

    codes[3] += 0.5
    assert measure.tdc_line(errors, codes).residual_lsb > 0.4


def test_line_fit_residual_is_the_worst_in_either_order():
    errors = np.linspace(-100, 100, 21) * PS
    residuals = []
    for first, last in [(0.6, 0.2), (0.2, 0.6)]:
        codes = on_line(errors)
        codes[0] += first
        codes[-1] += last
        residuals.append(measure.tdc_line(errors, codes).residual_lsb)
    assert residuals[0] == pytest.approx(residuals[1])
    assert 0.4 < residuals[0] < 0.6


def test_line_fit_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.tdc_line([1e-12, 1e-12], [1, 2])
    with pytest.raises(MeasurementError):
        measure.tdc_line([0, 1e-12], [2, 1])
    with pytest.raises(MeasurementError):
        measure.tdc_line([0], [1])


# SPECTRUM SLOPE

def shaped(order, length, seed):
    error = np.random.default_rng(seed).uniform(-0.5, 0.5, length + order)
    for _ in range(order):
        error = np.diff(error)
    return error


def dithered(records, length, seed, keep=1.0):
    """Code minus input of first-order shaped quantizers with a +-2 LSB uniform dither on the input, a row each.

    keep is the share of the residue carried to the next conversion, 1 for an ideal quantizer.
    """
    rng = np.random.default_rng(seed)
    inputs = 0.37 + rng.uniform(-2, 2, (records, length))
    residue = rng.uniform(0, 1, records)
    codes = np.empty_like(inputs)
    for index in range(length):
        codes[:, index] = np.floor(inputs[:, index] + keep * residue)
        residue = inputs[:, index] + keep * residue - codes[:, index]
    return codes - inputs


def periodic(held, length, start=0):
    return np.diff(np.floor(np.arange(start, start + length + 1) * held + 0.1)) - held


def slopes(records):
    return np.array([measure.spectrum_slope(record) for record in records])


def test_dithered_quantizer_reads_inside_the_row_over_256_codes():
    read = slopes(dithered(400, 256, seed=2026))
    assert np.mean((read >= 17) & (read <= 23)) >= 0.95
    assert np.mean(read) == pytest.approx(20, abs=0.4)


def test_white_error_reads_outside_the_row_over_256_codes():
    read = slopes(np.random.default_rng(2027).uniform(-0.5, 0.5, (200, 256)))
    assert np.all((read < 17) | (read > 23))
    assert np.mean(read) == pytest.approx(0, abs=0.4)


def test_second_order_reads_near_40_over_256_codes():
    read = slopes([shaped(2, 256, seed) for seed in range(300, 350)])
    assert np.mean(read) == pytest.approx(40, abs=1)
    assert np.all(np.abs(read - 40) < 7)


@pytest.mark.parametrize("order", [0, 1, 2])
@pytest.mark.parametrize("seed", [11, 12, 13])
def test_slope_of_shaped_noise(order, seed):
    codes = 5 + shaped(order, 8192, seed)
    assert measure.spectrum_slope(codes) == pytest.approx(20 * order, abs=1)


def test_slope_of_a_random_walk_is_negative():
    walk = np.cumsum(shaped(0, 1024, 5))
    assert measure.spectrum_slope(walk) == pytest.approx(-20, abs=2)


def test_quantizer_keeping_most_of_its_residue_fails_the_row_over_1024_codes():
    read = slopes(dithered(20, 1024, seed=2028, keep=0.8))
    assert np.all(read < 17)
    assert np.all(read > 12)


def test_four_records_of_64_codes():
    sets = dithered(400, 64, seed=2029).reshape(100, 4, 64)
    read = np.array([measure.spectrum_slope(list(records)) for records in sets])
    assert np.mean(read) == pytest.approx(20, abs=0.6)
    assert np.mean((read >= 17) & (read <= 23)) >= 0.75


def test_each_record_loses_its_own_mean():
    records = list(dithered(4, 64, seed=2030))
    figure = measure.spectrum_slope(records)
    moved = [record + offset for record, offset in zip(records, [3.0, -7.0, 0.5, 40.0])]
    assert measure.spectrum_slope(moved) == pytest.approx(figure, abs=1e-9)
    assert measure.spectrum_slope(np.array(moved)) == pytest.approx(figure, abs=1e-9)
    assert measure.spectrum_slope(tuple(moved[::-1])) == pytest.approx(figure, abs=1e-9)
    assert measure.spectrum_slope(np.concatenate(moved)) < 0


def test_records_of_different_lengths():
    read = [measure.spectrum_slope([row[:128], row[128:192], row[192:292]]) for row in dithered(40, 292, seed=2031)]
    assert np.mean(read) == pytest.approx(20, abs=1)


def test_slope_length():
    codes = dithered(1, 256, seed=3)[0]
    assert np.isfinite(measure.spectrum_slope(codes))
    assert measure.SPECTRUM_MIN_CODES == 256
    with pytest.raises(MeasurementError, match="at least 256"):
        measure.spectrum_slope(codes[:255])
    with pytest.raises(MeasurementError, match="at least 256"):
        measure.spectrum_slope([codes[:64], codes[64:128], codes[128:192]])
    with pytest.raises(MeasurementError, match="at least 64"):
        measure.spectrum_slope([codes[:200], codes[200:]])


@pytest.mark.parametrize("held", [0.25, 1 / 3, 0.5, 0.125])
def test_slope_refuses_a_periodic_code(held):
    with pytest.raises(MeasurementError, match="tones"):
        measure.spectrum_slope(periodic(held, 256))
    with pytest.raises(MeasurementError, match="tones"):
        measure.spectrum_slope([periodic(held, 64, start) for start in (0, 70, 140, 210)])


@pytest.mark.parametrize("codes", [
    np.full(256, 3.0),
    [shaped(1, 128, 1), np.full(128, 2.0)],
    np.r_[shaped(1, 255, 1), np.nan],
    [shaped(1, 128, 1), np.r_[shaped(1, 127, 2), np.inf]],
    np.zeros((16, 16)),
    np.zeros((2, 2, 128)),
    [shaped(1, 128, 1), 0.5, shaped(1, 128, 2)],
    [list(shaped(1, 128, 1)), [[0.1, 0.2]] * 128],
    ["x"] * 256,
    "0 1 0 1",
    None,
    [],
])
def test_slope_refuses_bad_input(codes):
    with pytest.raises(MeasurementError):
        measure.spectrum_slope(codes)


# CLOCK EDGES

F_REF = 250e6
F_OUT = 24 * F_REF


def clock(f_out=F_OUT, periods=6, beta=0.0, f_tone=F_REF, angle=0.3):
    """Rising edges of a clock whose phase carries beta sin(2 pi f_tone t + angle)."""
    count = int(periods * f_out / F_REF) + 1
    index = np.arange(count)
    edges = index / f_out
    for _ in range(30):
        edges = (index - beta / (2 * np.pi) * np.sin(2 * np.pi * f_tone * edges + angle)) / f_out
    return edges


def test_tie_of_a_clean_clock_is_zero():
    edges = 1e-9 + clock(f_out=F_OUT * 1.0001)
    assert np.max(np.abs(measure.tie(edges))) < 1e-20
    assert np.max(np.abs(measure.tie(edges, 1 / (F_OUT * 1.0001)))) < 1e-20


def test_tie_follows_the_phase():
    beta = 0.02
    edges = clock(beta=beta, angle=0.0, periods=8)
    expected = -beta / (2 * np.pi * F_OUT) * np.sin(2 * np.pi * F_REF * edges)
    assert measure.tie(edges, 1 / F_OUT) == pytest.approx(expected, abs=1e-3 * PS)


def test_tie_with_a_given_period_keeps_the_ramp():
    edges = clock(f_out=F_OUT * 1.001)
    ramp = measure.tie(edges, 1 / F_OUT)
    assert ramp[-1] - ramp[0] == pytest.approx(edges[-1] - (edges.size - 1) / F_OUT, rel=1e-6)
    assert ramp[-1] < ramp[0]


@pytest.mark.parametrize("edges, period", [([0, 1e-9], None), ([0, 2e-9, 1e-9], None), ([0, 1e-9, np.nan], None),
                                           ([0, 1e-9, 2e-9], 0), ([0, 1e-9, 2e-9], "x")])
def test_tie_refuses_bad_input(edges, period):
    with pytest.raises(MeasurementError):
        measure.tie(edges, period)


@pytest.mark.parametrize("dbc", [-32.0, -40.0, -55.0])
@pytest.mark.parametrize("angle", [0.0, 1.1, np.pi / 2])
def test_spur_of_a_tone_on_a_ramp(dbc, angle):
    beta = 2 * 10 ** (dbc / 20)
    edges = 0.37e-9 + clock(f_out=F_OUT * 1.0002, beta=beta, angle=angle)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(dbc, abs=0.5)


def test_spur_reads_half_the_tone_six_db_lower():
    strong = measure.spur_dbc(clock(beta=0.04), F_REF)
    weak = measure.spur_dbc(clock(beta=0.02), F_REF)
    assert strong - weak == pytest.approx(20 * np.log10(2), abs=0.1)


def test_spur_of_a_ramp_alone():
    assert measure.spur_dbc(clock(f_out=F_OUT * 1.0003), F_REF) < -80


def test_spur_of_a_tone_with_harmonics():
    edges = clock(beta=0.02, angle=0.7)
    edges += clock(beta=0.03, f_tone=2 * F_REF)[: edges.size] - clock()[: edges.size]
    edges += clock(beta=0.01, f_tone=5 * F_REF)[: edges.size] - clock()[: edges.size]
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(0.01), abs=0.1)


def test_spur_ignores_other_tones():
    assert measure.spur_dbc(clock(beta=0.05, f_tone=2 * F_REF), F_REF) < -80
    assert measure.spur_dbc(clock(beta=0.05, f_tone=3 * F_REF, periods=7), F_REF) < -80


@pytest.mark.parametrize("edges", [clock(periods=0.9), clock()[::8], np.r_[clock(), np.nan],
                                   clock()[::-1], clock()[:2]])
def test_spur_refuses_bad_input(edges):
    with pytest.raises(MeasurementError):
        measure.spur_dbc(edges, F_REF)


REF_EDGES = np.arange(12) / F_REF


@pytest.mark.parametrize("lag", [5 * PS, -5 * PS, 0.0])
def test_static_phase_error_sign(lag):
    assert measure.static_phase_error(REF_EDGES, REF_EDGES + lag) == pytest.approx(lag, abs=1e-6 * PS)


@pytest.mark.parametrize("offsets", [[3 * PS, 11 * PS], [11 * PS, 3 * PS], [-11 * PS, -3 * PS]])
def test_static_phase_error_is_the_mean(offsets):
    ckv = REF_EDGES + np.resize(offsets, REF_EDGES.size)
    assert measure.static_phase_error(REF_EDGES, ckv) == pytest.approx(np.mean(offsets), abs=1e-6 * PS)


def test_static_phase_error_leaves_out_edges_beyond_the_record():
    ckv = np.r_[REF_EDGES[0] - 3 / F_REF, REF_EDGES + 2 * PS, REF_EDGES[-1] + 2 / F_REF]
    assert measure.static_phase_error(REF_EDGES, ckv) == pytest.approx(2 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("ref, ckv", [(REF_EDGES[:1], REF_EDGES), (REF_EDGES, []),
                                      (REF_EDGES, REF_EDGES[-1] + np.array([1, 2]) / F_REF),
                                      (REF_EDGES[::-1], REF_EDGES), (REF_EDGES, [np.nan])])
def test_static_phase_error_refuses_bad_input(ref, ckv):
    with pytest.raises(MeasurementError):
        measure.static_phase_error(ref, ckv)


def locked_dco(cycles=10, ratio=24, jitter=1 * PS):
    """DCO edges with one edge beside every REF edge, alternately just before and just after it."""
    edges = np.arange(-2, cycles * ratio + 3) / (ratio * F_REF)
    return edges + jitter * (-1.0) ** np.arange(edges.size)


def test_count_of_a_locked_dco():
    ref = np.arange(11) / F_REF
    assert measure.count_errors(locked_dco(), ref, 24) == 0
    assert measure.count_errors(locked_dco(), ref, 12) == 10


@pytest.mark.parametrize("cycle", [0, 4, 9])
def test_count_finds_a_lost_and_an_extra_edge(cycle):
    ref = np.arange(11) / F_REF
    dco = locked_dco()
    middle = 2 + cycle * 24 + 12
    assert measure.count_errors(np.delete(dco, middle), ref, 24) == 1
    extra = np.sort(np.r_[dco, (dco[middle] + dco[middle + 1]) / 2])
    assert measure.count_errors(extra, ref, 24) == 1


def test_count_of_a_dco_that_stops():
    ref = np.arange(11) / F_REF
    dco = locked_dco()
    assert measure.count_errors(dco[dco < 6.5 / F_REF], ref, 24) == 4


@pytest.mark.parametrize("dco, ref, ratio", [(locked_dco(), np.arange(11) / F_REF, 0),
                                             (locked_dco(), np.arange(11) / F_REF, 23.5),
                                             (locked_dco(), np.arange(11) / F_REF, "24"),
                                             (locked_dco(), [0.0], 24),
                                             (locked_dco()[::-1], np.arange(11) / F_REF, 24)])
def test_count_refuses_bad_input(dco, ref, ratio):
    with pytest.raises(MeasurementError):
        measure.count_errors(dco, ref, ratio)


# LOOP RESPONSE

STEP_INDEX = 6


def stepped(step, bandwidth=8e6, baseline=2 * PS, samples=12):
    """Phase error a cycle around a step, pulled back exponentially after 1.5 cycles."""
    index = np.arange(samples)
    delay = np.clip(index - STEP_INDEX - 1.5, 0, None)
    pulled = np.exp(-2 * np.pi * bandwidth * delay / F_REF)
    return baseline + np.where(index >= STEP_INDEX, step * pulled, 0.0)


def test_correction_share_is_about_a_quarter():
    assert 0.2 < measure.CORRECTION_SHARE < 0.3


@pytest.mark.parametrize("step", [20 * PS, -20 * PS])
def test_correction_of_a_step_of_either_sign(step):
    assert measure.correction_ok(stepped(step), STEP_INDEX, step)
    assert not measure.correction_ok(stepped(step, bandwidth=1e6), STEP_INDEX, step)
    growing = stepped(step, bandwidth=-8e6)
    assert not measure.correction_ok(growing, STEP_INDEX, step)


@pytest.mark.parametrize("step", [20 * PS, -20 * PS])
def test_correction_share_boundary(step):
    errors = np.r_[np.zeros(STEP_INDEX), np.full(6, step)]
    errors[-1] = step * (1 - measure.CORRECTION_SHARE * 1.05)
    assert measure.correction_ok(errors, STEP_INDEX, step)
    errors[-1] = step * (1 - measure.CORRECTION_SHARE * 0.95)
    assert not measure.correction_ok(errors, STEP_INDEX, step)


def test_correction_refuses_a_step_that_did_not_show():
    errors = stepped(20 * PS)
    with pytest.raises(MeasurementError):
        measure.correction_ok(errors, STEP_INDEX, -20 * PS)
    with pytest.raises(MeasurementError):
        measure.correction_ok(stepped(0.0), STEP_INDEX, 20 * PS)


@pytest.mark.parametrize("errors, index, step", [(stepped(20 * PS)[:11], STEP_INDEX, 20 * PS),
                                                 (stepped(20 * PS), 0, 20 * PS),
                                                 (stepped(20 * PS), 2.5, 20 * PS),
                                                 (stepped(20 * PS), STEP_INDEX, 0.0),
                                                 (np.r_[stepped(20 * PS)[:-1], np.nan], STEP_INDEX, 20 * PS)])
def test_correction_refuses_bad_input(errors, index, step):
    with pytest.raises(MeasurementError):
        measure.correction_ok(errors, index, step)


# PHASE A CYCLE

def test_cycle_phases_sign_and_size():
    ref = np.arange(6) * 4e-9
    lag = measure.cycle_phases(ref, ref + np.array([3, 3, 3, -5, -5, -5]) * 1e-12)
    assert lag == pytest.approx(np.array([3, 3, 3, -5, -5, -5]) * 1e-12, abs=1e-16)


def test_cycle_phases_picks_nearest_edge_either_side():
    ref = np.array([4e-9, 8e-9])
    ckv = np.array([3.99e-9, 8.02e-9, 12e-9])
    assert measure.cycle_phases(ref, ckv) == pytest.approx([-10e-12, 20e-12], abs=1e-16)


def test_cycle_phases_without_a_near_edge_fails():
    ref = np.array([4e-9, 8e-9, 12e-9])
    ckv = np.array([4e-9, 8e-9, 14e-9])
    with pytest.raises(measure.MeasurementError):
        measure.cycle_phases(ref, ckv)


def test_cycle_phases_garbled_input_fails():
    with pytest.raises(measure.MeasurementError):
        measure.cycle_phases([], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.cycle_phases([1e-9, np.nan], [1e-9, 2e-9])


# CLOCK FREQUENCY

def test_frequency_of_a_sampled_sine():
    t = np.arange(0, 3e-9, 1 * PS)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 6e9 * t + 0.4)
    edges = measure.crossings(t, v, 0.35, "rise")
    assert measure.clock_frequency(edges) == pytest.approx(6e9, rel=1e-4)


def test_frequency_counts_whole_periods_from_first_to_last_edge():
    edges = 0.2e-9 + np.arange(9) * 125 * PS
    assert measure.clock_frequency(edges) == pytest.approx(8e9)
    assert measure.clock_frequency(edges[::2]) == pytest.approx(4e9)
    shaken = edges + np.r_[0, 7, -9, 4, -3, 8, -6, 5, 0] * PS
    assert measure.clock_frequency(shaken) == pytest.approx(8e9)


def test_frequency_minimum_edges():
    edges = np.arange(3) * 100 * PS
    assert measure.clock_frequency(edges, minimum=3) == pytest.approx(10e9)
    with pytest.raises(MeasurementError):
        measure.clock_frequency(edges, minimum=4)


@pytest.mark.parametrize("edges, minimum", [([1e-9], 2), ([2e-9, 1e-9, 3e-9], 2), ([0, 1e-9, 1e-9], 2),
                                            ([0, np.nan, 2e-9], 2), ([], 2), ([0, 1e-9], 1), ([0, 1e-9], 2.5)])
def test_frequency_refuses_bad_input(edges, minimum):
    with pytest.raises(MeasurementError):
        measure.clock_frequency(edges, minimum)


# DCO BANDS

def test_band_overlap_shares():
    fine0 = np.array([10.0, 9.0, 8.0]) * 1e9
    fine63 = np.array([8.5, 7.6, 8.2 - 1.2]) * 1e9
    assert measure.band_overlaps(fine0, fine63) == pytest.approx([0.5 / 1.5, 0.4 / 1.4])


def test_band_gap_is_negative():
    shares = measure.band_overlaps([10e9, 8e9], [9e9, 7e9])
    assert shares == pytest.approx([-1.0])


@pytest.mark.parametrize("fine0, fine63, wider", [([10e9, 9e9], [8e9, 8.5e9], 2e9),
                                                  ([10e9, 9.8e9], [9.5e9, 8e9], 1.8e9)])
def test_band_overlap_takes_the_wider_range_in_either_order(fine0, fine63, wider):
    share = measure.band_overlaps(fine0, fine63)
    assert share == pytest.approx([(fine0[1] - fine63[0]) / wider])


@pytest.mark.parametrize("fine0, fine63", [([10e9, 9e9], [8e9, 9e9]), ([9e9, 10e9], [8e9, 9e9]),
                                           ([10e9, 9e9], [8e9]), ([10e9], [8e9]), ([10e9, np.nan], [8e9, 7e9]),
                                           ([10e9, 10e9], [8e9, 7e9])])
def test_band_overlap_refuses_bad_input(fine0, fine63):
    with pytest.raises(MeasurementError):
        measure.band_overlaps(fine0, fine63)


# DIVIDER COUNTS

INPUT_PERIOD = 1 / 24e9


def test_periods_between_divider_edges():
    edges = 3 * PS + np.cumsum([0, 28, 14, 26]) * INPUT_PERIOD
    assert measure.periods_between(edges, INPUT_PERIOD) == pytest.approx([28, 14, 26])
    assert measure.periods_between(edges, 2 * INPUT_PERIOD) == pytest.approx([14, 7, 13])


@pytest.mark.parametrize("edges, period", [([0.0], INPUT_PERIOD), ([1e-9, 0.0], INPUT_PERIOD),
                                           ([0.0, 1e-9], 0.0), ([0.0, 1e-9], -INPUT_PERIOD),
                                           ([0.0, np.nan], INPUT_PERIOD)])
def test_periods_between_refuses_bad_input(edges, period):
    with pytest.raises(MeasurementError):
        measure.periods_between(edges, period)


def test_edge_count_in_a_window():
    period = 2 * INPUT_PERIOD
    edges = 5 * PS + np.arange(40) * period
    found, expected = measure.edge_count(edges, edges[3], edges[17], period)
    assert (found, expected) == (15, pytest.approx(14))
    assert measure.edge_count(edges, edges[3], edges[17], 2 * period).expected == pytest.approx(7)
    assert measure.edge_count(edges, edges[3] + 1 * PS, edges[17] - 1 * PS, period).found == 13
    assert measure.edge_count(np.delete(edges, 10), edges[3], edges[17], period).found == 14
    assert measure.edge_count([], 0.0, 1e-9, period).found == 0


@pytest.mark.parametrize("edges, start, stop, period", [([0.0, 1e-10], 1e-9, 1e-9, INPUT_PERIOD),
                                                        ([0.0, 1e-10], 1e-9, 0.0, INPUT_PERIOD),
                                                        ([0.0, 1e-10], 0.0, 1e-9, 0.0),
                                                        ([1e-10, 0.0], 0.0, 1e-9, INPUT_PERIOD),
                                                        ([0.0, 1e-10], np.nan, 1e-9, INPUT_PERIOD)])
def test_edge_count_refuses_bad_input(edges, start, stop, period):
    with pytest.raises(MeasurementError):
        measure.edge_count(edges, start, stop, period)


VDD = 0.7
SETTLE = 25 * PS


def pulse(rise=100 * PS, fall=300 * PS, stop=500 * PS):
    t = np.arange(0, stop + 0.5 * PS, 1 * PS)
    v = np.where((t >= rise) & (t < fall), VDD, 0.0)
    return t, v


def dip(t, v, at, level):
    v = v.copy()
    v[np.abs(t - at) < 3 * PS] = level
    return v


def test_runt_of_a_clean_pulse_is_zero():
    t, v = pulse()
    runt = measure.worst_runt(t, v, [99.5 * PS], [299.5 * PS], VDD, SETTLE)
    assert runt.departure_v == pytest.approx(0)


@pytest.mark.parametrize("first, second", [(0.45, 0.1), (0.1, 0.45)])
def test_runt_picks_the_worst_in_either_order(first, second):
    t, v = pulse()
    v = dip(t, v, 200 * PS, VDD - first)
    v = dip(t, v, 400 * PS, second)
    runt = measure.worst_runt(t, v, [99.5 * PS], [299.5 * PS], VDD, SETTLE)
    assert runt.departure_v == pytest.approx(max(first, second))
    if first > second:
        assert (runt.level_v, runt.start_s, runt.end_s) == pytest.approx((VDD - first, 99.5 * PS, 299.5 * PS))
    else:
        assert (runt.level_v, runt.start_s, runt.end_s) == pytest.approx((second, 299.5 * PS, 500 * PS))


def test_runt_leaves_out_the_settling_time():
    t, v = pulse()
    runt = measure.worst_runt(t, dip(t, v, 110 * PS, 0.2), [99.5 * PS], [299.5 * PS], VDD, SETTLE)
    assert runt.departure_v == pytest.approx(0)
    runt = measure.worst_runt(t, dip(t, v, 130 * PS, 0.2), [99.5 * PS], [299.5 * PS], VDD, SETTLE)
    assert runt.departure_v == pytest.approx(VDD - 0.2)


@pytest.mark.parametrize("rises, falls", [([99.5 * PS, 199.5 * PS], [299.5 * PS]), ([], []),
                                          ([99.5 * PS], [np.nan]), ([499.9 * PS], [])])
def test_runt_refuses_bad_edges(rises, falls):
    t, v = pulse()
    with pytest.raises(MeasurementError):
        measure.worst_runt(t, v, rises, falls, VDD, SETTLE)


def test_runt_refuses_bad_records():
    t, v = pulse()
    with pytest.raises(MeasurementError):
        measure.worst_runt(t, v[:-1], [99.5 * PS], [299.5 * PS], VDD, SETTLE)
    with pytest.raises(MeasurementError):
        measure.worst_runt(t[::-1], v, [99.5 * PS], [299.5 * PS], VDD, SETTLE)
    with pytest.raises(MeasurementError):
        measure.worst_runt(t, v, [99.5 * PS], [299.5 * PS], VDD, -SETTLE)


# DUTY CYCLE

def clock_edges(duty, periods=6, period=166.7 * PS, start=10 * PS):
    rises = start + period * np.arange(periods + 1)
    return rises, rises[:-1] + duty * period


def test_duty_of_a_clock_from_its_crossings():
    t = np.linspace(0, 1e-9, 20001)
    v = 0.7 * ((t % 250e-12) < 100e-12)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert measure.duty_cycle(rises, falls, 0, 1e-9) == pytest.approx(0.4, abs=1e-3)


def test_cycle_duties_of_a_steady_clock():
    rises, falls = clock_edges(0.4)
    starts, duties = measure.cycle_duties(rises, falls)
    assert starts == pytest.approx(rises[:-1])
    assert duties == pytest.approx(np.full(6, 0.4))


def test_swapped_edges_give_the_complement():
    rises, falls = clock_edges(0.4)
    assert measure.duty_cycle(falls, rises[1:], 0, 1e-9) == pytest.approx(0.6)


def test_duty_over_a_window_weights_by_period():
    rises = np.array([0.0, 100.0, 300.0, 400.0]) * PS
    falls = np.array([50.0, 250.0, 390.0]) * PS
    assert measure.duty_cycle(rises, falls, 0, 1e-9) == pytest.approx((50 + 150 + 90) / 400)
    assert measure.duty_cycle(rises, falls, 100 * PS, 300 * PS) == pytest.approx(0.75)


def test_duty_ignores_a_fall_outside_the_cycles():
    rises, falls = clock_edges(0.45, periods=3)
    falls = np.r_[rises[0] - 50 * PS, falls, rises[-1] + 50 * PS]
    assert measure.duty_cycle(rises, falls, 0, 1e-9) == pytest.approx(0.45)


@pytest.mark.parametrize("rises, falls", [
    ([0.0, 100e-12, 200e-12], [50e-12, 60e-12, 150e-12]),
    ([0.0, 100e-12, 200e-12], [150e-12]),
    ([0.0], [50e-12]),
    ([0.0, 100e-12, np.nan], [50e-12, 150e-12]),
    ([100e-12, 0.0, 200e-12], [50e-12, 150e-12]),
    ("garbled", [50e-12]),
])
def test_cycle_duties_refuse_garbled_edges(rises, falls):
    with pytest.raises(MeasurementError):
        measure.cycle_duties(rises, falls)


def test_duty_window_without_a_whole_cycle_fails():
    rises, falls = clock_edges(0.5)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(rises, falls, 2e-9, 3e-9)


@pytest.mark.parametrize("duties, worst", [
    ([0.49, 0.515, 0.50], 0.515),
    ([0.515, 0.49, 0.50], 0.515),
    ([0.51, 0.48, 0.50], 0.48),
    ([0.48, 0.51, 0.50], 0.48),
    ([0.505], 0.505),
])
def test_worst_duty_keeps_its_sign(duties, worst):
    assert measure.worst_duty(duties) == pytest.approx(worst)


@pytest.mark.parametrize("duties", [[], [0.5, np.nan], ["half"], [[0.5, 0.5]]])
def test_worst_duty_refuses_bad_input(duties):
    with pytest.raises(MeasurementError):
        measure.worst_duty(duties)


def test_settled_after_the_last_excursion():
    duties = [0.40, 0.45, 0.52, 0.497, 0.503, 0.50, 0.501]
    assert measure.settled_after(duties, 0.005) == 3
    assert measure.settled_after(duties, 0.03) == 2
    assert measure.settled_after([0.5, 0.5, 0.5], 0.001) == 0


def test_settled_after_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.settled_after([0.5], 0.01)
    with pytest.raises(MeasurementError):
        measure.settled_after([0.5, 0.5], 0)
    with pytest.raises(MeasurementError):
        measure.settled_after([0.5, np.inf], 0.01)


def test_cycles_outside_a_band():
    assert measure.cycles_outside([0.3, 0.53, 0.49, 0.51], 0.475, 0.525) == 2
    assert measure.cycles_outside([0.49, 0.51], 0.475, 0.525) == 0
    assert measure.cycles_outside([0.49, 0.6, 0.51, 0.50], 0.475, 0.525) == 2


def test_cycles_outside_fail_when_the_record_ends_outside():
    with pytest.raises(MeasurementError):
        measure.cycles_outside([0.5, 0.5, 0.53], 0.475, 0.525)
    with pytest.raises(MeasurementError):
        measure.cycles_outside([0.5], 0.525, 0.475)
    with pytest.raises(MeasurementError):
        measure.cycles_outside([], 0.475, 0.525)


# RETIME

CLOCK = 1e-9 + np.arange(30) * 100 * PS


def sweep(offsets, flip, delay=12 * PS):
    """Data steps a few clock edges apart and the outputs a flop with the given flip point makes."""
    base = CLOCK[2:-2:2][: len(offsets)]
    data = base + np.asarray(offsets)
    taken = np.where(np.asarray(offsets) < flip, base, base + 100 * PS)
    return data, taken + delay


@pytest.mark.parametrize("flip, expected", [(3 * PS, 3 * PS), (-4 * PS, -5 * PS)])
@pytest.mark.parametrize("direction", [1, -1])
def test_flip_point_of_a_sweep_in_either_order(flip, expected, direction):
    offsets = np.arange(-10, 11, 2)[::direction] * PS
    data, outputs = sweep(offsets, flip)
    assert measure.flip_point(CLOCK, data, outputs) == pytest.approx(expected, abs=1e-6 * PS)


def test_flip_point_refuses_an_unclean_sweep():
    offsets = np.arange(-10, 11, 2) * PS
    data, outputs = sweep(offsets, 3 * PS)
    outputs[1] += 100 * PS
    with pytest.raises(MeasurementError):
        measure.flip_point(CLOCK, data, outputs)
    with pytest.raises(MeasurementError):
        measure.flip_point(CLOCK, *sweep(offsets, 20 * PS))
    outputs[1] += 100 * PS
    with pytest.raises(MeasurementError):
        measure.flip_point(CLOCK, data, outputs)


@pytest.mark.parametrize("clock, trim", [(CLOCK, 1), (CLOCK[::-1], 0), (CLOCK[:1], 0)])
def test_flip_point_refuses_bad_input(clock, trim):
    data, outputs = sweep(np.arange(-10, 11, 2) * PS, 3 * PS)
    with pytest.raises(MeasurementError):
        measure.flip_point(clock, data, outputs[: outputs.size - trim])


EDGE = CLOCK[10]


def test_retime_margins_of_one_edge():
    margins = measure.retime_margins(CLOCK, EDGE + 30 * PS, EDGE + 112 * PS, [5 * PS])
    assert margins == pytest.approx((75 * PS, 25 * PS, 12 * PS))
    margins = measure.retime_margins(CLOCK, EDGE + 30 * PS, EDGE + 112 * PS, [-5 * PS])
    assert margins == pytest.approx((65 * PS, 35 * PS, 12 * PS))
    margins = measure.retime_margins(CLOCK[::2], EDGE + 30 * PS, EDGE + 212 * PS, [5 * PS])
    assert margins == pytest.approx((175 * PS, 25 * PS, 12 * PS))


@pytest.mark.parametrize("flips", [[5 * PS, -5 * PS], [-5 * PS, 5 * PS]])
def test_retime_margins_take_the_worst_flip_in_either_order(flips):
    margins = measure.retime_margins(CLOCK, EDGE + 30 * PS, EDGE + 112 * PS, flips)
    assert margins == pytest.approx((65 * PS, 25 * PS, 12 * PS))


@pytest.mark.parametrize("output", [EDGE + 12 * PS, EDGE + 212 * PS, CLOCK[11]])
def test_retime_margins_refuse_an_output_on_another_edge(output):
    with pytest.raises(MeasurementError):
        measure.retime_margins(CLOCK, EDGE + 30 * PS, output, [5 * PS])


@pytest.mark.parametrize("clock, data, flips", [(CLOCK, CLOCK[-1] + 30 * PS, [5 * PS]),
                                                (CLOCK, CLOCK[0] - 30 * PS, [5 * PS]),
                                                (CLOCK, EDGE + 30 * PS, []),
                                                (CLOCK, EDGE + 30 * PS, [np.nan]),
                                                (CLOCK, np.nan, [5 * PS]),
                                                (CLOCK[::-1], EDGE + 30 * PS, [5 * PS])])
def test_retime_margins_refuse_bad_input(clock, data, flips):
    with pytest.raises(MeasurementError):
        measure.retime_margins(clock, data, EDGE + 112 * PS, flips)


# PHASE DRIFT

def test_phase_drift_of_a_ramp():
    ramp = np.array([0.0, 1.3, 3.9, 6.4, 8.7, 11.0]) * PS
    slope = np.polyfit(np.arange(6), ramp, 1)[0]
    assert measure.phase_drift(ramp) == pytest.approx(5 * slope)
    assert measure.phase_drift(ramp) == pytest.approx(measure.phase_drift(-ramp))
    assert measure.phase_drift(ramp) > 10 * PS


def test_phase_drift_of_a_steady_offset_is_zero():
    assert measure.phase_drift(np.full(6, 20 * PS)) == pytest.approx(0, abs=1e-18)


def test_phase_drift_ignores_dither():
    dither = np.array([1, -1, 1, -1, 1, -1]) * 1.5 * PS
    assert measure.phase_drift(dither) < 2 * PS


def test_phase_drift_garbled_input_fails():
    with pytest.raises(MeasurementError):
        measure.phase_drift([1e-12, 2e-12])
    with pytest.raises(MeasurementError):
        measure.phase_drift([1e-12, np.nan, 2e-12])


# SUPPLY POWER

def test_mean_power_of_a_square_current():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t % 1e-9) < 0.5e-9, 2e-3, 0.0)
    assert measure.mean_power(t, current, 0.7, 0, 4e-9) == pytest.approx(0.7e-3, rel=2e-3)
    assert measure.mean_power(t, current, 0.7, 0, 0.5e-9) == pytest.approx(1.4e-3, rel=2e-3)


def test_mean_power_window_outside_the_record_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.mean_power(t, np.ones(11), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(MeasurementError):
        measure.mean_power(t, np.ones(10), 0.7, 0, 1e-9)
    with pytest.raises(MeasurementError):
        measure.mean_power(t, np.ones(11), 0.7, 0.6e-9, 0.4e-9)


# TDC RINGS

STAGES = 15
SLOW_DELAYS = 20 * PS + np.array([0.0, 1.5, -0.5, 2.0, 0.0, -1.0, 3.0, 0.5, 0.0, -2.0, 1.0, 0.0, 0.5, -1.5, 4.0]) * PS
FAST_DELAYS = SLOW_DELAYS - 3 * PS - np.array([0.0, 0.2, 0.0, -0.3, 0.1, 0.0, 0.6, 0.0, 0.0, -0.2, 0.0, 0.4, 0.0, 0.0,
                                                -0.5]) * PS


def ring_rises(delays, cycles=4, start=0.1e-9, first_cycle=None):
    """Rising edges by node of a free-running ring, position k taking delays[k] from node order[k] to the next."""
    order = measure.rising_order(len(delays))
    steps = np.tile(delays, cycles)
    if first_cycle is not None:
        steps[: len(delays)] = first_cycle
    times = start + np.r_[0.0, np.cumsum(steps)]
    rises = {int(node): [] for node in order}
    for index, time in enumerate(times):
        rises[int(order[index % len(delays)])].append(time)
    return {node: np.array(edges) for node, edges in rises.items()}


def test_rising_order():
    assert measure.rising_order(5).tolist() == [0, 2, 4, 1, 3]
    assert measure.rising_order().tolist() == [0, 2, 4, 6, 8, 10, 12, 14, 1, 3, 5, 7, 9, 11, 13]
    with pytest.raises(MeasurementError):
        measure.rising_order(14)


def test_ring_period_over_whole_cycles():
    period = SLOW_DELAYS.sum()
    edges = ring_rises(SLOW_DELAYS, cycles=3)[0]
    assert measure.ring_period(edges) == pytest.approx(period, rel=1e-12)
    assert measure.ring_period([0.0, 100 * PS, 212 * PS, 300 * PS]) == pytest.approx(100 * PS)
    assert measure.ring_period(np.arange(3) * 33 * PS) == pytest.approx(33 * PS)


@pytest.mark.parametrize("edges", [[0.0, 100 * PS], [0.0, 200 * PS, 100 * PS], [0.0, np.nan, 200 * PS], [], "x"])
def test_ring_period_refuses_bad_input(edges):
    with pytest.raises(MeasurementError):
        measure.ring_period(edges)


def test_local_steps_of_uneven_rings():
    steps = measure.local_steps(ring_rises(SLOW_DELAYS), ring_rises(FAST_DELAYS, cycles=5))
    assert steps == pytest.approx(SLOW_DELAYS - FAST_DELAYS, abs=1e-6 * PS)
    assert np.mean(steps) * STAGES == pytest.approx(SLOW_DELAYS.sum() - FAST_DELAYS.sum())


def test_local_steps_take_lists_by_node():
    slow = ring_rises(SLOW_DELAYS)
    fast = ring_rises(FAST_DELAYS)
    steps = measure.local_steps([slow[node] for node in range(STAGES)], tuple(fast[node] for node in range(STAGES)))
    assert steps == pytest.approx(SLOW_DELAYS - FAST_DELAYS, abs=1e-6 * PS)


def test_local_steps_of_a_small_ring():
    slow = np.array([10.0, 14.0, 9.0]) * PS
    fast = np.array([8.0, 9.0, 8.5]) * PS
    steps = measure.local_steps(ring_rises(slow), ring_rises(fast), stages=3)
    assert steps == pytest.approx([2 * PS, 5 * PS, 0.5 * PS], abs=1e-6 * PS)


def test_local_steps_leave_out_the_start():
    slow = ring_rises(SLOW_DELAYS, first_cycle=2 * SLOW_DELAYS)
    fast = ring_rises(FAST_DELAYS, cycles=8)
    settled = slow[0][1]
    steps = measure.local_steps(slow, fast, start=settled)
    assert steps == pytest.approx(SLOW_DELAYS - FAST_DELAYS, abs=1e-6 * PS)
    assert measure.local_steps(slow, fast)[0] > steps[0] + 4 * PS


def test_local_steps_refuse_a_swapped_node_order():
    slow = ring_rises(SLOW_DELAYS)
    slow[2], slow[4] = slow[4], slow[2]
    with pytest.raises(MeasurementError, match="order"):
        measure.local_steps(slow, ring_rises(FAST_DELAYS))
    with pytest.raises(MeasurementError, match="order"):
        measure.local_steps(ring_rises(SLOW_DELAYS), [ring_rises(FAST_DELAYS)[node] for node in range(STAGES)][::-1])


def without(rises, node):
    return {key: value for key, value in rises.items() if key != node}


@pytest.mark.parametrize("slow, stages", [
    (without(ring_rises(SLOW_DELAYS), 7), STAGES),
    ({**ring_rises(SLOW_DELAYS), 15: np.array([1e-9, 2e-9])}, STAGES),
    ({**ring_rises(SLOW_DELAYS), "0": np.array([1e-9, 2e-9])}, STAGES),
    ([ring_rises(SLOW_DELAYS)[node] for node in range(14)], STAGES),
    ({node: edges[:1] for node, edges in ring_rises(SLOW_DELAYS).items()}, STAGES),
    ({**ring_rises(SLOW_DELAYS), 3: np.array([np.nan, 1e-9])}, STAGES),
    ({**ring_rises(SLOW_DELAYS), 3: ring_rises(SLOW_DELAYS)[3][::-1]}, STAGES),
    ({**ring_rises(SLOW_DELAYS), 5: 1e-9}, STAGES),
    (ring_rises(SLOW_DELAYS), 14),
    (np.zeros(15), STAGES),
    ("edges", STAGES),
])
def test_local_steps_refuse_bad_input(slow, stages):
    with pytest.raises(MeasurementError):
        measure.local_steps(slow, ring_rises(FAST_DELAYS), stages=stages)


def test_local_steps_refuse_too_few_edges_after_the_start():
    slow = ring_rises(SLOW_DELAYS, cycles=2)
    with pytest.raises(MeasurementError, match="at least 2"):
        measure.local_steps(slow, ring_rises(FAST_DELAYS), start=slow[0][1])


def stopped_ring(position, stages=STAGES, vdd=VDD):
    """Node voltages of a ring stopped position steps after node 0 rose.

    Each node ramps linearly over the inverter delay on either side of its vdd/2 crossing, so the node
    before the edge is past half-way and the edge node short of it.
    """
    delays = 2 * position
    volts = []
    for node in range(stages):
        rise = node if node % 2 == 0 else node + stages
        since = (delays - rise) % (2 * stages)
        if since < 1:
            share = (since + 1) / 2
        elif since < stages - 1:
            share = 1.0
        elif since < stages + 1:
            share = 1 - (since - stages + 1) / 2
        elif since < 2 * stages - 1:
            share = 0.0
        else:
            share = (since - 2 * stages + 1) / 2
        volts.append(share * vdd)
    return np.array(volts)


@pytest.mark.parametrize("position", [0.0, 0.05, 0.3, 1.0, 1.49, 3.7, 7.25, 7.5, 7.8, 11.0, 13.9, 14.5, 14.99])
def test_held_position_of_a_half_switched_ring(position):
    volts = stopped_ring(position)
    assert measure.held_position(volts, VDD) == pytest.approx(position, abs=1e-9)
    assert measure.held_position(stopped_ring(position, vdd=0.77), 0.77) == pytest.approx(position, abs=1e-9)


def test_held_position_moves_half_a_step_an_inverter():
    levels = np.arange(STAGES) % 2
    for delay in range(2 * STAGES):
        expected = (STAGES - 0.5 + delay / 2) % STAGES
        assert measure.held_position(levels * VDD, VDD) == pytest.approx(expected)
        levels[delay % STAGES] ^= 1


def test_held_position_of_a_small_ring():
    assert measure.held_position(stopped_ring(1.2, stages=5), VDD, stages=5) == pytest.approx(1.2)
    assert measure.held_position([0, VDD, 0, VDD, 0], VDD, stages=5) == pytest.approx(4.5)


@pytest.mark.parametrize("volts, vdd", [
    (np.where(np.arange(STAGES) == 5, VDD - stopped_ring(3.2)[5], stopped_ring(3.2)), VDD),
    (np.where(np.arange(STAGES) == 9, VDD - stopped_ring(14.5)[9], stopped_ring(14.5)), VDD),
    (stopped_ring(3.2)[:14], VDD),
    (np.r_[stopped_ring(3.2)[:14], np.nan], VDD),
    (stopped_ring(3.2, vdd=1.0), VDD),
    (stopped_ring(3.2), 0.0),
    (stopped_ring(3.2) - 0.2, VDD),
])
def test_held_position_refuses_bad_input(volts, vdd):
    with pytest.raises(MeasurementError):
        measure.held_position(volts, vdd)


PERIOD_SLOW = 300 * PS
LSB = 3 * PS


@pytest.mark.parametrize("slow, fast, lead_positions", [(5.3, 4.9, 0.4), (4.9, 5.3, -0.4), (0.2, 14.6, 0.6),
                                                        (14.6, 0.2, -0.6), (8.0, 8.0, 0.0), (12.1, 5.0, -7.9 + 15)])
def test_held_lead_in_lsb(slow, fast, lead_positions):
    lead = measure.held_lead(stopped_ring(slow), stopped_ring(fast), VDD, PERIOD_SLOW, LSB)
    assert lead == pytest.approx(lead_positions * PERIOD_SLOW / STAGES / LSB, abs=1e-6)


def test_held_lead_scales_with_period_and_step():
    lead = measure.held_lead(stopped_ring(5.3), stopped_ring(4.9), VDD, PERIOD_SLOW, LSB)
    assert measure.held_lead(stopped_ring(5.3), stopped_ring(4.9), VDD, 2 * PERIOD_SLOW, LSB) == pytest.approx(2 * lead)
    assert measure.held_lead(stopped_ring(5.3), stopped_ring(4.9), VDD, PERIOD_SLOW, 2 * LSB) == pytest.approx(lead / 2)


@pytest.mark.parametrize("slow, period, step", [
    (np.where(np.arange(STAGES) == 9, VDD - stopped_ring(5.3)[9], stopped_ring(5.3)), PERIOD_SLOW, LSB),
    (stopped_ring(5.3), 0.0, LSB),
    (stopped_ring(5.3), PERIOD_SLOW, -LSB),
    (stopped_ring(5.3), np.nan, LSB),
])
def test_held_lead_refuses_bad_input(slow, period, step):
    with pytest.raises(MeasurementError):
        measure.held_lead(slow, stopped_ring(4.9), VDD, period, step)
    with pytest.raises(MeasurementError):
        measure.held_lead(stopped_ring(4.9), slow, VDD, period, step)


# MODEL AGAINST SETTLING RUN

def step_run(step, decay=0.7, offset=0.0, cycles=24, index=10):
    """Phase errors of a first-order loop: a static offset, then a step at index that decays by decay a cycle."""
    k = np.arange(cycles) - index
    return offset + np.where(k >= 0, step * decay ** np.clip(k, 0, None), 0.0)


@pytest.mark.parametrize("step", [20 * PS, -20 * PS])
def test_step_gap_known_answer(step):
    # 0.7^k - 0.5^k peaks at k = 2, 0.24 of the step
    gap = measure.step_response_gap(step_run(step, 0.7), step_run(step, 0.5), 10, step)
    assert gap == pytest.approx(24.0, abs=1e-9)
    assert measure.step_response_gap(step_run(step, 0.5), step_run(step, 0.7), 10, step) == pytest.approx(gap)


def test_step_gap_ignores_static_offsets_and_scales_with_the_step():
    same = measure.step_response_gap(step_run(20 * PS, offset=3 * PS), step_run(20 * PS, offset=-4 * PS), 10, 20 * PS)
    assert same == pytest.approx(0.0, abs=1e-9)
    half = measure.step_response_gap(step_run(20 * PS, 0.7), step_run(20 * PS, 0.5), 10, 40 * PS)
    assert half == pytest.approx(12.0, abs=1e-9)


def test_step_gap_reads_a_late_cycle_gap():
    late = step_run(20 * PS, 0.7)
    late[18] += 5 * PS
    assert measure.step_response_gap(late, step_run(20 * PS, 0.7), 10, 20 * PS) == pytest.approx(25.0, abs=1e-9)


@pytest.mark.parametrize("first, second, index, step", [
    (step_run(20 * PS), step_run(-20 * PS), 10, 20 * PS),
    (step_run(20 * PS), step_run(20 * PS), 10, -20 * PS),
    (step_run(20 * PS)[:21], step_run(20 * PS), 10, 20 * PS),
    (step_run(20 * PS), step_run(20 * PS), 4, 20 * PS),
    (step_run(20 * PS), step_run(20 * PS), 10, 0.0),
    (np.r_[step_run(20 * PS)[:-1], np.nan], step_run(20 * PS), 10, 20 * PS),
    ("garbled", step_run(20 * PS), 10, 20 * PS),
])
def test_step_gap_refuses_bad_input(first, second, index, step):
    with pytest.raises(MeasurementError):
        measure.step_response_gap(first, second, index, step)


# CROSSINGS WITH REARM

def glitched_wave():
    """Two rising edges at 1 and 3 ns; the fall at 2 ns is pushed back over the level once."""
    t = np.array([0.0, 0.9, 1.1, 1.9, 2.0, 2.05, 2.1, 2.3, 2.9, 3.1, 3.5]) * 1e-9
    v = np.array([0.0, 0.0, 0.7, 0.7, 0.34, 0.374, 0.30, 0.0, 0.0, 0.7, 0.7])
    return t, v


def test_rearm_drops_the_glitch_edge():
    t, v = glitched_wave()
    assert measure.crossings(t, v, 0.35).size == 3
    edges = measure.crossings(t, v, 0.35, rearm=0.21)
    assert edges == pytest.approx([1.0e-9, 3.0e-9], abs=1e-13)


def test_rearm_on_falling_edges():
    t, v = glitched_wave()
    flipped = 0.7 - v
    assert measure.crossings(t, flipped, 0.35, "fall").size == 3
    assert measure.crossings(t, flipped, 0.35, "fall", rearm=0.49) == pytest.approx([1.0e-9, 3.0e-9], abs=1e-13)


@pytest.mark.parametrize("edge, rearm", [("rise", 0.5), ("fall", 0.2), ("both", 0.2), ("rise", "low")])
def test_rearm_on_the_wrong_side_fails(edge, rearm):
    t, v = glitched_wave()
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.35, edge, rearm=rearm)


def test_rearm_counts_against_minimum():
    t, v = glitched_wave()
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.35, minimum=3, rearm=0.21)
