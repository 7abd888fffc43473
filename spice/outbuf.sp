.subckt outbuf vdd vss in out

Np1 mid in vdd vdd pmos_rvt nfin=6
Nn1 mid in vss vss nmos_rvt nfin=6
Cw_mid mid vss {cwire}

* Sized for the corrector input, about 5 fF
Np2 out mid vdd vdd pmos_rvt nfin=18
Nn2 out mid vss vss nmos_rvt nfin=18
Cw_out out vss {cwire}

.ends outbuf
