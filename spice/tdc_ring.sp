.subckt tdc_ring vdd vss en enb trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14

* GATED STAGES
* Each stage has its own enable pair, so a stopped ring keeps every node, a partial edge included.
* The enables sit next to the output, so the inner nodes follow the input while stopped and a
* restarted stage drives at full strength at once.
Np0 u0 ph14 vdd vdd pmos_rvt nfin=3 l=21n
Npe0 ph0 enb u0 vdd pmos_rvt nfin=3 l=21n
Nne0 ph0 en d0 vss nmos_rvt nfin=3 l=21n
Nn0 d0 ph14 vss vss nmos_rvt nfin=3 l=21n
Np1 u1 ph0 vdd vdd pmos_rvt nfin=3 l=21n
Npe1 ph1 enb u1 vdd pmos_rvt nfin=3 l=21n
Nne1 ph1 en d1 vss nmos_rvt nfin=3 l=21n
Nn1 d1 ph0 vss vss nmos_rvt nfin=3 l=21n
Np2 u2 ph1 vdd vdd pmos_rvt nfin=3 l=21n
Npe2 ph2 enb u2 vdd pmos_rvt nfin=3 l=21n
Nne2 ph2 en d2 vss nmos_rvt nfin=3 l=21n
Nn2 d2 ph1 vss vss nmos_rvt nfin=3 l=21n
Np3 u3 ph2 vdd vdd pmos_rvt nfin=3 l=21n
Npe3 ph3 enb u3 vdd pmos_rvt nfin=3 l=21n
Nne3 ph3 en d3 vss nmos_rvt nfin=3 l=21n
Nn3 d3 ph2 vss vss nmos_rvt nfin=3 l=21n
Np4 u4 ph3 vdd vdd pmos_rvt nfin=3 l=21n
Npe4 ph4 enb u4 vdd pmos_rvt nfin=3 l=21n
Nne4 ph4 en d4 vss nmos_rvt nfin=3 l=21n
Nn4 d4 ph3 vss vss nmos_rvt nfin=3 l=21n
Np5 u5 ph4 vdd vdd pmos_rvt nfin=3 l=21n
Npe5 ph5 enb u5 vdd pmos_rvt nfin=3 l=21n
Nne5 ph5 en d5 vss nmos_rvt nfin=3 l=21n
Nn5 d5 ph4 vss vss nmos_rvt nfin=3 l=21n
Np6 u6 ph5 vdd vdd pmos_rvt nfin=3 l=21n
Npe6 ph6 enb u6 vdd pmos_rvt nfin=3 l=21n
Nne6 ph6 en d6 vss nmos_rvt nfin=3 l=21n
Nn6 d6 ph5 vss vss nmos_rvt nfin=3 l=21n
Np7 u7 ph6 vdd vdd pmos_rvt nfin=3 l=21n
Npe7 ph7 enb u7 vdd pmos_rvt nfin=3 l=21n
Nne7 ph7 en d7 vss nmos_rvt nfin=3 l=21n
Nn7 d7 ph6 vss vss nmos_rvt nfin=3 l=21n
Np8 u8 ph7 vdd vdd pmos_rvt nfin=3 l=21n
Npe8 ph8 enb u8 vdd pmos_rvt nfin=3 l=21n
Nne8 ph8 en d8 vss nmos_rvt nfin=3 l=21n
Nn8 d8 ph7 vss vss nmos_rvt nfin=3 l=21n
Np9 u9 ph8 vdd vdd pmos_rvt nfin=3 l=21n
Npe9 ph9 enb u9 vdd pmos_rvt nfin=3 l=21n
Nne9 ph9 en d9 vss nmos_rvt nfin=3 l=21n
Nn9 d9 ph8 vss vss nmos_rvt nfin=3 l=21n
Np10 u10 ph9 vdd vdd pmos_rvt nfin=3 l=21n
Npe10 ph10 enb u10 vdd pmos_rvt nfin=3 l=21n
Nne10 ph10 en d10 vss nmos_rvt nfin=3 l=21n
Nn10 d10 ph9 vss vss nmos_rvt nfin=3 l=21n
Np11 u11 ph10 vdd vdd pmos_rvt nfin=3 l=21n
Npe11 ph11 enb u11 vdd pmos_rvt nfin=3 l=21n
Nne11 ph11 en d11 vss nmos_rvt nfin=3 l=21n
Nn11 d11 ph10 vss vss nmos_rvt nfin=3 l=21n
Np12 u12 ph11 vdd vdd pmos_rvt nfin=3 l=21n
Npe12 ph12 enb u12 vdd pmos_rvt nfin=3 l=21n
Nne12 ph12 en d12 vss nmos_rvt nfin=3 l=21n
Nn12 d12 ph11 vss vss nmos_rvt nfin=3 l=21n
Np13 u13 ph12 vdd vdd pmos_rvt nfin=3 l=21n
Npe13 ph13 enb u13 vdd pmos_rvt nfin=3 l=21n
Nne13 ph13 en d13 vss nmos_rvt nfin=3 l=21n
Nn13 d13 ph12 vss vss nmos_rvt nfin=3 l=21n
Np14 u14 ph13 vdd vdd pmos_rvt nfin=3 l=21n
Npe14 ph14 enb u14 vdd pmos_rvt nfin=3 l=21n
Nne14 ph14 en d14 vss nmos_rvt nfin=3 l=21n
Nn14 d14 ph13 vss vss nmos_rvt nfin=3 l=21n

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
