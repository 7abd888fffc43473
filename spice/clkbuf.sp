.subckt clkbuf vdd_dco vss in out

* Small first stage, so the ring sees a fixed load of a few fins
Np1 mid in vdd_dco vdd_dco pmos_rvt nfin=8
Nn1 mid in vss vss nmos_rvt nfin=8
Cw_mid mid vss {cwire}

* Drives both div2 clocks, the retime clock and outbuf
Np2 out mid vdd_dco vdd_dco pmos_rvt nfin=24
Nn2 out mid vss vss nmos_rvt nfin=24
Cw_out out vss {cwire}

.ends clkbuf
