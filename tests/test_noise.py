import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rasvel import measure, noise, spice  # noqa: E402
from rasvel.noise import NoiseError  # noqa: E402

PS = 1e-12
F_REF = 250e6
T_REF = 1 / F_REF
GRID = np.logspace(3, np.log10(F_REF / 2) - 1e-6, 400)

# kp = 97/1024 and ki = 29/16384 at 6 MHz per fine LSB and a 3.0 ps step give 8.0 MHz and 0.96 dB
KP, KI = 97 / 2 ** 10, 29 / 2 ** 14
GAIN = T_REF * 6e6 / (6e9 * 3e-12)


# INTEGRATION

def test_white_noise_integrates_to_its_level_times_the_band():
    level = 1e-30
    rms = noise.integrated_rms(GRID, np.full(GRID.shape, level), 1e4, 1e8)
    assert rms == pytest.approx(np.sqrt(level * (1e8 - 1e4)), rel=1e-9)


def test_inverse_square_noise_matches_the_closed_form():
    level = 1e-20   # s^2/Hz times Hz^2
    rms = noise.integrated_rms(GRID, level / GRID ** 2, 1e4, 1e8)
    assert rms == pytest.approx(np.sqrt(level * (1 / 1e4 - 1 / 1e8)), rel=1e-9)


def test_band_limits_between_grid_points():
    coarse = np.logspace(3, 8.05, 23)
    rms = noise.integrated_rms(coarse, 1e-20 / coarse ** 2, 1.3e4, 7.7e7)
    assert rms == pytest.approx(np.sqrt(1e-20 * (1 / 1.3e4 - 1 / 7.7e7)), rel=1e-9)


def test_a_band_of_one_decade_holds_a_tenth_of_a_flat_level_over_ten():
    flat = np.full(GRID.shape, 2e-31)
    assert noise.band_power(GRID, flat, 1e6, 1e7) == pytest.approx(2e-31 * 9e6, rel=1e-9)


def test_twice_the_level_is_root_two_the_rms():
    one = noise.integrated_rms(GRID, 1e-20 / GRID ** 2)
    two = noise.integrated_rms(GRID, 2e-20 / GRID ** 2)
    assert two / one == pytest.approx(np.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("f, psd", [
    ([], []),
    (GRID, GRID[:-1] * 0),
    (GRID, np.where(GRID > 1e6, np.nan, 1e-30)),
    (GRID, np.where(GRID > 1e6, -1e-30, 1e-30)),
    (GRID[::-1], np.full(GRID.shape, 1e-30)),
    (np.r_[0.0, GRID[1:]], np.full(GRID.shape, 1e-30)),
])
def test_garbled_spectra_fail(f, psd):
    with pytest.raises(NoiseError):
        noise.integrated_rms(f, psd)


@pytest.mark.parametrize("low, high", [(1e8, 1e4), (1e6, 1e6), (0, 1e8), (-1e4, 1e8), (1e4, 1e9), (10, 1e8),
                                       (np.nan, 1e8), ("low", 1e8)])
def test_bad_band_limits_fail(low, high):
    with pytest.raises(NoiseError):
        noise.integrated_rms(GRID, np.full(GRID.shape, 1e-30), low, high)


# LOOP

def test_loop_passes_the_input_at_low_frequency():
    through, rejected = noise.loop_transfers(np.array([10.0, 1e3]), KP, KI, GAIN, T_REF)
    assert np.abs(through) == pytest.approx([1, 1], abs=1e-4)
    assert np.abs(rejected) == pytest.approx([0, 0], abs=1e-4)


def test_loop_rejects_nothing_far_above_its_bandwidth():
    through, rejected = noise.loop_transfers(np.array([F_REF / 2 * 0.999]), KP, KI, GAIN, T_REF)
    assert abs(through[0]) < 0.01
    assert abs(rejected[0]) == pytest.approx(1, abs=0.01)


def test_loop_bandwidth_matches_the_sampled_response():
    from model.loop import sampled_response

    bandwidth, peaking = sampled_response(KP, KI, GAIN)
    f = np.linspace(1e4, F_REF / 2, 20000)
    magnitude = 20 * np.log10(np.abs(noise.loop_transfers(f, KP, KI, GAIN, T_REF)[0]))
    assert f[np.nonzero(magnitude > -3)[0][-1]] == pytest.approx(bandwidth)
    assert magnitude.max() == pytest.approx(peaking)
    assert 7.5e6 < bandwidth < 8.5e6


def test_both_transfers_add_to_one():
    through, rejected = noise.loop_transfers(GRID, KP, KI, GAIN, T_REF)
    assert np.allclose(through + rejected, 1)


@pytest.mark.parametrize("kp, ki, gain", [(0, KI, GAIN), (KP, -KI, GAIN), (KP, KI, np.nan)])
def test_bad_loop_gains_fail(kp, ki, gain):
    with pytest.raises(NoiseError):
        noise.loop_transfers(GRID, kp, ki, gain, T_REF)


# SOURCES

def test_reference_level_at_its_own_frequency():
    psd = noise.reference_psd(GRID, F_REF, -150)
    assert noise.dbc_per_hz(psd, F_REF) == pytest.approx(np.full(GRID.shape, -150))


def test_tdc_noise_is_first_order_shaped():
    psd = noise.tdc_psd(np.array([1e5, 1e6]), 3 * PS, F_REF)
    assert psd[1] / psd[0] == pytest.approx(100, rel=1e-3)
    # over the whole Nyquist band the shaped noise holds twice the unshaped variance
    f = np.linspace(1, F_REF / 2, 200001)
    variance = np.trapezoid(noise.tdc_psd(f, 3 * PS, F_REF), f)
    assert variance == pytest.approx(2 * (3 * PS) ** 2 / 12, rel=1e-3)


def test_tdc_rms_doubles_with_the_step():
    one = noise.integrated_rms(GRID, noise.tdc_psd(GRID, 3 * PS, F_REF))
    two = noise.integrated_rms(GRID, noise.tdc_psd(GRID, 6 * PS, F_REF))
    assert two / one == pytest.approx(2, rel=1e-9)


def test_modulator_noise_is_flat_in_time_far_below_its_clock():
    unit, f_out, clock = 6e6, 6e9, 1.5e9
    psd = noise.modulator_psd(np.array([1e4, 1e6]), unit, f_out, clock)
    expected = (unit / f_out) ** 2 * 2 / 12 / clock ** 3
    assert psd == pytest.approx([expected, expected], rel=1e-3)


# RING

def test_white_ring_noise_from_a_constant_sensitivity():
    phases = np.arange(8) / 8
    noise_f = np.logspace(2, 11, 19)
    psd = np.full((4, noise_f.size), 1e-22)
    found = noise.ring_psd(GRID, phases, np.full(8, 2e-3), np.arange(4) / 4, noise_f, psd, nodes=3)
    # a constant sensitivity has no harmonics, so white noise acts as it would on its mean
    assert found == pytest.approx(3 * 2e-3 ** 2 * 1e-22 / (2 * np.pi * GRID) ** 2, rel=1e-9)


def test_flicker_cancels_on_a_sensitivity_of_zero_mean():
    phases = np.arange(16) / 16
    sensitivity = 1e-3 * np.sin(2 * np.pi * phases)
    noise_f = np.logspace(2, 11, 19)
    white, corner = 1e-23, 1e7
    psd = np.tile(white * (1 + corner / noise_f), (4, 1))
    found = noise.ring_psd(GRID, phases, sensitivity, np.arange(4) / 4, noise_f, psd, nodes=1)
    expected = 0.5 * 1e-3 ** 2 * white / (2 * np.pi * GRID) ** 2
    assert found == pytest.approx(expected, rel=2e-3)


def test_flicker_reaches_the_phase_through_the_mean_sensitivity():
    phases = np.arange(16) / 16
    sensitivity = np.full(16, 1e-3)
    noise_f = np.logspace(2, 11, 19)
    psd = np.tile(1e-23 * (1 + 1e7 / noise_f), (4, 1))
    found = noise.ring_psd(np.array([1e5]), phases, sensitivity, np.arange(4) / 4, noise_f, psd, nodes=1)
    assert found[0] == pytest.approx(1e-6 * 1e-23 * (1 + 100) / (2 * np.pi * 1e5) ** 2, rel=1e-6)


def test_ring_noise_follows_the_noise_at_each_bias_point():
    # the sensitivity sits in the first half period, where only the bias point at 0.25 lies
    phases = np.arange(8) / 8
    sensitivity = np.where((phases > 0) & (phases < 0.5), 1e-3, 0.0)
    noise_f = np.logspace(2, 11, 19)
    quiet = np.zeros(noise_f.size)
    loud = np.full(noise_f.size, 4e-22)
    bias = np.arange(4) / 4
    early = noise.ring_psd(np.array([1e6]), phases, sensitivity, bias, noise_f,
                           np.array([quiet, loud, quiet, quiet]), nodes=1)
    late = noise.ring_psd(np.array([1e6]), phases, sensitivity, bias, noise_f,
                          np.array([quiet, quiet, quiet, loud]), nodes=1)
    # sensitivities of 1e-3 at 0.125, 0.25 and 0.375 see half, all and half the noise
    expected = 1e-6 * 4e-22 * (0.5 + 1 + 0.5) / 8 / (2 * np.pi * 1e6) ** 2
    assert early[0] == pytest.approx(expected, rel=1e-9)
    assert late[0] == 0


@pytest.mark.parametrize("change", ["negative", "nan", "shape", "phase", "band"])
def test_garbled_ring_inputs_fail(change):
    phases = np.arange(8) / 8
    sensitivity = np.full(8, 1e-3)
    bias = np.arange(4) / 4
    noise_f = np.logspace(2, 11, 19)
    psd = np.full((4, noise_f.size), 1e-22)
    grid = GRID
    if change == "negative":
        psd[1, 3] = -1e-22
    elif change == "nan":
        sensitivity[2] = np.nan
    elif change == "shape":
        psd = psd[:3]
    elif change == "phase":
        phases[3] = 1.2
    elif change == "band":
        noise_f = np.logspace(4, 11, 15)
    with pytest.raises(NoiseError):
        noise.ring_psd(grid, phases, sensitivity, bias, noise_f, psd)


def test_isf_terms_of_a_sine():
    phases = np.arange(32) / 32
    shift = -1e-3 * np.sin(2 * np.pi * phases) + -0.2e-3
    rms, dc = noise.isf_terms(phases, shift, 1.0, 2 * np.pi)
    assert rms == pytest.approx(np.sqrt(0.5e-6 + 0.04e-6), rel=1e-9)
    assert dc == pytest.approx(0.2e-3, rel=1e-9)


# KICKS

def square(period, kicks, delays, points=200):
    t = np.arange(0, kicks[-1] + 12 * period, period / points)
    shift = np.zeros_like(t)
    for kick, delay in zip(kicks, delays):
        shift = shift + np.where(t > kick, delay, 0.0)
    phase = ((t - shift) / period) % 1
    up = np.clip(phase / 0.1, 0, 1)
    down = np.clip((phase - 0.5) / 0.1, 0, 1)
    return t, up - down


PERIOD = 100 * PS
KICKS = np.array([1000, 1725, 2450, 3175]) * PS + 0.0
DELAYS = np.array([0.5, -0.3, 1.2, 0.0]) * PS


def test_kick_shifts_of_a_delayed_square_wave():
    t, v = square(PERIOD, KICKS, DELAYS)
    edges = measure.crossings(t, v, 0.5, "rise")
    phases, shifts = noise.kick_shifts(edges, KICKS)
    assert shifts == pytest.approx(DELAYS, abs=1e-3 * PS)
    # edges cross at 5% of the period, before the delays pile up
    assert phases[0] == pytest.approx((1000 - 1005) / 100 % 1, abs=1e-3)
    assert phases[1] == pytest.approx((1725 - (1705 + 0.5)) / 100, abs=1e-3)


def test_kick_shifts_keep_their_sign():
    t, v = square(PERIOD, KICKS, -DELAYS)
    _, shifts = noise.kick_shifts(measure.crossings(t, v, 0.5, "rise"), KICKS)
    assert shifts == pytest.approx(-DELAYS, abs=1e-3 * PS)


def test_kick_phase_follows_the_edge_direction():
    t, v = square(PERIOD, KICKS, DELAYS)
    rising, _ = noise.kick_shifts(measure.crossings(t, v, 0.5, "rise"), KICKS)
    falling, _ = noise.kick_shifts(measure.crossings(t, v, 0.5, "fall"), KICKS)
    assert (rising - falling) % 1 == pytest.approx(np.full(4, 0.5), abs=1e-3)


def test_swapped_edges_fail():
    t, v = square(PERIOD, KICKS, DELAYS)
    edges = measure.crossings(t, v, 0.5, "rise")
    edges[[10, 11]] = edges[[11, 10]]
    with pytest.raises(NoiseError):
        noise.kick_shifts(edges, KICKS)


@pytest.mark.parametrize("where", [-2, 0, 3])
def test_an_extra_edge_near_a_kick_fails(where):
    t, v = square(PERIOD, KICKS, DELAYS)
    edges = measure.crossings(t, v, 0.5, "rise")
    first = int(np.searchsorted(edges, KICKS[1]))
    extra = np.sort(np.r_[edges, edges[first + where] + 0.5 * PERIOD])
    with pytest.raises(NoiseError):
        noise.kick_shifts(extra, KICKS)


@pytest.mark.parametrize("change", ["empty", "short", "nan", "crowded", "kicks"])
def test_missing_kick_data_fails(change):
    t, v = square(PERIOD, KICKS, DELAYS)
    edges = measure.crossings(t, v, 0.5, "rise")
    kicks = KICKS
    if change == "empty":
        edges = np.array([])
    elif change == "short":
        edges = edges[edges < KICKS[-1] + 3 * PERIOD]
    elif change == "nan":
        edges[5] = np.nan
    elif change == "crowded":
        kicks = np.r_[KICKS[:2], KICKS[1] + 2 * PERIOD, KICKS[2:]]
    elif change == "kicks":
        kicks = KICKS[::-1]
    with pytest.raises(NoiseError):
        noise.kick_shifts(edges, kicks)


def test_node_capacitance_from_the_kick_steps():
    period, charge, capacitance = 100 * PS, 4e-15, 80e-15
    t = np.arange(0, 2000 * PS, 0.25 * PS)
    kicks = np.array([500, 1000, 1500]) * PS
    v = 0.35 + 0.3 * np.sin(2 * np.pi * t / period)
    for kick in kicks:
        v = v + charge / capacitance * np.clip((t - kick + 1 * PS) / (2 * PS), 0, 1)
    assert noise.node_capacitance(t, v, kicks, 2 * PS, period, charge) == pytest.approx(capacitance, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.node_capacitance(t, -v, kicks, 2 * PS, period, charge)
    with pytest.raises(NoiseError):
        noise.node_capacitance(t[:10], v[:10], kicks, 2 * PS, period, charge)


# BUDGET

def sources(step=3 * PS, dco_level=1e-20):
    inputs = {"reference": noise.reference_psd(GRID, F_REF), "tdc": noise.tdc_psd(GRID, step, F_REF)}
    outputs = {"dco": dco_level / GRID ** 2, "modulator": noise.modulator_psd(GRID, 6e6, 6e9, 1.5e9)}
    return inputs, outputs


def test_budget_adds_the_sources_in_power():
    found = noise.budget(GRID, *sources(), KP, KI, GAIN, T_REF)
    total = np.sqrt(sum(value ** 2 for value in found["rms_s"].values()))
    assert found["total_s"] == pytest.approx(total, rel=1e-12)
    assert sum(found["share"].values()) == pytest.approx(1)


def test_budget_moves_with_a_doubled_tdc_step():
    one = noise.budget(GRID, *sources(), KP, KI, GAIN, T_REF)
    two = noise.budget(GRID, *sources(step=6 * PS), KP, KI, GAIN, T_REF)
    assert two["rms_s"]["tdc"] / one["rms_s"]["tdc"] == pytest.approx(2, rel=1e-9)
    assert two["rms_s"]["dco"] == one["rms_s"]["dco"]
    expected = np.sqrt(one["total_s"] ** 2 + 3 * one["rms_s"]["tdc"] ** 2)
    assert two["total_s"] == pytest.approx(expected, rel=1e-9)


def test_budget_moves_with_a_doubled_dco_level():
    one = noise.budget(GRID, *sources(), KP, KI, GAIN, T_REF)
    two = noise.budget(GRID, *sources(dco_level=2e-20), KP, KI, GAIN, T_REF)
    assert two["rms_s"]["dco"] / one["rms_s"]["dco"] == pytest.approx(np.sqrt(2), rel=1e-9)


def test_loop_high_passes_the_dco():
    # a free-running 1/f^2 DCO holds most of its band power at the low end, which the loop removes
    free = noise.integrated_rms(GRID, 1e-20 / GRID ** 2)
    found = noise.budget(GRID, {}, {"dco": 1e-20 / GRID ** 2}, KP, KI, GAIN, T_REF)
    assert found["rms_s"]["dco"] < free / 10


def test_budget_without_sources_fails():
    with pytest.raises(NoiseError):
        noise.budget(GRID, {}, {}, KP, KI, GAIN, T_REF)
    with pytest.raises(NoiseError):
        noise.budget(GRID, {"dco": np.zeros(GRID.shape)}, {}, KP, KI, GAIN, T_REF)
    with pytest.raises(NoiseError):
        noise.budget(GRID, {"dco": GRID * 0 + 1e-30}, {"dco": GRID * 0 + 1e-30}, KP, KI, GAIN, T_REF)


def test_largest_source_in_both_orders():
    assert noise.largest_source({"dco": 2 * PS, "tdc": 0.5 * PS}) == "dco"
    assert noise.largest_source({"tdc": 0.5 * PS, "dco": 2 * PS}) == "dco"
    assert noise.largest_source({"dco": 0.5 * PS, "tdc": 2 * PS}) == "tdc"
    with pytest.raises(NoiseError):
        noise.largest_source({})
    with pytest.raises(NoiseError):
        noise.largest_source({"dco": np.nan})


# JITTER BENCH PIECES

def jitter_bench():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import jitter

    return jitter


def test_kicks_carry_their_charge_and_cover_one_period():
    jitter = jitter_bench()
    period = 1 / 6e9
    times = jitter.kick_times(period)
    words = jitter.kick_source(times).split("PWL(")[1].rstrip(")").split()
    t, i = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    assert np.trapezoid(i, t) == pytest.approx(jitter.KICKS * jitter.KICK_CHARGE, rel=1e-6)
    phases = ((times - times[0]) / period) % 1
    assert np.sort(phases) == pytest.approx(np.arange(jitter.KICKS) / jitter.KICKS, abs=1e-9)


def test_held_stage_is_the_inverter_driving_the_output(tmp_path):
    jitter = jitter_bench()
    devices = jitter.held_stage(Path(__file__).resolve().parent.parent / "spice" / "dco.sp")
    assert [device.split()[:5] for device in devices] == [["Np2", "held", "gate", "vdd", "vdd"],
                                                          ["Nn2", "held", "gate", "0", "0"]]
    empty = tmp_path / "cells.sp"
    empty.write_text(".subckt clkbuf vdd_dco vss in out\n.ends clkbuf\n")
    with pytest.raises(spice.SimulationError):
        jitter.held_stage(empty)


@pytest.mark.parametrize("kp, ki", [(56, 17 / 2 ** 14), (56 / 2 ** 10, 17), (0, 17 / 2 ** 14), (np.nan, 0.001)])
def test_jitter_part_refuses_gain_codes(tmp_path, kp, ki):
    with pytest.raises(ValueError):
        jitter_bench().jitter_part(tmp_path, 3e-12, kp, ki, 2.3)
