import pytest

from rasvel.netlist import device_count

NETLIST = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=2
Nn y a vss vss nmos_rvt nfin=2
Cw y vss {cwire}
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss
+ inv
Nk y y vss vss nmos_rvt nfin=1 l=42n
.ends pair
"""


def test_counts_through_the_hierarchy():
    assert device_count(NETLIST, "inv") == 2
    assert device_count(NETLIST, "PAIR") == 5


def test_unknown_subcircuit_fails():
    with pytest.raises(ValueError):
        device_count(NETLIST, "nand")
    with pytest.raises(ValueError):
        device_count(NETLIST.replace(".subckt inv a y vdd vss", ".subckt buf a y vdd vss"), "pair")
