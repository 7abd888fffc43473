.subckt tdc vdd vss ref ckv cal0 cal1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 count0 count1 count2 count3 count4 count5 sign sat

* INPUT MUX AND ARBITER
Xmux vdd vss ref ckv cal0 cal1 ref_i ckv_i tdc_calmux
Xarb vdd vss ref_i ckv_i caught en_s enb_s en_f enb_f sign sat clr clrb tdc_arbiter

* RINGS
* The slow ring carries every trim load, so the fast ring is the faster one at any trim word.
Xslow vdd vss en_s enb_s vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ps0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 tdc_ring
Xfast vdd vss en_f enb_f trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 pf0 pf1 pf2 pf3 pf4 pf5 pf6 pf7 pf8 pf9 pf10 pf11 pf12 pf13 pf14 tdc_ring

* SAMPLERS
* Held in clear whenever the fast ring is stopped, since a node held halfway would clock them.
Xs0 vdd vss ps0 pf0 enb_f en_f caught tdc_sampler
Xs1 vdd vss ph1 pf1 enb_f en_f caught tdc_sampler
Xs2 vdd vss ph2 pf2 enb_f en_f caught tdc_sampler
Xs3 vdd vss ph3 pf3 enb_f en_f caught tdc_sampler
Xs4 vdd vss ph4 pf4 enb_f en_f caught tdc_sampler
Xs5 vdd vss ph5 pf5 enb_f en_f caught tdc_sampler
Xs6 vdd vss ph6 pf6 enb_f en_f caught tdc_sampler
Xs7 vdd vss ph7 pf7 enb_f en_f caught tdc_sampler
Xs8 vdd vss ph8 pf8 enb_f en_f caught tdc_sampler
Xs9 vdd vss ph9 pf9 enb_f en_f caught tdc_sampler
Xs10 vdd vss ph10 pf10 enb_f en_f caught tdc_sampler
Xs11 vdd vss ph11 pf11 enb_f en_f caught tdc_sampler
Xs12 vdd vss ph12 pf12 enb_f en_f caught tdc_sampler
Xs13 vdd vss ph13 pf13 enb_f en_f caught tdc_sampler
Xs14 vdd vss ph14 pf14 enb_f en_f caught tdc_sampler

* PERIOD COUNTER
* Its clean copy of ring node 0 is also the ph0 output, so that count and phase agree when the ring stops on node 0.
Xcount vdd vss ps0 vss count0 count1 count2 count3 count4 count5 ph0 tdc_counter

* WIRE LOADS
Cref_i ref_i vss {cwire}
Cps0 ps0 vss {cwire}
Cckv_i ckv_i vss {cwire}
Ccaught caught vss {cwire}
Cen_s en_s vss {cwire}
Cenb_s enb_s vss {cwire}
Cen_f en_f vss {cwire}
Cenb_f enb_f vss {cwire}
Cclr clr vss {cwire}
Cclrb clrb vss {cwire}
.ends tdc
