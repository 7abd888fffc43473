import re

import numpy as np
import pytest

from model import loop
from rasvel import spice

VDD = 0.7
STEP = (2, 20e-12)


def window(lines):
    text = next(line for line in lines if line.startswith("Vpace_window "))
    words = re.search(r"PWL\(([^)]*)\)", text).group(1).split()
    return [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]


def test_ref_rises_are_the_mid_swing_corners_of_the_ref_source():
    cycles = 4
    stop = loop.run_stop(cycles)
    words = re.search(r"PWL\(([^)]*)\)", loop.ref_source(VDD, cycles, stop, STEP)).group(1).split()
    points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
    corners = [time for (_, before), (time, level) in zip(points, points[1:])
               if before == 0.0 and level == pytest.approx(VDD / 2)]
    assert loop.ref_rises(cycles, STEP) == pytest.approx(corners, abs=1e-15)


def test_window_opens_ahead_of_every_ref_rise_and_closes_before_the_stop():
    cycles = 4
    stop = loop.run_stop(cycles)
    rises = loop.ref_rises(cycles, STEP)
    points = window(loop.settle_pacer(72e9, rises, stop, VDD))
    opened = [time for (_, before), (time, level) in zip(points, points[1:]) if before == 0 and level == 1]
    assert opened == pytest.approx([rise - loop.PACE_LEAD for rise in rises], abs=1e-15)
    assert points[-1] == (pytest.approx(stop), 0)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_window_has_a_time_point_on_each_side_of_the_clock_start():
    points = window(loop.settle_pacer(72e9, loop.ref_rises(2), loop.run_stop(2), VDD))
    times = [time for time, _ in points]
    assert loop.CLOCK_START - 20e-15 < times[1] < loop.CLOCK_START < times[2] < loop.CLOCK_START + 20e-15
    assert (times[1] + times[2]) / 2 == pytest.approx(loop.CLOCK_START, abs=1e-18)


def test_eight_phases_at_the_pacer_frequency():
    lines = loop.settle_pacer(72e9, loop.ref_rises(2), loop.run_stop(2), VDD)
    sines = [line for line in lines if re.match(r"Bpace\d ", line)]
    assert len(sines) == 8
    for index, line in enumerate(sines):
        omega, phase = map(float, re.search(r"sin\(([-+0-9.e]+)\*time \+ ([0-9.]+)\)", line).groups())
        assert omega == pytest.approx(2 * np.pi * 72e9, rel=1e-6)
        assert phase == pytest.approx(index * np.pi / 8, abs=1e-6)
    assert sum(line.startswith("Cpace") and line.endswith(" 1p") for line in lines) == 8


def test_amplitude_reads_the_ring_enables_and_the_pending_ckv_rise():
    amplitude = next(line for line in loop.settle_pacer(72e9, [], 1e-9, VDD) if line.startswith("Bpace_amp "))
    assert "v(div_out)" in amplitude and "v(ckv)" in amplitude
    lines = loop.settle_pacer(72e9, [], 1e-9, VDD)
    assert "Bpace_run pace_run 0 V = max(v(xtdc.en_s), v(xtdc.en_f))" in lines


# SETTINGS LADDER
class Runs:
    """Stands in for ngspice: records each deck's setting and stops the ones named."""

    def __init__(self, stopping, failure="timestep too small"):
        self.stopping, self.failure, self.decks = stopping, failure, []

    def deck(self, folder, header, netlist, dco, divider, presets, vdd, cycles, phase_error_s, max_step, step,
             xtrtol=None, pace_hz=None):
        self.decks.append((cycles, max_step, pace_hz, xtrtol))
        return f"{max_step} {pace_hz}", loop.run_stop(cycles)

    def run(self, deck, folder, name, reversal_s=0.0):
        if deck in self.stopping:
            raise spice.SimulationError(f"ngspice failed ({self.failure}); see {name}.log")
        return "log"

    @staticmethod
    def table(folder, stop, vdd, cycles):
        table = {name: np.zeros(cycles) for name in ("time", "cycle", "code", "error_lsb", "fine", "saturated")}
        return dict(table, lock=np.ones(cycles), valid=np.ones(cycles), phase_error_ps=np.full(cycles, 30.0))


@pytest.fixture
def patched(monkeypatch, tmp_path):
    def install(runs):
        monkeypatch.setattr(spice, "signoff_files", lambda: ("header", "netlist"))
        monkeypatch.setattr(spice, "corner", lambda: {"vdd": VDD})
        monkeypatch.setattr(spice, "run", runs.run)
        monkeypatch.setattr(spice, "iterations", lambda log: (1000, 100))
        monkeypatch.setattr(loop, "build", lambda: None)
        monkeypatch.setattr(loop, "settle_deck", runs.deck)
        monkeypatch.setattr(loop, "analysis_time", lambda log: 1.0)
        monkeypatch.setattr(loop, "cycle_table", runs.table)
        return lambda **options: loop.run_settle(tmp_path, loop.default_dco(), loop.default_divider(),
                                                 {"trim": 7, "step_s": 3.057e-12, "offset_code": 3.5, "lead": 7},
                                                 cycles=8, **options)
    return install


def test_paced_deck_runs_first(patched):
    runs = Runs(stopping=())
    result, _ = patched(runs)()
    assert runs.decks == [(1, loop.SETTLE_PACED_STEP, loop.SETTLE_PACE_HZ, loop.XTRTOL),
                          (8, loop.SETTLE_PACED_STEP, loop.SETTLE_PACE_HZ, loop.XTRTOL)]
    assert result["pace_ghz"] == pytest.approx(loop.SETTLE_PACE_HZ / 1e9)


def test_a_stopped_paced_run_repeats_both_runs_on_the_ladder(patched):
    runs = Runs(stopping=(f"{loop.SETTLE_PACED_STEP} {loop.SETTLE_PACE_HZ}",))
    result, _ = patched(runs)()
    assert runs.decks[1:] == [(1, loop.SETTLE_STEPS[0], None, None), (8, loop.SETTLE_STEPS[0], None, None)]
    assert result["max_step_ps"] == pytest.approx(loop.SETTLE_STEPS[0] * 1e12)
    assert result["pace_ghz"] == 0


def test_other_failures_of_the_paced_run_are_raised(patched):
    runs = Runs(stopping=(f"{loop.SETTLE_PACED_STEP} {loop.SETTLE_PACE_HZ}",), failure="singular matrix")
    with pytest.raises(spice.SimulationError, match="singular matrix"):
        patched(runs)()
    assert len(runs.decks) == 1


def test_a_given_limit_runs_alone(patched):
    runs = Runs(stopping=("3e-12 None",))
    with pytest.raises(spice.SimulationError, match="timestep too small"):
        patched(runs)(max_step=3e-12)
    assert runs.decks == [(1, 3e-12, None, None)]
