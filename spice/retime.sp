* TSPC flop on the DCO clock that retimes div_out into CKV
.subckt retime vdd vss d ck q

* STAGE 1, TRANSPARENT WHILE CK LOW
Np1 s1 d vdd vdd pmos_rvt nfin=2 l=21n
Np2 a ck s1 vdd pmos_rvt nfin=2 l=21n
Nn1 a d vss vss nmos_rvt nfin=1 l=21n

* STAGE 2, PRECHARGED WHILE CK LOW
Np3 b ck vdd vdd pmos_rvt nfin=2 l=21n
Nn2 b a s2 vss nmos_rvt nfin=2 l=21n
Nn3 s2 ck vss vss nmos_rvt nfin=2 l=21n

* STAGE 3
Np4 qb b vdd vdd pmos_rvt nfin=2 l=21n
Nn4 qb ck s3 vss nmos_rvt nfin=2 l=21n
Nn5 s3 b vss vss nmos_rvt nfin=2 l=21n

* OUTPUT DRIVER
Np5 q qb vdd vdd pmos_rvt nfin=3 l=21n
Nn6 q qb vss vss nmos_rvt nfin=3 l=21n

* WIRE LOADS
Cs1 s1 vss {cwire}
Ca a vss {cwire}
Cb b vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cqb qb vss {cwire}
Cq q vss {cwire}
.ends retime
