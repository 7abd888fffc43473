from pathlib import Path

import numpy as np
import pytest

from rasvel import spice
from rasvel.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# LOGS

def test_clean_log_passes():
    spice.check_log(case("rc_step.log"))


@pytest.mark.parametrize("name", ["aborted_tran.log", "failed_measure.log"])
def test_failed_log_fails_with_exit_code_zero(name):
    with pytest.raises(SimulationError):
        spice.check_log(case(name), name, 0)


@pytest.mark.parametrize("marker", ["Timestep too small", "simulation(s) aborted"])
def test_each_abort_message_fails_alone(marker):
    kept = [line for line in case("aborted_tran.log").splitlines()
            if "Timestep too small" not in line and "simulation(s) aborted" not in line]
    spice.check_log("\n".join(kept))
    line = next(line for line in case("aborted_tran.log").splitlines() if marker in line)
    with pytest.raises(SimulationError):
        spice.check_log("\n".join(kept + [line]))


def test_nonzero_exit_fails():
    with pytest.raises(SimulationError):
        spice.check_log(case("rc_step.log"), "rc_step.log", 1)


def test_measures_of_a_log():
    assert spice.measures(case("rc_step.log"))["tdelay"] == pytest.approx(7.038707e-12)
    assert "tcross" not in spice.measures(case("failed_measure.log"))


# WRDATA

def test_wrdata_columns():
    columns = spice.read_wrdata(CASES / "rc_full.txt", stop=100e-12)
    assert list(columns) == ["time", "v(in)", "v(out)"]
    assert columns["time"] == pytest.approx([0, 25e-12, 50e-12, 75e-12, 100e-12])
    assert columns["v(out)"][2] == pytest.approx(0.695003)


def test_wrdata_that_stops_early_fails():
    spice.read_wrdata(CASES / "rc_short.txt")
    spice.read_wrdata(CASES / "rc_short.txt", stop=50e-12)
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / "rc_short.txt", stop=100e-12)


@pytest.mark.parametrize("name", ["rc_garbled.txt", "rc_ragged.txt", "rc_header.txt", "not_written.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / name)


def test_empty_wrdata_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "empty.txt")


def test_wrdata_with_nan_fails():
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / "rc_nan.txt")


# NGSPICE RUNS

def test_run_of_a_clean_deck(tmp_path):
    text = spice.run(case("rc_step.sp"), tmp_path, "rc_step")
    assert spice.measures(text)["tdelay"] == pytest.approx(7.0e-12, rel=0.05)
    columns = spice.read_wrdata(tmp_path / "rc_step.txt", stop=100e-12)
    assert np.all(np.diff(columns["time"]) > 0)
    assert columns["v(out)"][-1] == pytest.approx(0.7, abs=1e-3)


def test_run_that_aborts_with_exit_code_zero(tmp_path):
    with pytest.raises(SimulationError):
        spice.run(case("aborted_tran.sp"), tmp_path, "aborted_tran")
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "aborted_tran.txt", stop=3e-9)


# CO-SIMULATION TIME REVERSAL

REVERSED = """Operating point simulation skipped by 'uic',
Error: time reversal (3.471717e-08->3.471652753e-08) in Icarus Shim VPI!
No. of Data Rows : 28897
"""


def test_short_reversal_passes_only_when_allowed():
    spice.check_log(REVERSED, reversal_s=2e-12)
    with pytest.raises(SimulationError):
        spice.check_log(REVERSED)
    with pytest.raises(SimulationError):
        spice.check_log(REVERSED, reversal_s=0.5e-12)


def test_reversal_does_not_hide_another_error():
    with pytest.raises(SimulationError):
        spice.check_log(REVERSED + "run simulation(s) aborted\n", reversal_s=2e-12)


def test_repeated_time_keeps_the_later_sample(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time v(a)\n0 0\n1e-12 0.1\n1e-12 0.3\n2e-12 0.4\n")
    data = spice.read_wrdata(path, stop=2e-12)
    assert list(data["time"]) == [0, 1e-12, 2e-12]
    assert list(data["v(a)"]) == [0, 0.3, 0.4]


def test_exit_code_names_its_cause():
    log = "doAnalyses: TRAN:  Timestep too small; time = 6.125e-10\ntran simulation(s) aborted\n"
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        spice.check_log(log, returncode=1)
    with pytest.raises(SimulationError, match="code 1"):
        spice.check_log("", returncode=1)
