.subckt tdc_arbiter vdd vss ref ckv caught per perb frc fst skc skr realign en_s enb_s en_f enb_f scl sclb sign_o sat rl rlb

* INPUT BUFFERS
* The extra load on the CKV side sets the built-in skew, so REF wins in lock. Lead mode loads REF the same.
Npr1 r1 ref vdd vdd pmos_rvt nfin=2 l=21n
Nnr1 r1 ref vss vss nmos_rvt nfin=2 l=21n
Npr2 r2 r1 vdd vdd pmos_rvt nfin=2 l=21n
Nnr2 r2 r1 vss vss nmos_rvt nfin=2 l=21n
Npc1 c1 ckv vdd vdd pmos_rvt nfin=2 l=21n
Nnc1 c1 ckv vss vss nmos_rvt nfin=2 l=21n
Npc2 c2 c1 vdd vdd pmos_rvt nfin=2 l=21n
Nnc2 c2 c1 vss vss nmos_rvt nfin=2 l=21n
Nskew skc c1 skc skc nmos_rvt nfin=36 l=21n  $ gate load, about 10 ps
Nskr skr r1 skr skr nmos_rvt nfin=36 l=21n  $ the same capacitor, on only in lead mode, which then has no skew

* TIMER TAP
* The timer hangs on its own inverter so that its gate load does not slow the REF side; the CKV side gets the same load.
Nptr tref ref vdd vdd pmos_rvt nfin=1 l=21n
Nntr tref ref vss vss nmos_rvt nfin=1 l=21n
Nptc cdum ckv vdd vdd pmos_rvt nfin=1 l=21n
Nntc cdum ckv vss vss nmos_rvt nfin=1 l=21n
Nprh refh tref vdd vdd pmos_rvt nfin=1 l=21n
Nnrh refh tref vss vss nmos_rvt nfin=1 l=21n
Npch vdd cdum vdd vdd pmos_slvt nfin=2 l=470n  $ cdum carries the load of refh and the timer's first gate
Nnch vss cdum vss vss nmos_slvt nfin=2 l=470n

* START LATCHES
* Nodes ar and ac are precharged by the reset pulse and fall on the first rising edge of their input.
* In ring-period mode they also rise again with their input, so a ring runs for the REF high window.
Npa ar clrb vdd vdd pmos_rvt nfin=1 l=21n
Npat1 at perb vdd vdd pmos_rvt nfin=1 l=21n
Npat2 ar r2 at vdd pmos_rvt nfin=1 l=21n
Nna ar r2 vss vss nmos_rvt nfin=2 l=21n
Npsa sr ar vdd vdd pmos_rvt nfin=1 l=21n
Nnsa sr ar vss vss nmos_rvt nfin=1 l=21n
Nka ar sr vdd vdd pmos_rvt nfin=1 l=84n  $ weak keeper
Npc ac clrb vdd vdd pmos_rvt nfin=1 l=21n
Npct1 ct perb vdd vdd pmos_rvt nfin=1 l=21n
Npct2 ac c2 ct vdd pmos_rvt nfin=1 l=21n
Nnc ac c2 vss vss nmos_rvt nfin=2 l=21n
Npsc sc ac vdd vdd pmos_rvt nfin=1 l=21n
Nnsc sc ac vss vss nmos_rvt nfin=1 l=21n
Nkc ac sc vdd vdd pmos_rvt nfin=1 l=84n

* MUTEX
* NOR latch on the inverted starts, so the delay lines' inputs see the same load whatever state
* the mutex is in. Lead and fast ring-period modes hold ckvwon low, which forces REF-first routing,
* and fast ring-period mode also holds refwon high, since there only CKV's side carries REF. Each
* forcing input has a tied-off twin on the other half, so the two halves stay alike.
Npm0 sp1 sr vdd vdd pmos_rvt nfin=4 l=21n
Npm8 srb fst sp1 vdd pmos_rvt nfin=4 l=21n
Nnm0 srb sr vss vss nmos_rvt nfin=2 l=21n
Nnm8 srb fst vss vss nmos_rvt nfin=2 l=21n
Npm7 sp2 sc vdd vdd pmos_rvt nfin=4 l=21n
Npm9 scb vss sp2 vdd pmos_rvt nfin=4 l=21n
Nnm7 scb sc vss vss nmos_rvt nfin=2 l=21n
Nnm9 scb vss vss vss nmos_rvt nfin=2 l=21n
Npm1 p1m srb vdd vdd pmos_rvt nfin=6 l=21n
Npm2 p2m ckvwon p1m vdd pmos_rvt nfin=6 l=21n
Npm5 refwon vss p2m vdd pmos_rvt nfin=6 l=21n
Nnm1 refwon srb vss vss nmos_rvt nfin=2 l=21n  $ two fins, so the reset forces refwon low before the delayed edges reach the routing
Nnm2 refwon ckvwon vss vss nmos_rvt nfin=1 l=21n
Nnm5 refwon vss vss vss nmos_rvt nfin=1 l=21n
Npm3 p3m scb vdd vdd pmos_rvt nfin=6 l=21n
Npm4 p4m refwon p3m vdd pmos_rvt nfin=6 l=21n
Npm6 ckvwon frc p4m vdd pmos_rvt nfin=6 l=21n
Nnm3 ckvwon scb vss vss nmos_rvt nfin=2 l=21n  $ the same for ckvwon
Nnm4 ckvwon refwon vss vss nmos_rvt nfin=1 l=21n
Nnm6 ckvwon frc vss vss nmos_rvt nfin=1 l=21n

* SIGN
Nps sign refwon vdd vdd pmos_rvt nfin=1 l=21n  $ inverted twice so the output load stays off refwon
Nns sign refwon vss vss nmos_rvt nfin=1 l=21n
Nps2 sign_o sign vdd vdd pmos_rvt nfin=1 l=21n
Nns2 sign_o sign vss vss nmos_rvt nfin=1 l=21n
Npdm vdd ckvwon vdd vdd pmos_rvt nfin=1 l=21n  $ the same load on ckvwon
Nndm vss ckvwon vss vss nmos_rvt nfin=1 l=21n

* DELAY LINES
* Equal on both sides, longer than the select takes to settle after CKV wins.
Npd1 d1 sr vdd vdd pmos_rvt nfin=1 l=21n
Nnd1 d1 sr vss vss nmos_rvt nfin=1 l=21n
Npd2 d2 d1 vdd vdd pmos_rvt nfin=1 l=21n
Nnd2 d2 d1 vss vss nmos_rvt nfin=1 l=21n
Npd3 d3 d2 vdd vdd pmos_rvt nfin=1 l=21n
Nnd3 d3 d2 vss vss nmos_rvt nfin=1 l=21n
Npd4 d4 d3 vdd vdd pmos_rvt nfin=1 l=21n
Nnd4 d4 d3 vss vss nmos_rvt nfin=1 l=21n
Npd5 d5 d4 vdd vdd pmos_rvt nfin=1 l=21n
Nnd5 d5 d4 vss vss nmos_rvt nfin=1 l=21n
Npd6 dr d5 vdd vdd pmos_rvt nfin=2 l=21n
Nnd6 dr d5 vss vss nmos_rvt nfin=2 l=21n
Npe1 e1 sc vdd vdd pmos_rvt nfin=1 l=21n
Nne1 e1 sc vss vss nmos_rvt nfin=1 l=21n
Npe2 e2 e1 vdd vdd pmos_rvt nfin=1 l=21n
Nne2 e2 e1 vss vss nmos_rvt nfin=1 l=21n
Npe3 e3 e2 vdd vdd pmos_rvt nfin=1 l=21n
Nne3 e3 e2 vss vss nmos_rvt nfin=1 l=21n
Npe4 e4 e3 vdd vdd pmos_rvt nfin=1 l=21n
Nne4 e4 e3 vss vss nmos_rvt nfin=1 l=21n
Npe5 e5 e4 vdd vdd pmos_rvt nfin=1 l=21n
Nne5 e5 e4 vss vss nmos_rvt nfin=1 l=21n
Npe6 dc e5 vdd vdd pmos_rvt nfin=2 l=21n
Nne6 dc e5 vss vss nmos_rvt nfin=2 l=21n

* START ROUTING
* The leading edge starts the slow ring and the lagging edge the fast one. Each start follows its own
* delayed edge, qualified by a win signal that has already settled, through NAND pairs whose output
* stage has two stacks of opposite order, so its delay does not depend on which edge led.
Nqs1 ks1 dr vdd vdd pmos_rvt nfin=2 l=21n
Nqs2 ks1 refwon vdd vdd pmos_rvt nfin=2 l=21n
Nqs3 ks1 dr q1 vss nmos_rvt nfin=4 l=21n
Nqs4 q1 refwon vss vss nmos_rvt nfin=4 l=21n
Nqs5 ks2 dc vdd vdd pmos_rvt nfin=2 l=21n
Nqs6 ks2 ckvwon vdd vdd pmos_rvt nfin=2 l=21n
Nqs7 ks2 dc q2 vss nmos_rvt nfin=4 l=21n
Nqs8 q2 ckvwon vss vss nmos_rvt nfin=4 l=21n
Nqs9 start_s ks1 vdd vdd pmos_rvt nfin=3 l=21n
Nqs10 start_s ks2 vdd vdd pmos_rvt nfin=3 l=21n
Nqs11 start_s ks1 q3 vss nmos_rvt nfin=2 l=21n
Nqs12 q3 ks2 vss vss nmos_rvt nfin=2 l=21n
Nqs13 start_s ks2 q7 vss nmos_rvt nfin=2 l=21n
Nqs14 q7 ks1 vss vss nmos_rvt nfin=2 l=21n
Nqf1 kf1 dc vdd vdd pmos_rvt nfin=2 l=21n
Nqf2 kf1 refwon vdd vdd pmos_rvt nfin=2 l=21n
Nqf3 kf1 dc q4 vss nmos_rvt nfin=4 l=21n
Nqf4 q4 refwon vss vss nmos_rvt nfin=4 l=21n
Nqf5 kf2 dr vdd vdd pmos_rvt nfin=2 l=21n
Nqf6 kf2 ckvwon vdd vdd pmos_rvt nfin=2 l=21n
Nqf7 kf2 dr q5 vss nmos_rvt nfin=4 l=21n
Nqf8 q5 ckvwon vss vss nmos_rvt nfin=4 l=21n
Nqf9 start_f kf1 vdd vdd pmos_rvt nfin=3 l=21n
Nqf10 start_f kf2 vdd vdd pmos_rvt nfin=3 l=21n
Nqf11 start_f kf1 q6 vss nmos_rvt nfin=2 l=21n
Nqf12 q6 kf2 vss vss nmos_rvt nfin=2 l=21n
Nqf13 start_f kf2 q8 vss nmos_rvt nfin=2 l=21n
Nqf14 q8 kf1 vss vss nmos_rvt nfin=2 l=21n

* CATCH LINE
Nlc caught clr vss vss nmos_rvt nfin=1 l=21n
Npl catchb caught vdd vdd pmos_rvt nfin=1 l=21n
Nnl catchb caught vss vss nmos_rvt nfin=1 l=21n
Nkl1 caught catchb vdd vdd pmos_rvt nfin=1 l=84n  $ weak keepers, the samplers pull up
Nkl2 caught catchb vss vss nmos_rvt nfin=1 l=200n

* STOPS
* A catch drops runf at once and runs two gates later, so the fast ring stops first and the slow
* ring ends a few steps ahead. That lead is the same after every conversion and the decode subtracts it.
* The timer stops the rings through the same gate, so a timer stop that meets a catch acts as the catch.
Npk1 k2 caught vdd vdd pmos_rvt nfin=2 l=21n
Npk5 runf tmrx k2 vdd pmos_rvt nfin=2 l=21n
Npk2 runf perb vdd vdd pmos_rvt nfin=2 l=21n
Nnk1 runf caught k1 vss nmos_rvt nfin=4 l=21n
Nnk5 runf tmrx k1 vss nmos_rvt nfin=4 l=21n
Nnk2 k1 perb vss vss nmos_rvt nfin=4 l=21n
Npk3 runm runf vdd vdd pmos_rvt nfin=1 l=21n
Nnk3 runm runf vss vss nmos_rvt nfin=1 l=21n
Npk4 runs runm vdd vdd pmos_rvt nfin=2 l=21n
Nnk4 runs runm vss vss nmos_rvt nfin=2 l=21n

* RING ENABLES
* Each drives fifteen ring headers, and through the inverter fifteen footers.
Npg1 enb_s start_s vdd vdd pmos_rvt nfin=8 l=21n
Npg2 enb_s runs vdd vdd pmos_rvt nfin=8 l=21n
Nng1 enb_s start_s g1 vss nmos_rvt nfin=16 l=21n
Nng2 g1 runs vss vss nmos_rvt nfin=16 l=21n
Npg4 en_s enb_s vdd vdd pmos_rvt nfin=16 l=21n
Nng4 en_s enb_s vss vss nmos_rvt nfin=16 l=21n
Nph1 enb_f start_f vdd vdd pmos_rvt nfin=8 l=21n
Nph2 enb_f runf vdd vdd pmos_rvt nfin=8 l=21n
Nnh1 enb_f start_f h1 vss nmos_rvt nfin=16 l=21n
Nnh2 h1 runf vss vss nmos_rvt nfin=16 l=21n
Nph4 en_f enb_f vdd vdd pmos_rvt nfin=16 l=21n
Nnh4 en_f enb_f vss vss nmos_rvt nfin=16 l=21n

* REALIGNED CONVERSION
* A realignment leaves the rings level, so the next conversion may well catch on its first fast edge.
* That code is dropped anyway, and flagging it would only realign again, so the flag is kept out of
* it. The latch is set by the realignment pulse and cleared by the next reset pulse without one.
Npy1 z1 clrb vdd vdd pmos_rvt nfin=1 l=21n
Npy2 nclr realign z1 vdd pmos_rvt nfin=1 l=21n
Nny1 nclr clrb vss vss nmos_rvt nfin=1 l=21n
Nny2 nclr realign vss vss nmos_rvt nfin=1 l=21n
Npy3 z2 nclr vdd vdd pmos_rvt nfin=1 l=21n
Npy4 aligned steady z2 vdd pmos_rvt nfin=1 l=21n
Nny3 aligned nclr vss vss nmos_rvt nfin=1 l=21n
Nny4 aligned steady vss vss nmos_rvt nfin=1 l=21n
Npy5 z3 rl vdd vdd pmos_rvt nfin=1 l=21n
Npy6 steady aligned z3 vdd pmos_rvt nfin=1 l=21n
Nny5 steady rl vss vss nmos_rvt nfin=1 l=21n
Nny6 steady aligned vss vss nmos_rvt nfin=1 l=21n

* FIRST-EDGE FLAG
* A catch within about half a fast position of the fast ring's start means the fast ring was ahead.
* en_s carries a dummy of the window's first gate and of the sampler clear driver, so that both
* enables see the same load.
Npf0 vdd en_s vdd vdd pmos_rvt nfin=3 l=21n
Nnf0 vss en_s vss vss nmos_rvt nfin=3 l=21n
Npf1 fwd1 en_f vdd vdd pmos_rvt nfin=1 l=21n
Nnf1 fwd1 en_f vss vss nmos_rvt nfin=1 l=21n
Npf2 fwd2 fwd1 vdd vdd pmos_rvt nfin=1 l=21n
Nnf2 fwd2 fwd1 vss vss nmos_rvt nfin=1 l=21n
Npf3 fwin fwd2 vdd vdd pmos_rvt nfin=1 l=21n
Nnf3 fwin fwd2 vss vss nmos_rvt nfin=1 l=21n
Npf4 first clrb vdd vdd pmos_rvt nfin=1 l=21n
Nnf4 first caught f1 vss nmos_rvt nfin=1 l=21n
Nnf5 f1 en_f f2 vss nmos_rvt nfin=1 l=21n
Nnf6 f2 fwin f3 vss nmos_rvt nfin=1 l=21n
Nnf8 f3 steady vss vss nmos_rvt nfin=1 l=21n
Npf5 firstb first vdd vdd pmos_rvt nfin=1 l=21n
Nnf7 firstb first vss vss nmos_rvt nfin=1 l=21n
Nkf first firstb vdd vdd pmos_rvt nfin=1 l=84n

* SAMPLER CLEAR
* The samplers are held in clear while the fast ring is stopped. A buffer keeps their fifteen clear
* gates off en_f, whose load must match en_s.
Npc3 scl en_f vdd vdd pmos_rvt nfin=2 l=21n
Nnc3 scl en_f vss vss nmos_rvt nfin=2 l=21n
Npc4 sclb scl vdd vdd pmos_rvt nfin=3 l=21n
Nnc4 sclb scl vss vss nmos_rvt nfin=3 l=21n

* WRAP FLAG
* Once the lagging ring starts more than half a slow-ring period late, its first edge catches at once.
* The window must sit between the largest lag inside the range (about 110 ps with the skew) and half a
* slow period at ff (180 ps), so it is set by one long n-device, which holds it at about 130 to 185 ps
* over the corners.
* The delayed start outlasts the reset pulse, so start_s itself is in the stack too.
Npv1 v1 start_s vdd vdd pmos_slvt nfin=1 l=21n
Nnv1 v1 start_s vss vss nmos_slvt nfin=1 l=160n
Npv2 v2 v1 vdd vdd pmos_slvt nfin=1 l=21n
Nnv2 v2 v1 vss vss nmos_slvt nfin=1 l=21n
Npv3 v3 v2 vdd vdd pmos_slvt nfin=1 l=21n
Nnv3 v3 v2 vss vss nmos_slvt nfin=1 l=1350n  $ sets the window
Npv4 wdel v3 vdd vdd pmos_slvt nfin=1 l=21n
Nnv4 wdel v3 vss vss nmos_slvt nfin=1 l=21n
Npv5 sfb start_f vdd vdd pmos_slvt nfin=1 l=21n  $ the same as the first delay stage, so both starts see one load
Nnv5 sfb start_f vss vss nmos_slvt nfin=1 l=160n
Npv6 wrap clrb vdd vdd pmos_rvt nfin=1 l=21n
Nnv6 wrap wdel u1 vss nmos_rvt nfin=2 l=21n  $ two fins, so the stack beats the keeper within a few ps at ss
Nnv7 u1 sfb u2 vss nmos_rvt nfin=2 l=21n
Nnv8 u2 perb u3 vss nmos_rvt nfin=2 l=21n
Nnv10 u3 start_s vss vss nmos_rvt nfin=2 l=21n
Npv7 wrapb wrap vdd vdd pmos_rvt nfin=1 l=21n
Nnv9 wrapb wrap vss vss nmos_rvt nfin=1 l=21n
Nkv wrap wrapb vdd vdd pmos_rvt nfin=1 l=84n

* STOP TIMER
* An unflagged code must be read valid, and the counter ripples for about 220 ps after the slow ring's
* last edge at ss, so the stop must come by about 1.6 ns there. Three long n-devices set the delay on REF's
* rising edge and every p-device on that edge is short: such a chain slows by 8% from tt to ss, against
* 32% for long devices on both sides (about 1.43, 1.54 and 1.38 ns after REF at tt, ss and ff).
Npt1 t1 tref vdd vdd pmos_slvt nfin=1 l=21n  $ short, so the long n-devices set the delay
Nnt1 t1 tref vss vss nmos_slvt nfin=1 l=470n  $ starts the reset pulse
Npt2 t2 t1 vdd vdd pmos_slvt nfin=1 l=470n  $ sets the reset pulse width
Nnt2 t2 t1 vss vss nmos_slvt nfin=1 l=1700n  $ a third of the stop delay
Npt3 t3 t2 vdd vdd pmos_slvt nfin=1 l=21n
Nnt3 t3 t2 vss vss nmos_slvt nfin=1 l=470n  $ its gate loads t2, part of the delay
Npt4 t4 t3 vdd vdd pmos_slvt nfin=1 l=21n  $ short, so the timer clears soon after REF falls
Nnt4 t4 t3 vss vss nmos_slvt nfin=1 l=1700n
Npt5 t5 t4 vdd vdd pmos_slvt nfin=1 l=21n
Nnt5 t5 t4 vss vss nmos_slvt nfin=1 l=470n
Npt6 t6 t5 vdd vdd pmos_slvt nfin=1 l=21n
Nnt6 t6 t5 vss vss nmos_slvt nfin=1 l=1700n
Npt7 tmr t6 vdd vdd pmos_slvt nfin=1 l=21n  $ a sharp edge, so the latch below decides quickly
Nnt7 tmr t6 vss vss nmos_slvt nfin=1 l=470n

* RESET PULSE
* High from one to two timer stages after REF falls, after the logic has taken the code.
Npr3 p1 t1 vdd vdd pmos_rvt nfin=1 l=21n
Npr4 clr t2 p1 vdd pmos_rvt nfin=1 l=21n
Nnr3 clr t1 vss vss nmos_rvt nfin=1 l=21n
Nnr4 clr t2 vss vss nmos_rvt nfin=1 l=21n
Npr5 clrb clr vdd vdd pmos_rvt nfin=2 l=21n
Nnr5 clrb clr vss vss nmos_rvt nfin=2 l=21n

* REALIGN PULSE
Npa1 rlb clr vdd vdd pmos_rvt nfin=2 l=21n
Npa2 rlb realign vdd vdd pmos_rvt nfin=2 l=21n
Nna1 rlb clr a1 vss nmos_rvt nfin=2 l=21n
Nna2 a1 realign vss vss nmos_rvt nfin=2 l=21n
Npa3 rl rlb vdd vdd pmos_rvt nfin=2 l=21n
Nna3 rl rlb vss vss nmos_rvt nfin=2 l=21n

* TIMER STOP
* Latched until the reset pulse, because the timer output stays high into the next low phase of REF.
* A conversion that has already caught is left alone, and ring-period mode runs the whole REF high
* window, so the timer is kept out of both.
Npx1 tmrxb clrb vdd vdd pmos_rvt nfin=1 l=21n
Nnx1 tmrxb tmr x1 vss nmos_rvt nfin=2 l=21n
Nnx2 x1 refh x2 vss nmos_rvt nfin=2 l=21n
Nnx4 x2 perb x3 vss nmos_rvt nfin=2 l=21n
Nnx5 x3 catchb vss vss nmos_rvt nfin=2 l=21n
Npx3 tmrx tmrxb vdd vdd pmos_rvt nfin=2 l=21n  $ drives the stop gate's pair
Nnx3 tmrx tmrxb vss vss nmos_rvt nfin=2 l=21n
Nkx tmrxb tmrx vdd vdd pmos_rvt nfin=1 l=84n

* SATURATION FLAG
* The timer, first-edge and wrap nodes are all low when flagged.
Npq1 sat tmrxb vdd vdd pmos_rvt nfin=1 l=21n
Npq2 sat first vdd vdd pmos_rvt nfin=1 l=21n
Npq3 sat wrap vdd vdd pmos_rvt nfin=1 l=21n
Nnq1 sat tmrxb y2 vss nmos_rvt nfin=1 l=21n
Nnq2 y2 first y3 vss nmos_rvt nfin=1 l=21n
Nnq3 y3 wrap vss vss nmos_rvt nfin=1 l=21n

* WIRE LOADS
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Cc1 c1 vss {cwire}
Cc2 c2 vss {cwire}
Ctref tref vss {cwire}
Ccdum cdum vss {cwire}
Crefh refh vss {cwire}
Car ar vss {cwire}
Cat at vss {cwire}
Csr sr vss {cwire}
Cac ac vss {cwire}
Cct ct vss {cwire}
Csc sc vss {cwire}
Csrb srb vss {cwire}
Cscb scb vss {cwire}
Csp1 sp1 vss {cwire}
Csp2 sp2 vss {cwire}
Cp3m p3m vss {cwire}
Cp4m p4m vss {cwire}
Cp1m p1m vss {cwire}
Cp2m p2m vss {cwire}
Crefwon refwon vss {cwire}
Cckvwon ckvwon vss {cwire}
Csign sign vss {cwire}
Cks1 ks1 vss {cwire}
Cks2 ks2 vss {cwire}
Ckf1 kf1 vss {cwire}
Ckf2 kf2 vss {cwire}
Cq1 q1 vss {cwire}
Cq2 q2 vss {cwire}
Cq3 q3 vss {cwire}
Cq4 q4 vss {cwire}
Cq5 q5 vss {cwire}
Cq6 q6 vss {cwire}
Cq7 q7 vss {cwire}
Cq8 q8 vss {cwire}
Cd1 d1 vss {cwire}
Cd2 d2 vss {cwire}
Cd3 d3 vss {cwire}
Cd4 d4 vss {cwire}
Cd5 d5 vss {cwire}
Cdr dr vss {cwire}
Ce1 e1 vss {cwire}
Ce2 e2 vss {cwire}
Ce3 e3 vss {cwire}
Ce4 e4 vss {cwire}
Ce5 e5 vss {cwire}
Cdc dc vss {cwire}
Cstart_s start_s vss {cwire}
Cstart_f start_f vss {cwire}
Ccatchb catchb vss {cwire}
Crunf runf vss {cwire}
Ck1 k1 vss {cwire}
Ck2 k2 vss {cwire}
Crunm runm vss {cwire}
Cruns runs vss {cwire}
Cg1 g1 vss {cwire}
Ch1 h1 vss {cwire}
Cfwd1 fwd1 vss {cwire}
Cfwd2 fwd2 vss {cwire}
Cfwin fwin vss {cwire}
Cfirst first vss {cwire}
Cf1 f1 vss {cwire}
Cf2 f2 vss {cwire}
Cf3 f3 vss {cwire}
Cz1 z1 vss {cwire}
Cnclr nclr vss {cwire}
Cz2 z2 vss {cwire}
Caligned aligned vss {cwire}
Cz3 z3 vss {cwire}
Csteady steady vss {cwire}
Cfirstb firstb vss {cwire}
Cv1 v1 vss {cwire}
Cv2 v2 vss {cwire}
Cv3 v3 vss {cwire}
Cwdel wdel vss {cwire}
Csfb sfb vss {cwire}
Cwrap wrap vss {cwire}
Cu1 u1 vss {cwire}
Cu2 u2 vss {cwire}
Cu3 u3 vss {cwire}
Cwrapb wrapb vss {cwire}
Ct1 t1 vss {cwire}
Ct2 t2 vss {cwire}
Ct3 t3 vss {cwire}
Ct4 t4 vss {cwire}
Ct5 t5 vss {cwire}
Ct6 t6 vss {cwire}
Ctmr tmr vss {cwire}
Cp1 p1 vss {cwire}
Ca1 a1 vss {cwire}
Cx1 x1 vss {cwire}
Cx2 x2 vss {cwire}
Cx3 x3 vss {cwire}
Ctmrx tmrx vss {cwire}
Ctmrxb tmrxb vss {cwire}
Cy2 y2 vss {cwire}
Cy3 y3 vss {cwire}
Cclr clr vss {cwire}
Cclrb clrb vss {cwire}
.ends tdc_arbiter
