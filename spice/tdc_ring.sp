.subckt tdc_ring vdd vss en enb trim0 trim1 trim2 trim3 trim4 rl rlb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14

* GATED STAGES
* Each stage has its own enable pair, so a stopped ring keeps every node, a partial edge included.
Npe0 u0 enb vdd vdd pmos_slvt nfin=3 l=21n  $ small, since fifteen enables load each arbiter driver
Np0 ph0 ph14 u0 vdd pmos_slvt nfin=3 l=46n  $ weak pull-up, which lowers the corner spread of the trim
Nn0 ph0 ph14 d0 vss nmos_slvt nfin=8 l=46n  $ long channels set the position delay
Nne0 d0 en vss vss nmos_slvt nfin=4 l=21n
Npe1 u1 enb vdd vdd pmos_slvt nfin=3 l=21n
Np1 ph1 ph0 u1 vdd pmos_slvt nfin=3 l=46n
Nn1 ph1 ph0 d1 vss nmos_slvt nfin=8 l=46n
Nne1 d1 en vss vss nmos_slvt nfin=4 l=21n
Npe2 u2 enb vdd vdd pmos_slvt nfin=3 l=21n
Np2 ph2 ph1 u2 vdd pmos_slvt nfin=3 l=46n
Nn2 ph2 ph1 d2 vss nmos_slvt nfin=8 l=46n
Nne2 d2 en vss vss nmos_slvt nfin=4 l=21n
Npe3 u3 enb vdd vdd pmos_slvt nfin=3 l=21n
Np3 ph3 ph2 u3 vdd pmos_slvt nfin=3 l=46n
Nn3 ph3 ph2 d3 vss nmos_slvt nfin=8 l=46n
Nne3 d3 en vss vss nmos_slvt nfin=4 l=21n
Npe4 u4 enb vdd vdd pmos_slvt nfin=3 l=21n
Np4 ph4 ph3 u4 vdd pmos_slvt nfin=3 l=46n
Nn4 ph4 ph3 d4 vss nmos_slvt nfin=8 l=46n
Nne4 d4 en vss vss nmos_slvt nfin=4 l=21n
Npe5 u5 enb vdd vdd pmos_slvt nfin=3 l=21n
Np5 ph5 ph4 u5 vdd pmos_slvt nfin=3 l=46n
Nn5 ph5 ph4 d5 vss nmos_slvt nfin=8 l=46n
Nne5 d5 en vss vss nmos_slvt nfin=4 l=21n
Npe6 u6 enb vdd vdd pmos_slvt nfin=3 l=21n
Np6 ph6 ph5 u6 vdd pmos_slvt nfin=3 l=46n
Nn6 ph6 ph5 d6 vss nmos_slvt nfin=8 l=46n
Nne6 d6 en vss vss nmos_slvt nfin=4 l=21n
Npe7 u7 enb vdd vdd pmos_slvt nfin=3 l=21n
Np7 ph7 ph6 u7 vdd pmos_slvt nfin=3 l=46n
Nn7 ph7 ph6 d7 vss nmos_slvt nfin=8 l=46n
Nne7 d7 en vss vss nmos_slvt nfin=4 l=21n
Npe8 u8 enb vdd vdd pmos_slvt nfin=3 l=21n
Np8 ph8 ph7 u8 vdd pmos_slvt nfin=3 l=46n
Nn8 ph8 ph7 d8 vss nmos_slvt nfin=8 l=46n
Nne8 d8 en vss vss nmos_slvt nfin=4 l=21n
Npe9 u9 enb vdd vdd pmos_slvt nfin=3 l=21n
Np9 ph9 ph8 u9 vdd pmos_slvt nfin=3 l=46n
Nn9 ph9 ph8 d9 vss nmos_slvt nfin=8 l=46n
Nne9 d9 en vss vss nmos_slvt nfin=4 l=21n
Npe10 u10 enb vdd vdd pmos_slvt nfin=3 l=21n
Np10 ph10 ph9 u10 vdd pmos_slvt nfin=3 l=46n
Nn10 ph10 ph9 d10 vss nmos_slvt nfin=8 l=46n
Nne10 d10 en vss vss nmos_slvt nfin=4 l=21n
Npe11 u11 enb vdd vdd pmos_slvt nfin=3 l=21n
Np11 ph11 ph10 u11 vdd pmos_slvt nfin=3 l=46n
Nn11 ph11 ph10 d11 vss nmos_slvt nfin=8 l=46n
Nne11 d11 en vss vss nmos_slvt nfin=4 l=21n
Npe12 u12 enb vdd vdd pmos_slvt nfin=3 l=21n
Np12 ph12 ph11 u12 vdd pmos_slvt nfin=3 l=46n
Nn12 ph12 ph11 d12 vss nmos_slvt nfin=8 l=46n
Nne12 d12 en vss vss nmos_slvt nfin=4 l=21n
Npe13 u13 enb vdd vdd pmos_slvt nfin=3 l=21n
Np13 ph13 ph12 u13 vdd pmos_slvt nfin=3 l=46n
Nn13 ph13 ph12 d13 vss nmos_slvt nfin=8 l=46n
Nne13 d13 en vss vss nmos_slvt nfin=4 l=21n
Npe14 u14 enb vdd vdd pmos_slvt nfin=3 l=21n
Np14 ph14 ph13 u14 vdd pmos_slvt nfin=3 l=46n
Nn14 ph14 ph13 d14 vss nmos_slvt nfin=8 l=46n
Nne14 d14 en vss vss nmos_slvt nfin=4 l=21n

* REALIGN
* Even nodes low and odd nodes high, so the edge is about to rise at node 0.
Nr0 ph0 rl vss vss nmos_rvt nfin=1 l=21n  $ smallest device, to add little load
Nr1 ph1 rlb vdd vdd pmos_rvt nfin=1 l=21n
Nr2 ph2 rl vss vss nmos_rvt nfin=1 l=21n
Nr3 ph3 rlb vdd vdd pmos_rvt nfin=1 l=21n
Nr4 ph4 rl vss vss nmos_rvt nfin=1 l=21n
Nr5 ph5 rlb vdd vdd pmos_rvt nfin=1 l=21n
Nr6 ph6 rl vss vss nmos_rvt nfin=1 l=21n
Nr7 ph7 rlb vdd vdd pmos_rvt nfin=1 l=21n
Nr8 ph8 rl vss vss nmos_rvt nfin=1 l=21n
Nr9 ph9 rlb vdd vdd pmos_rvt nfin=1 l=21n
Nr10 ph10 rl vss vss nmos_rvt nfin=1 l=21n
Nr11 ph11 rlb vdd vdd pmos_rvt nfin=1 l=21n
Nr12 ph12 rl vss vss nmos_rvt nfin=1 l=21n
Nr13 ph13 rlb vdd vdd pmos_rvt nfin=1 l=21n
Nr14 ph14 rl vss vss nmos_rvt nfin=1 l=21n

* TRIM LOADS
* A load counts only while its bit is high, when the channel inverts under a low node, so it slows
* mostly the rising edge at its own node. Bits 3 and 4 load every stage alike. The loads of bits 0 to 2
* sit on a few stages, placed and sized so that every local step stays within 0.5 ps of the mean.
* bit 4
Nt4s0 trim4 ph0 trim4 trim4 pmos_slvt nfin=1 l=79n  $ long channel holds the step over the corners
Nt4s1 trim4 ph1 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s2 trim4 ph2 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s3 trim4 ph3 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s4 trim4 ph4 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s5 trim4 ph5 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s6 trim4 ph6 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s7 trim4 ph7 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s8 trim4 ph8 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s9 trim4 ph9 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s10 trim4 ph10 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s11 trim4 ph11 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s12 trim4 ph12 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s13 trim4 ph13 trim4 trim4 pmos_slvt nfin=1 l=79n
Nt4s14 trim4 ph14 trim4 trim4 pmos_slvt nfin=1 l=79n
* bit 3
Nt3s0 trim3 ph0 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s1 trim3 ph1 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s2 trim3 ph2 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s3 trim3 ph3 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s4 trim3 ph4 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s5 trim3 ph5 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s6 trim3 ph6 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s7 trim3 ph7 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s8 trim3 ph8 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s9 trim3 ph9 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s10 trim3 ph10 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s11 trim3 ph11 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s12 trim3 ph12 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s13 trim3 ph13 trim3 trim3 pmos_slvt nfin=1 l=39n
Nt3s14 trim3 ph14 trim3 trim3 pmos_slvt nfin=1 l=39n
* bit 2
Nt2s1 trim2 ph1 trim2 trim2 pmos_slvt nfin=1 l=32n
Nt2s3 trim2 ph3 trim2 trim2 pmos_slvt nfin=1 l=44n
Nt2s4 trim2 ph4 trim2 trim2 pmos_slvt nfin=1 l=28n
Nt2s6 trim2 ph6 trim2 trim2 pmos_slvt nfin=1 l=48n
Nt2s8 trim2 ph8 trim2 trim2 pmos_slvt nfin=1 l=33n
Nt2s10 trim2 ph10 trim2 trim2 pmos_slvt nfin=1 l=38n
Nt2s12 trim2 ph12 trim2 trim2 pmos_slvt nfin=1 l=21n
Nt2s14 trim2 ph14 trim2 trim2 pmos_slvt nfin=1 l=48n
* bit 1
Nt1s2 trim1 ph2 trim1 trim1 pmos_slvt nfin=1 l=26n
Nt1s5 trim1 ph5 trim1 trim1 pmos_slvt nfin=1 l=34n
Nt1s9 trim1 ph9 trim1 trim1 pmos_slvt nfin=1 l=32n
Nt1s11 trim1 ph11 trim1 trim1 pmos_slvt nfin=1 l=21n
Nt1s13 trim1 ph13 trim1 trim1 pmos_slvt nfin=1 l=32n
* bit 0
Nt0s0 trim0 ph0 trim0 trim0 pmos_slvt nfin=1 l=28n
Nt0s7 trim0 ph7 trim0 trim0 pmos_slvt nfin=1 l=23n
Nt0s12 trim0 ph12 trim0 trim0 pmos_slvt nfin=1 l=21n

* WIRE LOADS
Cph0 ph0 vss {cwire}
Cu0 u0 vss {cwire}
Cd0 d0 vss {cwire}
Cph1 ph1 vss {cwire}
Cu1 u1 vss {cwire}
Cd1 d1 vss {cwire}
Cph2 ph2 vss {cwire}
Cu2 u2 vss {cwire}
Cd2 d2 vss {cwire}
Cph3 ph3 vss {cwire}
Cu3 u3 vss {cwire}
Cd3 d3 vss {cwire}
Cph4 ph4 vss {cwire}
Cu4 u4 vss {cwire}
Cd4 d4 vss {cwire}
Cph5 ph5 vss {cwire}
Cu5 u5 vss {cwire}
Cd5 d5 vss {cwire}
Cph6 ph6 vss {cwire}
Cu6 u6 vss {cwire}
Cd6 d6 vss {cwire}
Cph7 ph7 vss {cwire}
Cu7 u7 vss {cwire}
Cd7 d7 vss {cwire}
Cph8 ph8 vss {cwire}
Cu8 u8 vss {cwire}
Cd8 d8 vss {cwire}
Cph9 ph9 vss {cwire}
Cu9 u9 vss {cwire}
Cd9 d9 vss {cwire}
Cph10 ph10 vss {cwire}
Cu10 u10 vss {cwire}
Cd10 d10 vss {cwire}
Cph11 ph11 vss {cwire}
Cu11 u11 vss {cwire}
Cd11 d11 vss {cwire}
Cph12 ph12 vss {cwire}
Cu12 u12 vss {cwire}
Cd12 d12 vss {cwire}
Cph13 ph13 vss {cwire}
Cu13 u13 vss {cwire}
Cd13 d13 vss {cwire}
Cph14 ph14 vss {cwire}
Cu14 u14 vss {cwire}
Cd14 d14 vss {cwire}

* BALLAST
* A stopped stage leaves its header node near 0.4 V and its footer node just below ground, and both snap
* back within a step or two when the enables turn on. Without this charge that step failed to converge at ff.
Cbu0 u0 vss {0.15f*cscale}  $ keeps the restart of a stopped stage solvable
Cbd0 d0 vss {0.15f*cscale}
Cbu1 u1 vss {0.15f*cscale}
Cbd1 d1 vss {0.15f*cscale}
Cbu2 u2 vss {0.15f*cscale}
Cbd2 d2 vss {0.15f*cscale}
Cbu3 u3 vss {0.15f*cscale}
Cbd3 d3 vss {0.15f*cscale}
Cbu4 u4 vss {0.15f*cscale}
Cbd4 d4 vss {0.15f*cscale}
Cbu5 u5 vss {0.15f*cscale}
Cbd5 d5 vss {0.15f*cscale}
Cbu6 u6 vss {0.15f*cscale}
Cbd6 d6 vss {0.15f*cscale}
Cbu7 u7 vss {0.15f*cscale}
Cbd7 d7 vss {0.15f*cscale}
Cbu8 u8 vss {0.15f*cscale}
Cbd8 d8 vss {0.15f*cscale}
Cbu9 u9 vss {0.15f*cscale}
Cbd9 d9 vss {0.15f*cscale}
Cbu10 u10 vss {0.15f*cscale}
Cbd10 d10 vss {0.15f*cscale}
Cbu11 u11 vss {0.15f*cscale}
Cbd11 d11 vss {0.15f*cscale}
Cbu12 u12 vss {0.15f*cscale}
Cbd12 d12 vss {0.15f*cscale}
Cbu13 u13 vss {0.15f*cscale}
Cbd13 d13 vss {0.15f*cscale}
Cbu14 u14 vss {0.15f*cscale}
Cbd14 d14 vss {0.15f*cscale}
.ends tdc_ring
