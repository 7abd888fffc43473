import numpy as np
import pytest

from model.loop import cycle_table, judge
from rasvel import spice


def table(lock, error_lsb, phase_ps=None, valid=None):
    lock = np.asarray(lock, dtype=float)
    return {"lock": lock, "error_lsb": np.asarray(error_lsb, dtype=float),
            "phase_error_ps": np.zeros(lock.size) if phase_ps is None else np.asarray(phase_ps, dtype=float),
            "valid": np.ones(lock.size) if valid is None else np.asarray(valid, dtype=float)}


def test_locked_when_flag_held_and_tail_inside():
    result = judge(table([0] * 40 + [1] * 56, [3.0] * 40 + [1.5] * 56))
    assert result["locked"] == 1
    assert result["lock_cycle"] == 40


def test_flag_dropped_at_the_end_is_not_locked():
    result = judge(table([0] * 40 + [1] * 55 + [0], [1.0] * 96))
    assert result["locked"] == 0
    assert result["lock_cycle"] == -1


def test_tail_error_over_two_lsb_is_not_locked_in_either_sign():
    for sign in (1, -1):
        errors = [1.0] * 96
        errors[80] = 2.2 * sign
        assert judge(table([1] * 96, errors))["locked"] == 0
        errors[80] = 1.9 * sign
        assert judge(table([1] * 96, errors))["locked"] == 1


def test_error_before_the_last_32_cycles_does_not_count():
    errors = [1.0] * 96
    errors[63] = 5.0
    assert judge(table([1] * 96, errors))["locked"] == 1
    errors[64] = 5.0
    assert judge(table([1] * 96, errors))["locked"] == 0


def test_dropped_code_in_the_tail_is_not_locked():
    valid = [0] + [1] * 95
    assert judge(table([1] * 96, [1.0] * 96, valid=valid))["locked"] == 1
    valid[64] = 0
    result = judge(table([1] * 96, [1.0] * 96, valid=valid))
    assert result["locked"] == 0
    assert result["tail_invalid"] == 1


def test_tail_phase_mean_and_worst():
    phases = [0.0] * 64 + [-3.0, 5.0] * 16
    result = judge(table([1] * 96, [0.5] * 96, phases))
    assert result["tail_mean_phase_error_ps"] == 1.0
    assert result["tail_phase_error_ps"] == 5.0


def test_missing_or_empty_record_fails():
    with pytest.raises((KeyError, ValueError, IndexError)):
        judge({"lock": np.array([1.0]), "phase_error_ps": np.array([0.0]), "valid": np.array([1.0])})
    with pytest.raises(KeyError):
        judge({"lock": np.array([1.0]), "error_lsb": np.array([0.0]), "phase_error_ps": np.array([0.0])})
    with pytest.raises((ValueError, IndexError)):
        judge(table([], []))


# CYCLE TABLE
def clock(edges, time, high=2e-9, edge=10e-12, vdd=0.7):
    level = np.zeros(time.size)
    for rise in edges:
        pulse = np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + high - time) / edge + 0.5, 0, 1)
        level = np.maximum(level, pulse)
    return vdd * level


def write_run(folder, record_lines, ckv_offsets_ps=(10.0, -5.0, 3.0)):
    time = np.arange(0, 14.6e-9, 1e-12)
    ref = [2.5e-9 + 4e-9 * cycle for cycle in range(3)]
    ckv = [edge + offset * 1e-12 for edge, offset in zip(ref, ckv_offsets_ps)]
    rows = np.column_stack([time, clock(ref, time), clock(ckv, time)])
    text = "time v(ref) v(ckv)\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows)
    (folder / "wave.txt").write_text(text + "\n")
    (folder / "cycles.txt").write_text("\n".join(record_lines) + "\n")


RECORD_LINES = ["time_ps code error_32 fine_32 saturated valid lock",
                "502.100 0 -213 1024 0 0 0",
                "4502.099 0 -213 1024 0 0 0",
                "8502.099 56 1579 1024 0 0 0",
                "12502.100 -512 -16597 990 1 1 0"]


def test_cycle_table_reads_phase_and_record(tmp_path):
    write_run(tmp_path, RECORD_LINES)
    result = cycle_table(tmp_path, 14.5e-9, 0.7, 3)
    assert np.allclose(result["phase_error_ps"], [10.0, -5.0, 3.0], atol=0.05)
    assert list(result["code"]) == [0, 56, -512]
    assert list(result["error_lsb"]) == [-213 / 32, 1579 / 32, -16597 / 32]
    assert list(result["fine"]) == [32, 32, 990 / 32]
    assert list(result["saturated"]) == [0, 0, 1]
    assert list(result["valid"]) == [0, 0, 1]


@pytest.mark.parametrize("lines", [
    RECORD_LINES[:1] + [line.rsplit(" ", 1)[0] for line in RECORD_LINES[1:]],
    ["time_ps code error_32 fine_32 saturated lock valid"] + RECORD_LINES[1:],
    RECORD_LINES[:-1],
    RECORD_LINES[:-1] + ["12502.100 -512 -16597 990 1 x 0"],
    RECORD_LINES[:1],
])
def test_cycle_table_refuses_a_bad_record(tmp_path, lines):
    write_run(tmp_path, lines)
    with pytest.raises(spice.SimulationError):
        cycle_table(tmp_path, 14.5e-9, 0.7, 3)


def test_cycle_table_needs_the_whole_run(tmp_path):
    write_run(tmp_path, RECORD_LINES)
    with pytest.raises(spice.SimulationError):
        cycle_table(tmp_path, 20e-9, 0.7, 3)
