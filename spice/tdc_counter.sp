.subckt tdc_counter vdd vss cks ckf sel clr en_s en_f rlb count0 count1 count2 ckq

* CLOCK MUX
* Each ring node sees only the outer gates of a clocked inverter, so both rings carry the same load at either sel.
Npsel selb sel vdd vdd pmos_rvt nfin=1 l=21n
Nnsel selb sel vss vss nmos_rvt nfin=1 l=21n
Npa1 xa cks xh vdd pmos_rvt nfin=1 l=21n
Npa2 ckm sel xa vdd pmos_rvt nfin=1 l=21n
Nna2 ckm selb ya vss nmos_rvt nfin=1 l=21n
Nna1 ya cks yh vss nmos_rvt nfin=1 l=21n
Npb1 xb ckf xh vdd pmos_rvt nfin=1 l=21n
Npb2 ckm selb xb vdd pmos_rvt nfin=1 l=21n
Nnb2 ckm sel yb vss nmos_rvt nfin=1 l=21n
Nnb1 yb ckf yh vss nmos_rvt nfin=1 l=21n
Npx xh hold vdd vdd pmos_rvt nfin=2 l=21n  $ rail cuts shared by both paths, two fins so the third device in the stack costs little
Nnx yh holdb vss vss nmos_rvt nfin=2 l=21n

* HOLD
* A stopped ring can hold node 0 partway up while leakage moves it, so once both rings are stopped the
* clock paths are cut and ckm is latched. The slow pull-up lets ckm settle on node 0 as it stopped first,
* because a latch closed at the stop itself reads node 0 late.
Nph1 hm en_s vdd vdd pmos_rvt nfin=1 l=200n  $ long, sets the hold delay
Nph2 hold en_f hm vdd pmos_rvt nfin=1 l=200n
Nnh1 hold en_s vss vss nmos_rvt nfin=1 l=21n  $ either enable releases the hold at once
Nnh2 hold en_f vss vss nmos_rvt nfin=1 l=21n
Nph3 holdb hold vdd vdd pmos_rvt nfin=1 l=21n
Nnh3 holdb hold vss vss nmos_rvt nfin=1 l=21n

* CLOCK LATCH
Npc cka ckm vdd vdd pmos_rvt nfin=1 l=21n
Nnc cka ckm vss vss nmos_rvt nfin=1 l=21n
Npl1 kp cka vdd vdd pmos_rvt nfin=1 l=21n
Npl2 ckm holdb kp vdd pmos_rvt nfin=1 l=21n
Nnl2 ckm hold kn vss nmos_rvt nfin=1 l=21n
Nnl1 kn cka vss vss nmos_rvt nfin=1 l=21n
Npr ckm rlb vdd vdd pmos_rvt nfin=2 l=21n  $ realignment sets ckm as node 0 goes low, over the keeper's stack

* CLOCK PHASES
Npk ckb cka vdd vdd pmos_rvt nfin=2 l=21n
Nnk ckb cka vss vss nmos_rvt nfin=2 l=21n
Npq ckq ckb vdd vdd pmos_rvt nfin=2 l=21n  $ also the ring phase the logic reads, so count and phase agree
Nnq ckq ckb vss vss nmos_rvt nfin=2 l=21n

* STATIC TOGGLES
* Master and slave keep their state with weak feedback, since dynamic nodes leak away within a hold.
* The buffered bit feeds back as data, and each next bit is clocked by the complement of the one before.
* bit 0
Nnm0 m0 ckb count0 vss nmos_rvt nfin=2 l=21n
Npm0 m0 ckq count0 vdd pmos_rvt nfin=2 l=21n
Npi0 mb0 m0 vdd vdd pmos_rvt nfin=1 l=21n
Nni0 mb0 m0 vss vss nmos_rvt nfin=1 l=21n
Npw0 m0 mb0 vdd vdd pmos_rvt nfin=1 l=84n
Nnw0 m0 mb0 vss vss nmos_rvt nfin=1 l=84n
Nsl0 s0 ckq mb0 vss nmos_rvt nfin=2 l=21n
Npsl0 s0 ckb mb0 vdd pmos_rvt nfin=2 l=21n
Npo0 sb0 s0 vdd vdd pmos_rvt nfin=1 l=21n
Nno0 sb0 s0 vss vss nmos_rvt nfin=1 l=21n
Npv0 s0 sb0 vdd vdd pmos_rvt nfin=1 l=84n
Nnv0 s0 sb0 vss vss nmos_rvt nfin=1 l=84n

* bit 1
Npk1 ckb1 sb0 vdd vdd pmos_rvt nfin=1 l=21n
Nnk1 ckb1 sb0 vss vss nmos_rvt nfin=1 l=21n
Nnm1 m1 ckb1 count1 vss nmos_rvt nfin=2 l=21n
Npm1 m1 sb0 count1 vdd pmos_rvt nfin=2 l=21n
Npi1 mb1 m1 vdd vdd pmos_rvt nfin=1 l=21n
Nni1 mb1 m1 vss vss nmos_rvt nfin=1 l=21n
Npw1 m1 mb1 vdd vdd pmos_rvt nfin=1 l=84n
Nnw1 m1 mb1 vss vss nmos_rvt nfin=1 l=84n
Nsl1 s1 sb0 mb1 vss nmos_rvt nfin=2 l=21n
Npsl1 s1 ckb1 mb1 vdd pmos_rvt nfin=2 l=21n
Npo1 sb1 s1 vdd vdd pmos_rvt nfin=1 l=21n
Nno1 sb1 s1 vss vss nmos_rvt nfin=1 l=21n
Npv1 s1 sb1 vdd vdd pmos_rvt nfin=1 l=84n
Nnv1 s1 sb1 vss vss nmos_rvt nfin=1 l=84n

* bit 2
Npk2 ckb2 sb1 vdd vdd pmos_rvt nfin=1 l=21n
Nnk2 ckb2 sb1 vss vss nmos_rvt nfin=1 l=21n
Nnm2 m2 ckb2 count2 vss nmos_rvt nfin=2 l=21n
Npm2 m2 sb1 count2 vdd pmos_rvt nfin=2 l=21n
Npi2 mb2 m2 vdd vdd pmos_rvt nfin=1 l=21n
Nni2 mb2 m2 vss vss nmos_rvt nfin=1 l=21n
Npw2 m2 mb2 vdd vdd pmos_rvt nfin=1 l=84n
Nnw2 m2 mb2 vss vss nmos_rvt nfin=1 l=84n
Nsl2 s2 sb1 mb2 vss nmos_rvt nfin=2 l=21n
Npsl2 s2 ckb2 mb2 vdd pmos_rvt nfin=2 l=21n
Npo2 sb2 s2 vdd vdd pmos_rvt nfin=1 l=21n
Nno2 sb2 s2 vss vss nmos_rvt nfin=1 l=21n
Npv2 s2 sb2 vdd vdd pmos_rvt nfin=1 l=84n
Nnv2 s2 sb2 vss vss nmos_rvt nfin=1 l=84n

* CLEAR
* Used only with the ring clock held low, when the slave is closed and the master follows s.
Nc0 s0 clr vss vss nmos_rvt nfin=2 l=21n
Nc1 s1 clr vss vss nmos_rvt nfin=2 l=21n
Nc2 s2 clr vss vss nmos_rvt nfin=2 l=21n

* OUTPUTS
Npo0x count0 sb0 vdd vdd pmos_rvt nfin=1 l=21n
Nno0x count0 sb0 vss vss nmos_rvt nfin=1 l=21n
Npo1x count1 sb1 vdd vdd pmos_rvt nfin=1 l=21n
Nno1x count1 sb1 vss vss nmos_rvt nfin=1 l=21n
Npo2x count2 sb2 vdd vdd pmos_rvt nfin=1 l=21n
Nno2x count2 sb2 vss vss nmos_rvt nfin=1 l=21n

* WIRE LOADS
Cselb selb vss {cwire}
Cxa xa vss {cwire}
Cya ya vss {cwire}
Cxb xb vss {cwire}
Cyb yb vss {cwire}
Cckm ckm vss {cwire}
Cxh xh vss {cwire}
Cyh yh vss {cwire}
Chm hm vss {cwire}
Chold hold vss {cwire}
Choldb holdb vss {cwire}
Ckp kp vss {cwire}
Ckn kn vss {cwire}
Ccka cka vss {cwire}
Cckb ckb vss {cwire}
Cckq ckq vss {cwire}
Cckb1 ckb1 vss {cwire}
Cckb2 ckb2 vss {cwire}
Cm0 m0 vss {cwire}
Cmb0 mb0 vss {cwire}
Cs0 s0 vss {cwire}
Csb0 sb0 vss {cwire}
Cm1 m1 vss {cwire}
Cmb1 mb1 vss {cwire}
Cs1 s1 vss {cwire}
Csb1 sb1 vss {cwire}
Cm2 m2 vss {cwire}
Cmb2 mb2 vss {cwire}
Cs2 s2 vss {cwire}
Csb2 sb2 vss {cwire}
Ccount0 count0 vss {cwire}
Ccount1 count1 vss {cwire}
Ccount2 count2 vss {cwire}
.ends tdc_counter
