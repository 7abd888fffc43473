import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tdc_accuracy as bench  # noqa: E402
from rasvel import measure  # noqa: E402

SLOW = 29e-12            # position delay of the slow ring
LSB = 3e-12
STOP_DELAY = 170e-12     # catch to the fast ring's stop
SLOW_EXTRA = 25e-12      # the slow ring stops this much later, so it keeps a lead
VDD = 0.7


def vernier(error_s, conversions, lsb=LSB):
    """Edge times of an ideal vernier whose rings hold their phase between conversions, with the slow ring's stops and phases.

    Both rings start from one position. The slow ring starts at each REF edge and the fast one
    error_s later, the catch comes on the first fast edge that reaches a position before the slow
    edge does, and the rings stop STOP_DELAY and STOP_DELAY + SLOW_EXTRA after it. Each conversion
    then adds exactly (error_s + SLOW_EXTRA) / lsb to the mean code.
    """
    delay = {"slow": SLOW, "fast": SLOW - lsb}
    phase = {"slow": 0.0, "fast": 0.0}
    edges = {"slow": [], "fast": []}
    windows, stops, phases = [], [], []
    for number in range(conversions):
        ref = 2.1e-9 + number * 4e-9
        start = {"slow": ref + 0.15e-9, "fast": ref + 0.15e-9 + error_s}

        def at(ring, position):
            return start[ring] + (position - phase[ring]) * delay[ring]

        position = int(np.floor(phase["fast"])) + 1
        while at("fast", position) >= at("slow", position):
            position += 1
        stop = {"fast": at("fast", position) + STOP_DELAY, "slow": at("fast", position) + STOP_DELAY + SLOW_EXTRA}
        for ring in edges:
            next_edge = int(np.floor(phase[ring])) + 1
            while at(ring, next_edge) <= stop[ring]:
                edges[ring].append(at(ring, next_edge))
                next_edge += 1
            phase[ring] += (stop[ring] - start[ring]) / delay[ring]
        windows.append((ref - 0.5e-9, ref + 1.95e-9))
        stops.append(stop["slow"])
        phases.append(phase["slow"])
    return np.array(edges["slow"]), np.array(edges["fast"]), windows, np.array(stops), np.array(phases)


def expected(error_s, lsb=LSB):
    return (error_s + SLOW_EXTRA) / lsb


def runs(windows):
    return [(window, window) for window in windows]


def codes(slow_times, windows):
    return np.array([np.count_nonzero((slow_times > start) & (slow_times < end)) for start, end in windows])


# CATCH POINTS
@pytest.mark.parametrize("error_s", [10.37 * LSB, 20.74 * LSB, 100e-12])
def test_the_continuous_mean_is_the_input_in_lsb(error_s):
    slow, fast, windows, _, _ = vernier(error_s, 17)
    mean, resolution = bench.continuous_mean(bench.catch_points(slow, fast, runs(windows)))
    assert mean == pytest.approx(expected(error_s), abs=1e-6)
    assert resolution < 1e-6


def test_the_mean_of_codes_carries_the_residue_the_continuous_mean_does_not():
    slow, fast, windows, _, _ = vernier(10.45 * LSB, 17)
    found = codes(slow, windows)[1:]
    mean, _ = bench.continuous_mean(bench.catch_points(slow, fast, runs(windows)))
    assert abs(found.mean() - expected(10.45 * LSB)) > 0.01
    assert abs(found.mean() - expected(10.45 * LSB)) <= 1 / 16 + 1e-9
    assert mean == pytest.approx(expected(10.45 * LSB), abs=1e-6)


def test_a_step_twice_as_large_halves_the_mean():
    slow, fast, windows, _, _ = vernier(61.0e-12, 9, lsb=2 * LSB)
    mean, _ = bench.continuous_mean(bench.catch_points(slow, fast, runs(windows)))
    assert mean == pytest.approx((61.0 + 25.0) / 6.0, abs=1e-6)


def test_swapped_rings_never_cross():
    slow, fast, windows, _, _ = vernier(10.37 * LSB, 5)
    with pytest.raises(measure.MeasurementError, match="does not cross zero"):
        bench.catch_points(fast, slow, runs(windows))


def test_a_window_without_the_crossing_fails():
    slow, fast, windows, _, _ = vernier(10.37 * LSB, 5)
    windows[2] = (windows[2][0], windows[2][0] + 0.2e-9)
    with pytest.raises(measure.MeasurementError, match="conversion 2"):
        bench.catch_points(slow, fast, runs(windows))


# STOP PHASES
def test_stop_phases_follow_the_slow_ring_when_the_catch_is_on_the_first_edge():
    slow, fast, windows, stops, phases = vernier(-31.3e-12, 9)
    found = codes(slow, windows)[1:]
    mean, resolution = bench.continuous_mean(bench.stop_phases(slow, stops))
    assert len(set(found)) == 2
    assert mean == pytest.approx((phases[-1] - phases[0]) / 8, abs=1e-6)
    assert resolution < 1e-6
    with pytest.raises(measure.MeasurementError, match="does not cross zero"):
        bench.catch_points(slow, fast, runs(windows))


def test_a_stop_before_any_edge_fails():
    slow, _, _, _, _ = vernier(10.37 * LSB, 3)
    with pytest.raises(measure.MeasurementError, match="edges before its stop"):
        bench.stop_phases(slow, [slow[0] - 1e-12])


# CONTINUOUS MEAN INPUTS
@pytest.mark.parametrize("points", [[1.0], [], [0.0, np.nan, 3.0], [0.0, 5.0, 4.0], "12"])
def test_garbled_points_fail(points):
    with pytest.raises(measure.MeasurementError):
        bench.continuous_mean(points)


def test_the_resolution_is_the_spread_about_the_chord_over_the_count():
    points = 5.25 * np.arange(9) + np.array([0, 0.1, -0.1, 0, 0.2, 0, -0.2, 0, 0])
    mean, resolution = bench.continuous_mean(points)
    assert mean == pytest.approx(5.25)
    assert resolution == pytest.approx(0.4 / 8)


# RING EDGES
def ring_waves(time, edges, nodes):
    """Node voltages of a ring whose nodes rise at the given edges and fall halfway to their next rise."""
    waves = []
    for node in range(15):
        rises = edges[nodes == node]
        level = np.zeros(time.size)
        for rise in rises:
            level = np.where((time >= rise) & (time < rise + 0.2e-9), VDD, level)
        waves.append(level)
    return waves


def test_ring_edges_follow_the_rising_order():
    order = measure.rising_order(15)
    edges = 2e-9 + 30e-12 * np.arange(40) + 3e-12
    nodes = order[np.arange(40) % 15]
    time = np.arange(0, 4e-9, 1e-12)
    found, found_nodes = bench.ring_edges(time, ring_waves(time, edges, nodes), VDD, 1.8e-9)
    assert np.array_equal(found_nodes, nodes)
    assert np.allclose(found, edges, atol=1e-12)


def test_ring_edges_out_of_order_fail():
    order = measure.rising_order(15)
    edges = 2e-9 + 30e-12 * np.arange(20)
    nodes = order[np.arange(20) % 15]
    nodes[[4, 5]] = nodes[[5, 4]]
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(measure.MeasurementError, match="out of the ring's order"):
        bench.ring_edges(time, ring_waves(time, edges, nodes), VDD, 1.8e-9)


def test_a_missing_node_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(measure.MeasurementError, match="14 node waves"):
        bench.ring_edges(time, [np.zeros(time.size)] * 14, VDD, 1.8e-9)


def test_rings_that_start_apart_fail():
    order = measure.rising_order(15)
    slow = (np.arange(10) * 30e-12, order[np.arange(10) % 15])
    fast = (np.arange(10) * 27e-12, order[(np.arange(10) + 1) % 15])
    with pytest.raises(measure.MeasurementError, match="realigned position"):
        bench.paired_gaps(slow, fast)


# HALVING
def figures(values):
    return [{"limit_ps": limit, "figure_continuous_lsb": code, "figure_lsb": code, "figure_resolution_lsb": 0.01,
             "conversion_mean_ns": time, "conversion_max_ns": time} for limit, code, time in values]


def test_the_chosen_limit_is_the_largest_whose_halvings_all_pass():
    moves, chosen = bench.halving(figures([(4, 0.20, 1.410), (2, 0.05, 1.402), (1, 0.03, 1.400)]))
    assert [move["passes"] for move in moves] == [False, True]
    assert moves[0]["figure_lsb"] == pytest.approx(0.15)
    assert moves[1]["conversion_mean_ps"] == pytest.approx(2.0)
    assert chosen == 2


def test_a_time_move_of_more_than_10_ps_fails_the_halving():
    moves, chosen = bench.halving(figures([(4, 0.00, 1.420), (2, 0.01, 1.405), (1, 0.02, 1.400)]))
    assert [move["passes"] for move in moves] == [False, True]
    assert chosen == 2


def test_no_limit_is_chosen_when_the_last_halving_fails():
    _, chosen = bench.halving(figures([(4, 0.00, 1.400), (2, 0.01, 1.400), (1, -0.05, 1.400)]))
    assert chosen is None


def test_edges_outside_a_ring_run_are_no_pairs():
    slow = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    fast = slow + 5e-12
    found = bench.conversion_pairs(slow, fast, ((1.5e-9, 3.5e-9), (0.0, 5e-9)))
    assert found.tolist() == [1, 2]
