import numpy as np

from model.loop import judge


def table(lock, error_lsb, phase_ps=None):
    lock = np.asarray(lock, dtype=float)
    return {"lock": lock, "error_lsb": np.asarray(error_lsb, dtype=float),
            "phase_error_ps": np.zeros(lock.size) if phase_ps is None else np.asarray(phase_ps, dtype=float)}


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


def test_tail_phase_mean_and_worst():
    phases = [0.0] * 64 + [-3.0, 5.0] * 16
    result = judge(table([1] * 96, [0.5] * 96, phases))
    assert result["tail_mean_phase_error_ps"] == 1.0
    assert result["tail_phase_error_ps"] == 5.0


def test_missing_or_empty_record_fails():
    import pytest
    with pytest.raises((KeyError, ValueError, IndexError)):
        judge({"lock": np.array([1.0]), "phase_error_ps": np.array([0.0])})
    with pytest.raises((ValueError, IndexError)):
        judge(table([], []))
