.subckt tdc_calmux vdd vss ref ckv cal0 cal1 ref_o ckv_o

* MODE DECODE
* Zero-input mode is cal0 high with cal1 low.
Npd1 cal1b cal1 vdd vdd pmos_rvt nfin=1 l=21n
Nnd1 cal1b cal1 vss vss nmos_rvt nfin=1 l=21n
Npd2 zerob cal0 vdd vdd pmos_rvt nfin=1 l=21n
Npd3 zerob cal1b vdd vdd pmos_rvt nfin=1 l=21n
Nnd2 zerob cal0 d1 vss nmos_rvt nfin=1 l=21n
Nnd3 d1 cal1b vss vss nmos_rvt nfin=1 l=21n
Npd4 zero zerob vdd vdd pmos_rvt nfin=1 l=21n
Nnd4 zero zerob vss vss nmos_rvt nfin=1 l=21n

* CKV SIDE, NAND-NAND MUX
* Both first-level gates are the same size, so zero-input mode sees the same delay as CKV does.
Npk1 k1 ckv vdd vdd pmos_rvt nfin=2 l=21n
Npk2 k1 zerob vdd vdd pmos_rvt nfin=2 l=21n
Nnk1 k1 ckv k3 vss nmos_rvt nfin=2 l=21n
Nnk2 k3 zerob vss vss nmos_rvt nfin=2 l=21n
Npk3 k2 ref vdd vdd pmos_rvt nfin=2 l=21n
Npk4 k2 zero vdd vdd pmos_rvt nfin=2 l=21n
Nnk3 k2 ref k4 vss nmos_rvt nfin=2 l=21n
Nnk4 k4 zero vss vss nmos_rvt nfin=2 l=21n
Npk5 ckv_o k1 vdd vdd pmos_rvt nfin=2 l=21n
Npk6 ckv_o k2 vdd vdd pmos_rvt nfin=2 l=21n
Nnk5 ckv_o k1 k5 vss nmos_rvt nfin=2 l=21n
Nnk6 k5 k2 vss vss nmos_rvt nfin=2 l=21n

* REF SIDE, SAME GATES
Npj1 j1 ref vdd vdd pmos_rvt nfin=2 l=21n
Npj2 j1 vdd vdd vdd pmos_rvt nfin=2 l=21n
Nnj1 j1 ref j3 vss nmos_rvt nfin=2 l=21n
Nnj2 j3 vdd vss vss nmos_rvt nfin=2 l=21n
Npj5 ref_o j1 vdd vdd pmos_rvt nfin=2 l=21n
Npj6 ref_o vdd vdd vdd pmos_rvt nfin=2 l=21n
Nnj5 ref_o j1 j5 vss nmos_rvt nfin=2 l=21n
Nnj6 j5 vdd vss vss nmos_rvt nfin=2 l=21n

* WIRE LOADS
Ccal1b cal1b vss {cwire}
Czerob zerob vss {cwire}
Cd1 d1 vss {cwire}
Czero zero vss {cwire}
Ck1 k1 vss {cwire}
Ck2 k2 vss {cwire}
Ck3 k3 vss {cwire}
Ck4 k4 vss {cwire}
Ck5 k5 vss {cwire}
Cj1 j1 vss {cwire}
Cj3 j3 vss {cwire}
Cj5 j5 vss {cwire}
Cref_o ref_o vss {cwire}
Cckv_o ckv_o vss {cwire}
.ends tdc_calmux
