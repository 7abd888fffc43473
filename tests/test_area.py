import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import area  # noqa: E402

INVERTER = """.subckt inv vdd vss in out
Np out in vdd vdd pmos_rvt nfin=3  $ 81 x 108 nm with its break
Nn out in vss vss nmos_rvt nfin=2 l=42n
Cw out vss {cwire}
.ends inv
"""

TOP = """.param cload=10f
.subckt top vdd vss in out
Xa vdd vss in mid inv
Xb vdd vss mid
+ out inv
* sixteen fins fold into two fingers of eight
Nbig out in vss vss nmos_slvt nfin=16 l=42n ; 216 x 225 nm
Cload out vss {cload*cscale}
Rbias vdd out {20k*rscale}
Cw_mid mid vss {cwire}
.ends top
"""


def netlist(folder, *texts):
    for number, text in enumerate(texts):
        (folder / f"cell{number}.sp").write_text(text)
    return sorted(folder.glob("*.sp"))


# KNOWN NETLIST
def test_known_netlist_is_counted(tmp_path):
    cells = area.read_cells(netlist(tmp_path, INVERTER, TOP))
    figures = area.block(cells, "top")
    assert figures["devices"] == 5
    assert figures["fins"] == 26
    assert figures["longest_nm"] == pytest.approx(42)
    assert figures["transistor_um2"] == pytest.approx(2 * (0.008748 + 0.0081) + 0.0486)
    assert figures["capacitance_ff"] == pytest.approx(10)
    assert figures["resistance_kohm"] == pytest.approx(20)
    assert figures["area_um2"] == pytest.approx(2 * 0.082296 + 5 + 2)


def test_instances_are_counted_per_row(tmp_path):
    core = ".subckt core a b\nX1 a b c d inv\nX2 a b d e inv\nX3 a b e f top\n.ends core\n"
    cells = area.read_cells(netlist(tmp_path, INVERTER, TOP, core))
    table = {name: (count, figures) for name, count, figures in area.rows(cells, "core", ())}
    assert table["inv"][0] == 2
    assert table["inv"][1]["fins"] == 10
    assert table["top"][1]["fins"] == 26
    assert table["total"][1]["devices"] == 9


def test_longest_device_is_kept_in_either_order(tmp_path):
    for lengths in (("42n", "84n"), ("84n", "42n")):
        text = (".subckt pair a b\n"
                f"N1 a b a a nmos_rvt nfin=1 l={lengths[0]}\nN2 a b a a nmos_rvt nfin=1 l={lengths[1]}\n"
                ".ends pair\n")
        cells = area.read_cells(netlist(tmp_path, text))
        assert area.block(cells, "pair")["longest_nm"] == pytest.approx(84)


# VALUES
@pytest.mark.parametrize("text, value", [
    ("{(2*cband+ctrim)*cscale}", 16.35e-15),
    ("20k", 2e4),
    ("1meg", 1e6),
    ("1m", 1e-3),
    ("2.1e-8", 2.1e-8),
    ("{0.15f*cscale}", 0.15e-15),
    ("{-(1.5p)}", -1.5e-12),
])
def test_values(text, value):
    params = {"cband": 8.1e-15, "ctrim": 0.15e-15, "cscale": 1.0}
    assert area.evaluate(text, params) == pytest.approx(value)


# GARBLED INPUT
@pytest.mark.parametrize("line", [
    "Nn1 out in vss vss nmos_rvt nfin=two",
    "Nn1 out in vss vss nmos_rvt l=21n",
    "Nn1 out in vss vss nmos_rvt nfin=2.5",
    "Nn1 out in vss vss nmos_rvt nfin=0",
    "Nn1 out in vss vss nmos_rvt nfin=2 l=",
    "Nn1 out in vss vss nmos_rvt nfin=2 m=2",
    "Nn1 out in vss vss resistor nfin=2",
    "Nn1 out in vss nmos_rvt nfin=2",
    "Nn1 out in vss vss nmos_rvt nfin=2 l=7n",
    "Cbad out vss {cgate*cscale}",
    "Cbad out vss 1f 2f",
    "Rbad out vss -1k",
    "Vbad out vss 0.7",
    "Xbad out vss",
    ".include other.sp",
    "Cbad out vss {1f/0}",
])
def test_garbled_device_fails(tmp_path, line):
    text = f".subckt bad vdd vss in out\n{line}\n.ends bad\n"
    with pytest.raises(area.AreaError):
        cells = area.read_cells(netlist(tmp_path, INVERTER, text))
        area.block(cells, "bad")


def test_missing_subcircuit_fails(tmp_path):
    cells = area.read_cells(netlist(tmp_path, ".subckt core a b\nX1 a b c d nothere\n.ends core\n"))
    with pytest.raises(area.AreaError):
        area.block(cells, "core")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.main([str(tmp_path)])


# PROJECT NETLISTS
def test_project_netlists_are_read(capsys):
    area.main([])
    table = capsys.readouterr().out
    assert "| dco | 1 |" in table
    assert "| dcc | 1 |" in table
    assert "| total |" in table
