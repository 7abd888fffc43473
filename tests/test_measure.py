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


@pytest.mark.parametrize("order", [0, 1, 2])
@pytest.mark.parametrize("seed", [11, 12, 13])
def test_slope_of_shaped_noise(order, seed):
    codes = 5 + shaped(order, 8192, seed)
    assert measure.spectrum_slope(codes) == pytest.approx(20 * order, abs=1)


def test_slope_length():
    codes = shaped(1, 128, 3)
    assert np.isfinite(measure.spectrum_slope(codes))
    with pytest.raises(MeasurementError):
        measure.spectrum_slope(codes[:127])
    assert measure.SPECTRUM_MIN_CODES == 128


@pytest.mark.parametrize("held", [0.25, 1 / 3, 0.5, 0.125])
def test_slope_refuses_a_periodic_code(held):
    codes = np.diff(np.floor(np.arange(129) * held + 0.1))
    with pytest.raises(MeasurementError):
        measure.spectrum_slope(codes)


@pytest.mark.parametrize("codes", [np.full(256, 3.0), np.r_[shaped(1, 255, 1), np.nan], np.zeros((16, 16))])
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
