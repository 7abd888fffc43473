.subckt tdc_arbiter vdd vss ref ckv caught en_s enb_s en_f enb_f sign sat clr clrb

* INPUT BUFFERS
* The extra load on the CKV side sets the built-in skew, so REF wins in lock.
Npr1 r1 ref vdd vdd pmos_rvt nfin=2 l=21n
Nnr1 r1 ref vss vss nmos_rvt nfin=2 l=21n
Npr2 r2 r1 vdd vdd pmos_rvt nfin=2 l=21n
Nnr2 r2 r1 vss vss nmos_rvt nfin=2 l=21n
Npc1 c1 ckv vdd vdd pmos_rvt nfin=2 l=21n
Nnc1 c1 ckv vss vss nmos_rvt nfin=2 l=21n
Npc2 c2 c1 vdd vdd pmos_rvt nfin=2 l=21n
Nnc2 c2 c1 vss vss nmos_rvt nfin=2 l=21n
Nskew vss c1 vss vss nmos_rvt nfin=56 l=21n  $ gate load, about 20 ps

* TIMER TAP
* The timer hangs on its own inverter so that its gate load does not slow the REF side; the CKV side gets the same load.
Nptr tref ref vdd vdd pmos_rvt nfin=1 l=21n
Nntr tref ref vss vss nmos_rvt nfin=1 l=21n
Nptc cdum ckv vdd vdd pmos_rvt nfin=1 l=21n
Nntc cdum ckv vss vss nmos_rvt nfin=1 l=21n
Nprh refh tref vdd vdd pmos_rvt nfin=1 l=21n
Nnrh refh tref vss vss nmos_rvt nfin=1 l=21n

* START LATCHES
* Nodes ar and ac are precharged by the reset pulse and fall on the first rising edge of their input.
Npa ar clrb vdd vdd pmos_rvt nfin=1 l=21n
Nna ar r2 vss vss nmos_rvt nfin=2 l=21n
Npsa sr ar vdd vdd pmos_rvt nfin=1 l=21n
Nnsa sr ar vss vss nmos_rvt nfin=1 l=21n
Nka ar sr vdd vdd pmos_rvt nfin=1 l=84n  $ weak keeper
Npc ac clrb vdd vdd pmos_rvt nfin=1 l=21n
Nnc ac c2 vss vss nmos_rvt nfin=2 l=21n
Npsc sc ac vdd vdd pmos_rvt nfin=1 l=21n
Nnsc sc ac vss vss nmos_rvt nfin=1 l=21n
Nkc ac sc vdd vdd pmos_rvt nfin=1 l=84n

* MUTEX
* Only the sign waits for it. The ring enables below take the first and the second edge directly.
Npm1 n1 sr vdd vdd pmos_rvt nfin=1 l=21n
Npm2 n1 n2 vdd vdd pmos_rvt nfin=1 l=21n
Nnm1 n1 sr m1 vss nmos_rvt nfin=1 l=21n
Nnm2 m1 n2 vss vss nmos_rvt nfin=1 l=21n
Npm3 n2 sc vdd vdd pmos_rvt nfin=1 l=21n
Npm4 n2 n1 vdd vdd pmos_rvt nfin=1 l=21n
Nnm3 n2 sc m2 vss nmos_rvt nfin=1 l=21n
Nnm4 m2 n1 vss vss nmos_rvt nfin=1 l=21n
Nps sign n1 vdd vdd pmos_rvt nfin=1 l=21n
Nns sign n1 vss vss nmos_rvt nfin=1 l=21n

* SLOW RING ENABLE, FIRST EDGE
Npe1 e1 ar vdd vdd pmos_rvt nfin=2 l=21n
Npe2 e1 ac vdd vdd pmos_rvt nfin=2 l=21n
Npe3 en_s stops e1 vdd pmos_rvt nfin=4 l=21n
Nne1 en_s ar e2 vss nmos_rvt nfin=1 l=21n
Nne2 e2 ac vss vss nmos_rvt nfin=1 l=21n
Nne3 en_s stops vss vss nmos_rvt nfin=1 l=21n
Npe4 enb_s en_s vdd vdd pmos_rvt nfin=2 l=21n
Nne4 enb_s en_s vss vss nmos_rvt nfin=2 l=21n

* FAST RING ENABLE, SECOND EDGE
* The series pull-up is split into two branches of opposite order so that neither input is favoured.
Npf1 f1 stopf vdd vdd pmos_rvt nfin=6 l=21n
Npf2 f2 ar f1 vdd pmos_rvt nfin=3 l=21n
Npf3 en_f ac f2 vdd pmos_rvt nfin=3 l=21n
Npf4 f3 ac f1 vdd pmos_rvt nfin=3 l=21n
Npf5 en_f ar f3 vdd pmos_rvt nfin=3 l=21n
Nnf1 en_f ar vss vss nmos_rvt nfin=1 l=21n
Nnf2 en_f ac vss vss nmos_rvt nfin=1 l=21n
Nnf3 en_f stopf vss vss nmos_rvt nfin=3 l=21n
Npf6 enb_f en_f vdd vdd pmos_rvt nfin=2 l=21n
Nnf6 enb_f en_f vss vss nmos_rvt nfin=2 l=21n

* CATCH LINE
Nlc caught clr vss vss nmos_rvt nfin=1 l=21n
Npl catchb caught vdd vdd pmos_rvt nfin=1 l=21n
Nnl catchb caught vss vss nmos_rvt nfin=1 l=21n
Nkl1 caught catchb vdd vdd pmos_rvt nfin=1 l=84n  $ weak keepers, the samplers pull up
Nkl2 caught catchb vss vss nmos_rvt nfin=1 l=200n

* STOPS
* The slow ring is stopped a few ps after the fast one so that both advance the same number of steps.
Nps1 stopf catchb vdd vdd pmos_rvt nfin=1 l=21n
Nps2 stopf tmrxb vdd vdd pmos_rvt nfin=1 l=21n
Nns1 stopf catchb s1 vss nmos_rvt nfin=2 l=21n
Nns2 s1 tmrxb vss vss nmos_rvt nfin=2 l=21n
Nps3 stops catchb vdd vdd pmos_rvt nfin=1 l=21n
Nps4 stops tmrxb vdd vdd pmos_rvt nfin=1 l=21n
Nns3 stops catchb s2 vss nmos_rvt nfin=2 l=21n
Nns4 s2 tmrxb vss vss nmos_rvt nfin=2 l=21n
Nsd vss stops vss vss nmos_rvt nfin=12 l=21n  $ delay load for the slow stop

* STOP TIMER
* Long-channel inverters track the ring over corners better than an RC would.
Npt1 t1 tref vdd vdd pmos_rvt nfin=1 l=450n
Nnt1 t1 tref vss vss nmos_rvt nfin=1 l=450n
Npt2 t2 t1 vdd vdd pmos_rvt nfin=1 l=450n
Nnt2 t2 t1 vss vss nmos_rvt nfin=1 l=450n
Npt3 t3 t2 vdd vdd pmos_rvt nfin=1 l=450n
Nnt3 t3 t2 vss vss nmos_rvt nfin=1 l=450n
Npt4 t4 t3 vdd vdd pmos_rvt nfin=1 l=450n
Nnt4 t4 t3 vss vss nmos_rvt nfin=1 l=450n
Npt5 tmr t4 vdd vdd pmos_rvt nfin=1 l=450n
Nnt5 tmr t4 vss vss nmos_rvt nfin=1 l=450n

* RESET PULSE
* High from one to two timer stages after REF falls, after the logic has taken the code.
Npr3 p1 t1 vdd vdd pmos_rvt nfin=1 l=21n
Npr4 clr t2 p1 vdd pmos_rvt nfin=1 l=21n
Nnr3 clr t1 vss vss nmos_rvt nfin=1 l=21n
Nnr4 clr t2 vss vss nmos_rvt nfin=1 l=21n
Npr5 clrb clr vdd vdd pmos_rvt nfin=2 l=21n
Nnr5 clrb clr vss vss nmos_rvt nfin=2 l=21n

* TIMER STOP
* Latched until the reset pulse, because the timer output stays high into the next low phase of REF.
Npx1 tmrxb clrb vdd vdd pmos_rvt nfin=1 l=21n
Nnx1 tmrxb tmr x1 vss nmos_rvt nfin=1 l=21n
Nnx2 x1 refh vss vss nmos_rvt nfin=1 l=21n
Npx3 tmrx tmrxb vdd vdd pmos_rvt nfin=1 l=21n
Nnx3 tmrx tmrxb vss vss nmos_rvt nfin=1 l=21n
Nkx tmrxb tmrx vdd vdd pmos_rvt nfin=1 l=84n

* SATURATION FLAG
Npq satn clrb vdd vdd pmos_rvt nfin=1 l=21n
Nnq1 satn tmr q1 vss nmos_rvt nfin=1 l=21n
Nnq2 q1 catchb q2 vss nmos_rvt nfin=1 l=21n
Nnq3 q2 refh vss vss nmos_rvt nfin=1 l=21n
Npq2 sat satn vdd vdd pmos_rvt nfin=1 l=21n
Nnq4 sat satn vss vss nmos_rvt nfin=1 l=21n
Nkq satn sat vdd vdd pmos_rvt nfin=1 l=84n

* WIRE LOADS
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Cc1 c1 vss {cwire}
Cc2 c2 vss {cwire}
Ctref tref vss {cwire}
Ccdum cdum vss {cwire}
Crefh refh vss {cwire}
Car ar vss {cwire}
Csr sr vss {cwire}
Cac ac vss {cwire}
Csc sc vss {cwire}
Cn1 n1 vss {cwire}
Cn2 n2 vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Ce1 e1 vss {cwire}
Cstops stops vss {cwire}
Ce2 e2 vss {cwire}
Cf1 f1 vss {cwire}
Cstopf stopf vss {cwire}
Cf2 f2 vss {cwire}
Cf3 f3 vss {cwire}
Ccatchb catchb vss {cwire}
Ctmrxb tmrxb vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Ct1 t1 vss {cwire}
Ct2 t2 vss {cwire}
Ct3 t3 vss {cwire}
Ct4 t4 vss {cwire}
Ctmr tmr vss {cwire}
Cp1 p1 vss {cwire}
Cx1 x1 vss {cwire}
Ctmrx tmrx vss {cwire}
Csatn satn vss {cwire}
Cq1 q1 vss {cwire}
Cq2 q2 vss {cwire}
Cen_s en_s vss {cwire}
Cenb_s enb_s vss {cwire}
Cen_f en_f vss {cwire}
Cenb_f enb_f vss {cwire}
Csign sign vss {cwire}
Csat sat vss {cwire}
Cclr clr vss {cwire}
Cclrb clrb vss {cwire}
.ends tdc_arbiter
