.subckt tdc_ring vdd vss en enb trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14

* GATED STAGES
* Each stage has its own enable pair, so a stopped ring keeps every node, a partial edge included.
Npe0 u0 enb vdd vdd pmos_rvt nfin=3 l=21n
Np0 ph0 ph14 u0 vdd pmos_rvt nfin=3 l=21n
Nn0 ph0 ph14 d0 vss nmos_rvt nfin=3 l=21n
Nne0 d0 en vss vss nmos_rvt nfin=3 l=21n
Npe1 u1 enb vdd vdd pmos_rvt nfin=3 l=21n
Np1 ph1 ph0 u1 vdd pmos_rvt nfin=3 l=21n
Nn1 ph1 ph0 d1 vss nmos_rvt nfin=3 l=21n
Nne1 d1 en vss vss nmos_rvt nfin=3 l=21n
Npe2 u2 enb vdd vdd pmos_rvt nfin=3 l=21n
Np2 ph2 ph1 u2 vdd pmos_rvt nfin=3 l=21n
Nn2 ph2 ph1 d2 vss nmos_rvt nfin=3 l=21n
Nne2 d2 en vss vss nmos_rvt nfin=3 l=21n
Npe3 u3 enb vdd vdd pmos_rvt nfin=3 l=21n
Np3 ph3 ph2 u3 vdd pmos_rvt nfin=3 l=21n
Nn3 ph3 ph2 d3 vss nmos_rvt nfin=3 l=21n
Nne3 d3 en vss vss nmos_rvt nfin=3 l=21n
Npe4 u4 enb vdd vdd pmos_rvt nfin=3 l=21n
Np4 ph4 ph3 u4 vdd pmos_rvt nfin=3 l=21n
Nn4 ph4 ph3 d4 vss nmos_rvt nfin=3 l=21n
Nne4 d4 en vss vss nmos_rvt nfin=3 l=21n
Npe5 u5 enb vdd vdd pmos_rvt nfin=3 l=21n
Np5 ph5 ph4 u5 vdd pmos_rvt nfin=3 l=21n
Nn5 ph5 ph4 d5 vss nmos_rvt nfin=3 l=21n
Nne5 d5 en vss vss nmos_rvt nfin=3 l=21n
Npe6 u6 enb vdd vdd pmos_rvt nfin=3 l=21n
Np6 ph6 ph5 u6 vdd pmos_rvt nfin=3 l=21n
Nn6 ph6 ph5 d6 vss nmos_rvt nfin=3 l=21n
Nne6 d6 en vss vss nmos_rvt nfin=3 l=21n
Npe7 u7 enb vdd vdd pmos_rvt nfin=3 l=21n
Np7 ph7 ph6 u7 vdd pmos_rvt nfin=3 l=21n
Nn7 ph7 ph6 d7 vss nmos_rvt nfin=3 l=21n
Nne7 d7 en vss vss nmos_rvt nfin=3 l=21n
Npe8 u8 enb vdd vdd pmos_rvt nfin=3 l=21n
Np8 ph8 ph7 u8 vdd pmos_rvt nfin=3 l=21n
Nn8 ph8 ph7 d8 vss nmos_rvt nfin=3 l=21n
Nne8 d8 en vss vss nmos_rvt nfin=3 l=21n
Npe9 u9 enb vdd vdd pmos_rvt nfin=3 l=21n
Np9 ph9 ph8 u9 vdd pmos_rvt nfin=3 l=21n
Nn9 ph9 ph8 d9 vss nmos_rvt nfin=3 l=21n
Nne9 d9 en vss vss nmos_rvt nfin=3 l=21n
Npe10 u10 enb vdd vdd pmos_rvt nfin=3 l=21n
Np10 ph10 ph9 u10 vdd pmos_rvt nfin=3 l=21n
Nn10 ph10 ph9 d10 vss nmos_rvt nfin=3 l=21n
Nne10 d10 en vss vss nmos_rvt nfin=3 l=21n
Npe11 u11 enb vdd vdd pmos_rvt nfin=3 l=21n
Np11 ph11 ph10 u11 vdd pmos_rvt nfin=3 l=21n
Nn11 ph11 ph10 d11 vss nmos_rvt nfin=3 l=21n
Nne11 d11 en vss vss nmos_rvt nfin=3 l=21n
Npe12 u12 enb vdd vdd pmos_rvt nfin=3 l=21n
Np12 ph12 ph11 u12 vdd pmos_rvt nfin=3 l=21n
Nn12 ph12 ph11 d12 vss nmos_rvt nfin=3 l=21n
Nne12 d12 en vss vss nmos_rvt nfin=3 l=21n
Npe13 u13 enb vdd vdd pmos_rvt nfin=3 l=21n
Np13 ph13 ph12 u13 vdd pmos_rvt nfin=3 l=21n
Nn13 ph13 ph12 d13 vss nmos_rvt nfin=3 l=21n
Nne13 d13 en vss vss nmos_rvt nfin=3 l=21n
Npe14 u14 enb vdd vdd pmos_rvt nfin=3 l=21n
Np14 ph14 ph13 u14 vdd pmos_rvt nfin=3 l=21n
Nn14 ph14 ph13 d14 vss nmos_rvt nfin=3 l=21n
Nne14 d14 en vss vss nmos_rvt nfin=3 l=21n

* TRIM LOADS
* A unit loads its node only while its trim bit is high, when the channel can invert under a low node.
* Bits go to stages in a scattered order, so that at any thermometer word every pair of stages
* (one vernier step) carries within one unit of its share and the step stays even around the ring.
Nt0 trim0 ph0 trim0 trim0 pmos_rvt nfin=8 l=21n
Nt1 trim13 ph1 trim13 trim13 pmos_rvt nfin=8 l=21n
Nt2 trim2 ph2 trim2 trim2 pmos_rvt nfin=8 l=21n
Nt3 trim8 ph3 trim8 trim8 pmos_rvt nfin=8 l=21n
Nt4 trim5 ph4 trim5 trim5 pmos_rvt nfin=8 l=21n
Nt5 trim10 ph5 trim10 trim10 pmos_rvt nfin=8 l=21n
Nt6 trim7 ph6 trim7 trim7 pmos_rvt nfin=8 l=21n
Nt7 trim1 ph7 trim1 trim1 pmos_rvt nfin=8 l=21n
Nt8 trim11 ph8 trim11 trim11 pmos_rvt nfin=8 l=21n
Nt9 trim4 ph9 trim4 trim4 pmos_rvt nfin=8 l=21n
Nt10 trim12 ph10 trim12 trim12 pmos_rvt nfin=8 l=21n
Nt11 trim6 ph11 trim6 trim6 pmos_rvt nfin=8 l=21n
Nt12 trim14 ph12 trim14 trim14 pmos_rvt nfin=8 l=21n
Nt13 trim3 ph13 trim3 trim3 pmos_rvt nfin=8 l=21n
Nt14 trim9 ph14 trim9 trim9 pmos_rvt nfin=8 l=21n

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
.ends tdc_ring
