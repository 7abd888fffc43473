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


# ic_missing_node.log is the log of ngspice-45 running ic_missing_node.sp, whose .ic and .nodeset name a node the
# cell does not have. ngspice ignores both lines and exits with code 0.

def test_initial_condition_on_a_missing_node_fails():
    with pytest.raises(SimulationError, match="IC on non-existent node - xtdc.ph1"):
        spice.check_log(case("ic_missing_node.log"), "ic_missing_node.log", 0)


@pytest.mark.parametrize("kept, missing", [("IC on", "Nodeset on"), ("Nodeset on", "IC on")])
def test_each_missing_node_warning_fails_alone(kept, missing):
    lines = [line for line in case("ic_missing_node.log").splitlines() if missing not in line]
    with pytest.raises(SimulationError, match=kept):
        spice.check_log("\n".join(lines))
    spice.check_log("\n".join(line for line in lines if kept not in line))


def test_run_with_an_initial_condition_on_a_missing_node(tmp_path):
    with pytest.raises(SimulationError, match="non-existent node"):
        spice.run(case("ic_missing_node.sp"), tmp_path, "ic_missing_node")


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


# STEP LIMIT LADDER

def rc_deck(limit):
    return case("rc_step.sp").replace(".tran 1p 100p", f".tran 1p 100p 0 {limit:g}")


def test_ladder_uses_the_first_limit_that_runs(tmp_path):
    made = []

    def make_deck(limit):
        made.append(limit)
        return rc_deck(limit)

    log, limit = spice.run_ladder(make_deck, tmp_path, "rc_step", [2e-12, 1e-12])
    assert (limit, made) == (2e-12, [2e-12])
    assert ".tran 1p 100p 0 2e-12" in (tmp_path / "rc_step.sp").read_text()
    assert spice.measures(log)["tdelay"] == pytest.approx(7.0e-12, rel=0.05)


def failing_run(messages):
    """A stand-in for run that raises the next message, or returns a log once they are used up."""
    calls = []

    def run(deck, folder, name, **kwargs):
        calls.append((deck, kwargs))
        if len(calls) <= len(messages):
            raise SimulationError(messages[len(calls) - 1])
        return "log"

    return run, calls


def test_ladder_steps_down_on_a_step_too_small(monkeypatch, tmp_path):
    run, calls = failing_run(["ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 3e-11)"])
    monkeypatch.setattr(spice, "run", run)
    assert spice.run_ladder(rc_deck, tmp_path, "rc", [4e-12, 2e-12, 1e-12], reversal_s=1e-12) == ("log", 2e-12)
    assert [deck for deck, _ in calls] == [rc_deck(4e-12), rc_deck(2e-12)]
    assert all(kwargs == {"reversal_s": 1e-12} for _, kwargs in calls)


def test_ladder_raises_any_other_failure_at_once(monkeypatch, tmp_path):
    run, calls = failing_run(["ngspice failed (Error: unknown subckt: xtdc); see rc.log"])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SimulationError, match="unknown subckt"):
        spice.run_ladder(rc_deck, tmp_path, "rc", [4e-12, 2e-12])
    assert len(calls) == 1


def test_ladder_raises_the_last_error_after_the_last_limit(monkeypatch, tmp_path):
    run, calls = failing_run([f"ngspice failed (Timestep too small at limit {index})" for index in range(3)])
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SimulationError, match="limit 1"):
        spice.run_ladder(rc_deck, tmp_path, "rc", [2e-12, 1e-12])
    assert len(calls) == 2
    with pytest.raises(SimulationError):
        spice.run_ladder(rc_deck, tmp_path, "rc", [])


def test_ladder_of_a_real_step_too_small(tmp_path):
    made = []

    def make_deck(limit):
        made.append(limit)
        return case("aborted_tran.sp")

    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        spice.run_ladder(make_deck, tmp_path, "aborted_tran", [2e-12, 1e-12])
    assert made == [2e-12, 1e-12]


def test_step_too_small_is_named_before_other_failures():
    log = "Error: measure  tdelay  out of interval\ndoAnalyses: TRAN:  Timestep too small; time = 6.1e-10\n"
    with pytest.raises(SimulationError, match="Timestep too small"):
        spice.check_log(log)
    with pytest.raises(SimulationError, match="Timestep too small"):
        spice.check_log(log, returncode=1)


# TRANSIENT COUNTS
# rusage_rc.log is the log of ngspice-45 running rusage_rc.sp, which prints the counts by name and in `rusage all`.
COUNTS = {"iterations": 220, "points": 111}

def test_iterations_read_from_both_forms():
    iterations, points = spice.iterations(case("rusage_rc.log"))
    assert (iterations, points) == (COUNTS["iterations"], COUNTS["points"])


def test_iterations_that_disagree_fail():
    text = case("rusage_rc.log").replace(f"Transient iterations = {COUNTS['iterations']}",
                                         f"Transient iterations = {2 * COUNTS['iterations']}", 1)
    with pytest.raises(SimulationError):
        spice.iterations(text)


@pytest.mark.parametrize("line", ["Transient iterations", "Transient timepoints"])
def test_missing_count_fails(line):
    text = "\n".join(kept for kept in case("rusage_rc.log").splitlines() if line not in kept)
    with pytest.raises(SimulationError):
        spice.iterations(text)


def test_garbled_count_fails():
    text = case("rusage_rc.log").replace(f"Transient iterations = {COUNTS['iterations']}", "Transient iterations = many")
    with pytest.raises(SimulationError):
        spice.iterations(text)


def test_run_takes_the_priority_set_for_its_process(monkeypatch, tmp_path):
    taken = []
    real = spice.slots.slot

    def slot(priority):
        taken.append(priority)
        return real(priority)

    monkeypatch.setattr(spice.slots, "slot", slot)
    monkeypatch.setenv("RASVEL_SLOTS_DIR", str(tmp_path / "pool"))
    deck = "rc\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    spice.run(deck, tmp_path, "normal")
    spice.set_priority(300)
    try:
        spice.run(deck, tmp_path, "low")
        spice.run(deck, tmp_path, "named", priority=spice.HIGH)
    finally:
        spice.set_priority(spice.NORMAL)
    assert taken == [spice.NORMAL, 300, spice.HIGH]
    assert spice.LOW < spice.NORMAL < spice.HIGH


@pytest.mark.parametrize("priority", [-1, 1000])
def test_priority_outside_the_pool_span_fails(priority):
    with pytest.raises(SimulationError):
        spice.set_priority(priority)
