import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dcc  # noqa: E402
from rasvel import spice  # noqa: E402

NETLIST = (ROOT / "spice" / "outbuf.sp").read_text() + (ROOT / "spice" / "dcc.sp").read_text()


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* ss\n")
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VTSIGMA", "0.015")
    return netlist


def lines_of(deck, start):
    return [line for line in deck.splitlines() if line.startswith(start)]


def test_gmin_stepping_is_skipped_only_when_asked(corner):
    deck = dcc.deck("probe", dcc.FREQUENCY, 0.5, 1e-9, 0.665, seed=101)
    assert lines_of(deck, ".options") == [".options method=trap"]
    deck = dcc.deck("probe", dcc.FREQUENCY, 0.5, 1e-9, 0.665, seed=101, gmin_stepping=False)
    assert lines_of(deck, ".options") == [".options method=trap gminsteps=0"]
    assert "uic" not in lines_of(deck, ".tran ")[0].split()


def failing_run(first_error, decks):
    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError(first_error)
        raise RuntimeError("second run reached")
    return run


def test_gmin_failure_runs_again_without_gmin_stepping(corner, monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(dcc.spice, "run", failing_run("ngspice failed (Warning: Dynamic gmin stepping failed); see log", decks))
    with pytest.raises(RuntimeError, match="second run"):
        dcc.simulate(tmp_path, "probe", vdd=0.665)
    assert len(decks) == 2
    assert ".options method=trap\n" in decks[0]
    assert ".options method=trap gminsteps=0\n" in decks[1]


def test_other_failures_stop_at_once(corner, monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(dcc.spice, "run", failing_run("ngspice failed (source stepping failed); see log", decks))
    with pytest.raises(spice.SimulationError, match="source stepping"):
        dcc.simulate(tmp_path, "probe", vdd=0.665)
    assert len(decks) == 1


def test_every_device_and_no_passive_gets_an_offset(corner):
    lines, offsets = dcc.mismatched(corner, 404, 0.015)
    body = lines[1:-1]
    devices = [line for line in body if line[0] in "Nn"]
    passives = [line for line in body if line[0] in "RrCc"]
    assert len(devices) == len(offsets) == 52
    assert all(" delvtrand=" in line for line in devices)
    assert not any("delvtrand" in line for line in passives)
    assert lines[0].split()[:2] == [".subckt", "dcc_404"]
    assert lines[-1] == ".ends dcc_404"


def test_seeds_draw_their_own_offsets(corner):
    _, first = dcc.mismatched(corner, 505, 0.015)
    _, again = dcc.mismatched(corner, 505, 0.015)
    _, other = dcc.mismatched(corner, 303, 0.015)
    assert list(first) == list(again)
    assert list(first) != list(other)


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "outbuf.sp").read_text())
    with pytest.raises(spice.SimulationError):
        dcc.mismatched(netlist, 101, 0.015)
