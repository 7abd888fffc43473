import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
from rasvel.netlist import subcircuits  # noqa: E402

DCO = subcircuits((ROOT / "spice" / "dco.sp").read_text())["dco"]


def held(node):
    """Level of a dco node in the bench's start, the ring output being the deck's net ring."""
    return dco.START["ring" if node == "out" else f"xdco.{node}"]


def dummy_inverters():
    """{output: input} of the dummy loads, the inverters whose input is a ring node."""
    found = {}
    for words in DCO:
        name, drain, gate = words[0].lower(), words[1], words[2]
        if name.startswith("nl"):
            found.setdefault(drain, set()).add(gate)
    return found


def test_ring_start_is_a_kick():
    # p1 and out follow their inputs, p0 does not, so the ring starts moving
    assert held("p1") == 1 - held("p0")
    assert held("out") == 1 - held("p1")
    assert held("p0") == held("out")


def test_every_dummy_output_is_held_at_its_level():
    dummies = dummy_inverters()
    assert len(dummies) == 3
    for output, inputs in dummies.items():
        assert f"xdco.{output}" in dco.START, output
        assert len(inputs) == 1
        assert held(output) == 1 - held(inputs.pop()), output


def test_deck_holds_the_dummies(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text((ROOT / "spice" / "dco.sp").read_text() + (ROOT / "spice" / "clkbuf.sp").read_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = dco.deck(0, 0, 0, 1e-9, 4e-12, "probe")
    ic = next(line for line in deck.splitlines() if line.startswith(".ic ")) + " "
    assert "v(xdco.dummy0)={vdd} " in ic
    assert "v(xdco.dummy1)=0 " in ic
    assert "v(xdco.dummy2)={vdd} " in ic
    tran = next(line for line in deck.splitlines() if line.startswith(".tran "))
    assert "uic" not in tran.split()
