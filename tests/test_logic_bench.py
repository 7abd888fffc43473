import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402

RATIO = 24
PERIOD = logic.REF_PERIOD_PS


def edges(cycles, ppm_of_cycle, ratio=RATIO):
    """REF edge times and DCO phases for a DCO whose error in each reference cycle is given in ppm."""
    times, phases = [0.0], [0.0]
    for cycle in range(1, cycles + 1):
        times.append(cycle * PERIOD)
        phases.append(phases[-1] + ratio * (1 + ppm_of_cycle(cycle) * 1e-6))
    return times, phases


def write_record(path, rows, header=" ".join(logic.RECORD_COLUMNS)):
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def record_rows(cycles):
    times, phases = edges(cycles, lambda cycle: 0.0)
    return [f"{cycle} {time:.3f} {phase:.6f} -1.0 0 0 1 113 {RATIO} 0"
            for cycle, time, phase in zip(range(1, cycles + 1), times[1:], phases[1:])]


# FREQUENCY ERROR
def test_frequency_error_reads_a_known_offset_with_its_sign():
    for ppm in (100.0, -100.0):
        times, phases = edges(64, lambda cycle: ppm)
        errors = logic.frequency_errors(times, phases, [RATIO] * len(times))
        assert len(errors) == len(times) - logic.WINDOW
        assert all(error == pytest.approx(ppm, abs=1e-6) for error in errors)


def test_frequency_error_takes_the_ratio_of_the_window_end():
    times, phases = edges(40, lambda cycle: 0.0, ratio=28)
    errors = logic.frequency_errors(times, phases, [28] * len(times))
    assert errors[-1] == pytest.approx(0.0, abs=1e-6)
    errors = logic.frequency_errors(times, phases, [14] * len(times))
    assert errors[-1] == pytest.approx(1e6, rel=1e-9)


def test_frequency_error_needs_a_whole_window_and_matching_inputs():
    times, phases = edges(logic.WINDOW - 1, lambda cycle: 0.0)
    with pytest.raises(logic.RecordError):
        logic.frequency_errors(times, phases, [RATIO] * len(times))
    times, phases = edges(64, lambda cycle: 0.0)
    with pytest.raises(logic.RecordError):
        logic.frequency_errors(times, phases[:-1], [RATIO] * len(times))
    with pytest.raises(logic.RecordError):
        logic.frequency_errors(times, phases, [0] * len(times))


# RELOCK TIME
def test_relock_time_of_a_known_settling():
    # 190 ppm off up to cycle 100: from the window ending at 124 on, at most 8 such cycles (47.5 ppm)
    times, phases = edges(300, lambda cycle: 190.0 if cycle <= 100 else 0.0)
    errors = logic.frequency_errors(times, phases, [RATIO] * len(times))
    assert logic.relock_cycles(errors, 90) == 34


def test_relock_time_ignores_the_sign_of_the_error_and_an_early_passing_window():
    times, phases = edges(300, lambda cycle: -190.0 if 40 < cycle <= 100 else 0.0)
    errors = logic.frequency_errors(times, phases, [RATIO] * len(times))
    assert logic.relock_cycles(errors, 30) == 94


def test_relock_time_is_none_when_the_end_is_off():
    times, phases = edges(200, lambda cycle: 80.0 if cycle > 150 else 0.0)
    errors = logic.frequency_errors(times, phases, [RATIO] * len(times))
    assert logic.relock_cycles(errors, 50) is None
    with pytest.raises(logic.RecordError):
        logic.relock_cycles(errors, len(errors) + logic.WINDOW)


# RECORD
def test_record_reads_back(tmp_path):
    record = logic.read_record(write_record(tmp_path / "record.txt", record_rows(40)))
    assert record["cycle"][0] == 1 and len(record["cycle"]) == 40
    errors = logic.frequency_errors(record["t_ref_ps"], record["dco_cycles"], record["ratio"])
    assert errors[-1] == pytest.approx(0.0, abs=0.01)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(logic.RecordError):
        logic.read_record(tmp_path / "absent.txt")
    rows = record_rows(40)
    with pytest.raises(logic.RecordError):
        logic.read_record(write_record(tmp_path / "short.txt", rows[:-1] + [rows[-1].rsplit(" ", 1)[0]]))
    with pytest.raises(logic.RecordError):
        logic.read_record(write_record(tmp_path / "word.txt", rows[:-1] + [rows[-1].replace("113", "x1")]))
    with pytest.raises(logic.RecordError):
        logic.read_record(write_record(tmp_path / "header.txt", rows, header="cycle time phase"))
    with pytest.raises(logic.RecordError):
        logic.read_record(write_record(tmp_path / "order.txt", rows[:20] + rows[25:26] + rows[21:]))
