import numpy as np
import pytest

from model.loop import sampled_response
from rasvel import measure
from rasvel.measure import MeasurementError

T_REF = 4e-9
F_REF = 250e6


# OSCILLATOR CYCLES

def test_cycle_counts_of_a_constant_frequency():
    t = np.linspace(0, 100e-9, 1001)
    counts = measure.cycle_counts(t, np.full(t.size, 6e9), [10e-9, 50e-9])
    assert counts == pytest.approx([60.0, 300.0])


def test_cycle_counts_across_a_frequency_step():
    t = np.array([0.0, 10e-9, 10e-9 + 1e-15, 20e-9])
    f = np.array([3e9, 3e9, 6e9, 6e9])
    assert measure.cycle_counts(t, f, [20e-9])[0] == pytest.approx(90.0, rel=1e-6)


@pytest.mark.parametrize("times", [[-1e-9], [200e-9], [5e-9, 4e-9]])
def test_cycle_counts_outside_or_unordered_fails(times):
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError):
        measure.cycle_counts(t, np.full(t.size, 6e9), times)


def test_cycle_counts_garbled_waveform_fails():
    t = np.linspace(0, 100e-9, 11)
    f = np.full(t.size, 6e9)
    f[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.cycle_counts(t, f, [50e-9])
    with pytest.raises(MeasurementError):
        measure.cycle_counts(t[::-1], f, [50e-9])


# WINDOWED FREQUENCY AND SETTLING

def record(frequencies_hz):
    """REF edges and oscillator counts of an oscillator that holds each frequency for one reference cycle."""
    edges = np.arange(len(frequencies_hz) + 1) * T_REF
    counts = np.concatenate([[0.0], np.cumsum(np.asarray(frequencies_hz) * T_REF)])
    return edges, counts


def test_window_frequencies_average_the_window():
    edges, counts = record([6e9] * 40 + [7e9] * 40)
    ends, f = measure.window_frequencies(edges, counts, 32)
    assert ends[0] == pytest.approx(32 * T_REF)
    assert f[0] == pytest.approx(6e9)
    assert f[40 - 32 + 16] == pytest.approx(6.5e9)
    assert f[-1] == pytest.approx(7e9)


def test_window_frequencies_too_short_fails():
    edges, counts = record([6e9] * 31)
    with pytest.raises(MeasurementError):
        measure.window_frequencies(edges, counts, 32)
    with pytest.raises(MeasurementError):
        measure.window_frequencies(edges, counts[:-1], 8)


def settle_case(last_off=60):
    """6.0 GHz, a change to 7.0 GHz at cycle 10 reached at cycle 40, and a 100 ppm excursion of cycle last_off."""
    target = 7e9
    f = [6e9] * 10 + list(np.linspace(6e9, target, 30)) + [target] * 100
    if last_off is not None:
        f[last_off] = target * (1 + 100e-6 * 32)
    edges, counts = record(f)
    ends, windows = measure.window_frequencies(edges, counts, 32)
    return ends, windows, target, 10 * T_REF


def test_settling_time_known_answer():
    ends, windows, target, start = settle_case()
    # The excursion's window is the last outside 50 ppm; the window after it ends at edge 61 + 32.
    assert measure.settling_time(ends, windows, target, start) == pytest.approx((61 + 32 - 10) * T_REF)


def test_settling_time_wider_limit_is_shorter():
    ends, windows, target, start = settle_case()
    wide = measure.settling_time(ends, windows, target, start, limit_ppm=200.0)
    assert wide < measure.settling_time(ends, windows, target, start)
    assert wide == pytest.approx((40 + 32 - 10) * T_REF, abs=2 * T_REF)


def test_settling_time_stop_leaves_later_windows_out():
    clean = measure.settling_time(*settle_case(last_off=None))
    ends, windows, target, start = settle_case(last_off=120)
    assert measure.settling_time(ends, windows, target, start, stop=100 * T_REF) == pytest.approx(clean)
    assert clean < (61 + 32 - 10) * T_REF
    with pytest.raises(MeasurementError):
        measure.settling_time(ends, windows, target, start, stop=130 * T_REF)


def test_settling_time_not_settled_or_empty_fails():
    ends, windows, target, start = settle_case()
    with pytest.raises(MeasurementError):
        measure.settling_time(ends, windows, target * 2, start)
    with pytest.raises(MeasurementError):
        measure.settling_time(ends, windows, target, ends[-1] + T_REF)
    with pytest.raises(MeasurementError):
        measure.settling_time(ends, windows[:-1], target, start)


# CLOSED-LOOP RESPONSE

def sampled_step(kp, ki, gain, step, cycles=400, before=40):
    """Phase of the sampled loop of model/loop.py after a reference step, one sample a cycle.

    The word written 1.5 cycles after a sample holds for one cycle, so a cycle's phase change
    averages the words of the two samples before the last.
    """
    reference = np.where(np.arange(cycles) > before, step, 0.0)
    phase, words, total = np.zeros(cycles), np.zeros(cycles), 0.0
    for n in range(cycles):
        if n >= 1:
            phase[n] = phase[n - 1] + gain / 2 * ((words[n - 2] if n >= 2 else 0) + (words[n - 3] if n >= 3 else 0))
        error = reference[n] - phase[n]
        total += error
        words[n] = kp * error + ki * total
    return phase


GRID = np.arange(0.05e6, 40e6, 0.01e6)


@pytest.mark.parametrize("kp, ki", [(97 / 1024, 29 / 16384), (200 / 1024, 20 / 16384)])
def test_response_matches_the_sampled_loop(kp, ki):
    gain = 1.33
    phase = sampled_step(kp, ki, gain, 80e-12)
    magnitude = measure.closed_loop_response(phase, 40, 80e-12, T_REF, GRID, 300)
    bandwidth, peaking = measure.bandwidth_peaking(GRID, magnitude)
    expected = sampled_response(kp, ki, gain)
    assert bandwidth == pytest.approx(expected[0], rel=0.01)
    assert peaking == pytest.approx(expected[1], abs=0.05)


def test_response_factor_of_two_in_gain():
    kp, ki = 97 / 1024, 29 / 16384
    slow = measure.bandwidth_peaking(GRID, measure.closed_loop_response(sampled_step(kp, ki, 0.665, 80e-12), 40,
                                                                        80e-12, T_REF, GRID, 300))[0]
    fast = measure.bandwidth_peaking(GRID, measure.closed_loop_response(sampled_step(kp, ki, 1.33, 80e-12), 40,
                                                                        80e-12, T_REF, GRID, 300))[0]
    assert 1.6 < fast / slow < 2.4


def test_response_averages_steps():
    kp, ki, gain = 97 / 1024, 29 / 16384, 1.33
    first = sampled_step(kp, ki, gain, 80e-12)
    second = np.concatenate([first, first[-1] + sampled_step(kp, ki, gain, 80e-12)[41:]])
    magnitude = measure.closed_loop_response(second, [40, 399], 80e-12, T_REF, GRID, 300)
    assert measure.bandwidth_peaking(GRID, magnitude)[0] == pytest.approx(sampled_response(kp, ki, gain)[0], rel=0.01)
    with pytest.raises(MeasurementError):
        measure.closed_loop_response(second, [], 80e-12, T_REF, GRID, 300)
    with pytest.raises(MeasurementError):
        measure.closed_loop_response(second, [40, 600], 80e-12, T_REF, GRID, 300)


def test_response_after_an_earlier_transient():
    kp, ki, gain = 97 / 1024, 29 / 16384, 1.33
    tail = 3e-12 * np.exp(-np.arange(400) / 44.0)
    magnitude = measure.closed_loop_response(sampled_step(kp, ki, gain, 80e-12) + tail, 40, 80e-12, T_REF, GRID, 300)
    assert measure.bandwidth_peaking(GRID, magnitude)[0] == pytest.approx(sampled_response(kp, ki, gain)[0], rel=0.02)


def test_response_of_the_wrong_sign_or_place_fails():
    phase = sampled_step(97 / 1024, 29 / 16384, 1.33, 80e-12)
    with pytest.raises(MeasurementError):
        measure.closed_loop_response(phase, 40, -80e-12, T_REF, GRID, 300)
    with pytest.raises(MeasurementError):
        measure.closed_loop_response(phase, 40, 160e-12, T_REF, GRID, 300)
    with pytest.raises(MeasurementError):
        measure.closed_loop_response(phase, 200, 80e-12, T_REF, GRID, 300)
    with pytest.raises(MeasurementError):
        measure.closed_loop_response(phase, -1, 80e-12, T_REF, GRID, 300)


def test_response_garbled_fails():
    phase = sampled_step(97 / 1024, 29 / 16384, 1.33, 80e-12)
    phase[100] = np.inf
    with pytest.raises(MeasurementError):
        measure.closed_loop_response(phase, 40, 80e-12, T_REF, GRID, 300)


def test_bandwidth_of_a_first_order_sampled_loop():
    # y(n) = y(n-1) + a (x(n-1) - y(n-1)), whose -3 dB point is known in closed form
    a = 0.2
    y = np.zeros(300)
    for n in range(41, 300):
        y[n] = y[n - 1] + a * (1.0 - y[n - 1])
    magnitude = measure.closed_loop_response(y, 40, 1.0, T_REF, GRID, 250)
    cosine = 1 - a ** 2 / (2 * (1 - a))
    expected = np.arccos(cosine) / (2 * np.pi * T_REF)
    bandwidth, peaking = measure.bandwidth_peaking(GRID, magnitude)
    assert bandwidth == pytest.approx(expected, rel=0.005)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_bandwidth_never_below_three_db_fails():
    with pytest.raises(MeasurementError):
        measure.bandwidth_peaking(GRID, np.zeros(GRID.size))
    with pytest.raises(MeasurementError):
        measure.bandwidth_peaking(GRID, np.full(GRID.size, -6.0))


# WORST PICKS

@pytest.mark.parametrize("figures, key", [
    ({14: 9.5, 24: 8.0, 28: 6.2}, 28),
    ({14: 9.9, 24: 8.0, 28: 6.2}, 14),
    ({14: 11.0, 24: 8.0, 28: 5.5}, 14),
    ({14: 10.2, 24: 8.0, 28: 5.5}, 28),
])
def test_worst_inside_both_orders(figures, key):
    assert measure.worst_inside(figures, 6.0, 10.0) == (key, figures[key])
    reverse = dict(reversed(list(figures.items())))
    assert measure.worst_inside(reverse, 6.0, 10.0) == (key, figures[key])


def test_largest_both_orders():
    figures = {"0ps": 0.9e-6, "500ps": 1.2e-6, "1000ps": 0.7e-6}
    assert measure.largest(figures) == ("500ps", 1.2e-6)
    assert measure.largest(dict(reversed(list(figures.items())))) == ("500ps", 1.2e-6)


@pytest.mark.parametrize("figures", [{}, {14: float("nan")}, {14: "fast"}, [8.0]])
def test_worst_picks_of_missing_or_garbled_figures_fail(figures):
    with pytest.raises(MeasurementError):
        measure.worst_inside(figures, 6.0, 10.0)
    with pytest.raises(MeasurementError):
        measure.largest(figures)
