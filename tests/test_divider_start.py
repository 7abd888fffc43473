import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from rasvel.netlist import subcircuits  # noqa: E402

CELLS = subcircuits("\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in ("div2", "divn", "retime")))
FLOP_CELLS = {"xd2a": "div2", "xd2b": "div2", "xret": "retime", **{f"xdivn.x{i}": "divn_tspc" for i in range(5)}}


def nodes(cell):
    return {word.lower() for words in CELLS[cell] if words[0][0] in "NnCc" for word in words[1:5]}


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


# FLOP LEVELS

def test_flop_levels_follow_the_data():
    assert divider.flop_levels("xf", 0) == {"xf.s1": 1, "xf.a": 1, "xf.s2": 1, "xf.b": 1, "xf.s3": 0}
    assert divider.flop_levels("xf", 1) == {"xf.s1": 0, "xf.a": 0, "xf.s2": 0, "xf.b": 1, "xf.s3": 0}


def test_every_flop_of_the_chain_is_held():
    assert set(divider.FLOP_DATA) == set(FLOP_CELLS)
    for flop in FLOP_CELLS:
        for node in ("s1", "a", "s2", "b", "s3"):
            assert f"{flop}.{node}" in divider.START


def test_held_nodes_exist_in_the_cells():
    for name in divider.START:
        if "." not in name:
            continue
        instance, node = name.rsplit(".", 1)
        cell = FLOP_CELLS.get(instance, {"xdivn": "divn"}.get(instance))
        assert cell is not None, name
        assert node in nodes(cell), name


def test_counter_data_is_the_state_after_the_preset():
    state = sum((1 - divider.PRESET[f"xdivn.q{bit}b"]) << bit for bit in range(4))
    assert state == 3
    following = state - 1
    for bit in range(4):
        assert divider.FLOP_DATA[f"xdivn.x{bit}"] == following >> bit & 1
    # the terminal count flop takes tc, high in state 2 only
    assert divider.FLOP_DATA["xdivn.x4"] == int(state == 2)


def test_div2_and_retime_data_match_their_held_outputs():
    for flop in ("xd2a", "xd2b"):
        assert divider.FLOP_DATA[flop] == divider.START[f"{flop}.q"]
        assert divider.START[f"{flop}.qb"] == 1 - divider.START[f"{flop}.q"]
    assert divider.FLOP_DATA["xret"] == divider.PRESET["divout"]


# CHAIN DECK

def test_chain_deck_starts_from_an_operating_point(signoff_files):
    deck = divider.chain_deck("probe", 1e-10, 2e-9, [(0.0, 7)], 0.7, ["v(ck)"])
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert "uic" not in tran.split()
    assert ".option rshunt=1e+09" in deck.splitlines()
    ic = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert "v(xdivn.x1.a)=0 " in ic + " "
    assert "v(xdivn.x0.a)=0.7 " in ic + " "
    assert "v(xd2b.b)=0.7 " in ic + " "
    assert ic.count("v(") == len(divider.START)
