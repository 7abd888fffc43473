.subckt tdc_calmux vdd vss ref ckv cal0 cal1 cal2 ref_o ckv_o per perb frc cks skc skr

* MODE DECODE
* cal0 puts REF on the CKV side, cal1 removes the built-in skew and forces REF-first routing (lead
* mode), and cal2 selects ring-period mode, on the fast ring with cal0.
Npd1 nsel cal0 vdd vdd pmos_rvt nfin=1 l=21n
Npd2 csel cal2 nsel vdd pmos_rvt nfin=1 l=21n
Nnd1 csel cal0 vss vss nmos_rvt nfin=1 l=21n
Nnd2 csel cal2 vss vss nmos_rvt nfin=1 l=21n
Npd3 fastb cal0 vdd vdd pmos_rvt nfin=1 l=21n
Npd4 fastb cal2 vdd vdd pmos_rvt nfin=1 l=21n
Nnd3 fastb cal0 d1 vss nmos_rvt nfin=1 l=21n
Nnd4 d1 cal2 vss vss nmos_rvt nfin=1 l=21n
Npd5 cks fastb vdd vdd pmos_rvt nfin=1 l=21n
Nnd5 cks fastb vss vss nmos_rvt nfin=1 l=21n
Npd6 perb cal2 vdd vdd pmos_rvt nfin=1 l=21n
Nnd6 perb cal2 vss vss nmos_rvt nfin=1 l=21n
Npd7 per perb vdd vdd pmos_rvt nfin=1 l=21n
Nnd7 per perb vss vss nmos_rvt nfin=1 l=21n
Npd8 cal1b cal1 vdd vdd pmos_rvt nfin=1 l=21n
Nnd8 cal1b cal1 vss vss nmos_rvt nfin=1 l=21n
Npd9 frc cal1b vdd vdd pmos_rvt nfin=1 l=21n
Npd10 frc fastb vdd vdd pmos_rvt nfin=1 l=21n
Nnd9 frc cal1b d2 vss nmos_rvt nfin=1 l=21n
Nnd10 d2 fastb vss vss nmos_rvt nfin=1 l=21n

* SKEW SWITCH
* The channels of the two skew capacitors take a burst of charge at every edge, so they hang on strong
* pull-downs of the same size. The CKV side is always on; the REF side only in lead mode.
Nnd11 skc vdd vss vss nmos_rvt nfin=8 l=21n
Npd12 skr cal1 vdd vdd pmos_rvt nfin=2 l=21n
Nnd12 skr cal1 vss vss nmos_rvt nfin=8 l=21n

* CKV PIN LOAD
* The REF pin drives two NAND inputs and the CKV pin one, so CKV carries a dummy of the second.
Npk9 vdd ckv vdd vdd pmos_rvt nfin=2 l=21n
Nnk9 vss ckv vss vss nmos_rvt nfin=2 l=21n

* CKV SIDE, NAND-NAND MUX
* CKV in normal mode, REF in zero-input, lead and fast ring-period modes, nothing in slow ring-period mode.
Npk1 k1 ckv vdd vdd pmos_rvt nfin=2 l=21n
Npk2 k1 csel vdd vdd pmos_rvt nfin=2 l=21n
Nnk1 k1 ckv k3 vss nmos_rvt nfin=2 l=21n
Nnk2 k3 csel vss vss nmos_rvt nfin=2 l=21n
Npk3 k2 ref vdd vdd pmos_rvt nfin=2 l=21n
Npk4 k2 cal0 vdd vdd pmos_rvt nfin=2 l=21n
Nnk3 k2 ref k4 vss nmos_rvt nfin=2 l=21n
Nnk4 k4 cal0 vss vss nmos_rvt nfin=2 l=21n
Npk5 ckv_o k1 vdd vdd pmos_rvt nfin=2 l=21n
Npk6 ckv_o k2 vdd vdd pmos_rvt nfin=2 l=21n
* The pull-down is split into two stacks of opposite order so that CKV in normal mode and REF in
* zero-input mode see the same delay, which the offset trim relies on.
Nnk5 ckv_o k1 k5 vss nmos_rvt nfin=1 l=21n
Nnk6 k5 k2 vss vss nmos_rvt nfin=1 l=21n
Nnk7 ckv_o k2 k6 vss nmos_rvt nfin=1 l=21n
Nnk8 k6 k1 vss vss nmos_rvt nfin=1 l=21n

* REF SIDE, SAME GATES
* In zero-input and lead modes both outputs follow REF through a NAND pair whose other inputs are high.
Npj1 j1 ref vdd vdd pmos_rvt nfin=2 l=21n
Npj2 j1 fastb vdd vdd pmos_rvt nfin=2 l=21n
Nnj1 j1 ref j3 vss nmos_rvt nfin=2 l=21n
Nnj2 j3 fastb vss vss nmos_rvt nfin=2 l=21n
Npj5 ref_o j1 vdd vdd pmos_rvt nfin=2 l=21n
Npj6 ref_o vdd vdd vdd pmos_rvt nfin=2 l=21n
Nnj5 ref_o j1 j5 vss nmos_rvt nfin=1 l=21n
Nnj6 j5 vdd vss vss nmos_rvt nfin=1 l=21n
Nnj7 ref_o vdd j6 vss nmos_rvt nfin=1 l=21n
Nnj8 j6 j1 vss vss nmos_rvt nfin=1 l=21n

* WIRE LOADS
Cnsel nsel vss {cwire}
Ccsel csel vss {cwire}
Cfastb fastb vss {cwire}
Ccal1b cal1b vss {cwire}
Cd1 d1 vss {cwire}
Cd2 d2 vss {cwire}
Ck1 k1 vss {cwire}
Ck2 k2 vss {cwire}
Ck3 k3 vss {cwire}
Ck4 k4 vss {cwire}
Ck5 k5 vss {cwire}
Ck6 k6 vss {cwire}
Cj1 j1 vss {cwire}
Cj3 j3 vss {cwire}
Cj5 j5 vss {cwire}
Cj6 j6 vss {cwire}
.ends tdc_calmux
