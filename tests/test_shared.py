"""Shared block measurements: run once a sign-off run and corner, read by the other benches."""

import multiprocessing
import os

import pytest

from rasvel import shared, spice

NETLIST = """* cells
.subckt dco vdd vss out
Nn1 out vdd vss vss nmos_rvt nfin=1
.ends
.subckt clkbuf vdd vss a y
Nn2 y a vss vss nmos_rvt nfin=2
.ends
"""
CELLS = ("dco", "clkbuf")


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "loop" / "tt"))
    return tmp_path


def test_outside_signoff_computes_every_time(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    calls = []
    assert shared.once("x", CELLS, lambda: calls.append(1) or 5) == 5
    assert shared.once("x", CELLS, lambda: calls.append(1) or 5) == 5
    assert len(calls) == 2


def test_second_bench_reads_the_first_result(signoff_env, monkeypatch):
    calls = []
    first = shared.once("bands", CELLS, lambda: calls.append(1) or {0: [1.5, 2.5]})
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff_env / "spec" / "model" / "tt"))
    second = shared.once("bands", CELLS, lambda: calls.append(1) or {0: [9.0]})
    assert first == second == {0: [1.5, 2.5]}
    assert calls == [1]
    assert list((signoff_env / "spec" / "shared").iterdir())[0].name.startswith("tt-")


def test_other_corner_or_header_measures_again(signoff_env, monkeypatch):
    assert shared.once("bands", CELLS, lambda: 1) == 1
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert shared.once("bands", CELLS, lambda: 2) == 2
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    (signoff_env / "header.spice").write_text(".param vdd=0.75\n")
    assert shared.once("bands", CELLS, lambda: 3) == 3


def test_a_failed_measurement_leaves_no_result(signoff_env):
    def fails():
        raise spice.SimulationError("stopped")

    with pytest.raises(spice.SimulationError):
        shared.once("rings", CELLS, fails)
    assert shared.once("rings", CELLS, lambda: 7) == 7


def test_priority_is_raised_while_measuring_and_restored(signoff_env):
    seen = []
    spice.set_priority(spice.LOW)
    try:
        shared.once("rings", CELLS, lambda: seen.append(spice.get_priority()))
        assert seen == [spice.NORMAL]
        assert spice.get_priority() == spice.LOW
    finally:
        spice.set_priority(spice.NORMAL)


def _ask(args):
    folder, name = args
    os.environ["SIGNOFF_DIR"] = folder
    marker = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "computed")

    def compute():
        with open(marker, "a") as stream:
            stream.write("x")
        return 42

    return shared.once(name, CELLS, compute)


def test_concurrent_processes_compute_once(signoff_env):
    folders = [str(signoff_env / "spec" / bench / "tt") for bench in ("dco", "loop", "model", "tdc")]
    context = multiprocessing.get_context("fork")
    with context.Pool(4) as pool:
        results = pool.map(_ask, [(folder, "divider") for folder in folders])
    assert results == [42] * 4
    assert (signoff_env / "computed").read_text() == "x"


def test_another_cell_netlist_measures_again(signoff_env):
    assert shared.once("bands", CELLS, lambda: 1) == 1
    (signoff_env / "cells.spice").write_text(NETLIST.replace("nfin=2", "nfin=3"))
    assert shared.once("bands", CELLS, lambda: 2) == 2
    # a cell that only another bench's netlist holds does not move the key
    (signoff_env / "cells.spice").write_text(NETLIST.replace("nfin=3", "nfin=2") + ".subckt div2 a b\n.ends\n")
    assert shared.once("bands", CELLS, lambda: 3) == 1


def test_a_cell_missing_from_the_netlist_fails(signoff_env):
    with pytest.raises(spice.SimulationError, match="tdc_ring is not in"):
        shared.once("rings", ("tdc_ring",), lambda: 1)
