.subckt tdc vdd vss ref ckv cal0 cal1 cal2 trim0 trim1 trim2 trim3 trim4 realign
+ q0 phs1 phs2 phs3 phs4 phs5 phs6 phs7 phs8 phs9 phs10 phs11 phs12 phs13 phs14 
+ phf0 phf1 phf2 phf3 phf4 phf5 phf6 phf7 phf8 phf9 phf10 phf11 phf12 phf13 phf14 
+ count0 count1 count2 sign sat

* INPUT MUX AND ARBITER
Xmux vdd vss ref ckv cal0 cal1 cal2 ref_i ckv_i per perb frc cks skc skr tdc_calmux
Xarb vdd vss ref_i ckv_i caught per perb frc cks skc skr realign en_s enb_s en_f enb_f scl sclb sign sat rl rlb tdc_arbiter

* RINGS
* The slow ring carries every trim load, so the fast ring is the faster one at any trim word.
Xslow vdd vss en_s enb_s vdd vdd vdd vdd vdd rl rlb ps0 phs1 phs2 phs3 phs4 phs5 phs6 phs7 phs8 phs9 phs10 phs11 phs12 phs13 phs14 tdc_ring
Xfast vdd vss en_f enb_f trim0 trim1 trim2 trim3 trim4 rl rlb phf0 phf1 phf2 phf3 phf4 phf5 phf6 phf7 phf8 phf9 phf10 phf11 phf12 phf13 phf14 tdc_ring

* SAMPLERS
* Held in clear whenever the fast ring is stopped, since a node held halfway would clock them.
Xs0 vdd vss ps0 phf0 scl sclb caught tdc_sampler
Xs1 vdd vss phs1 phf1 scl sclb caught tdc_sampler
Xs2 vdd vss phs2 phf2 scl sclb caught tdc_sampler
Xs3 vdd vss phs3 phf3 scl sclb caught tdc_sampler
Xs4 vdd vss phs4 phf4 scl sclb caught tdc_sampler
Xs5 vdd vss phs5 phf5 scl sclb caught tdc_sampler
Xs6 vdd vss phs6 phf6 scl sclb caught tdc_sampler
Xs7 vdd vss phs7 phf7 scl sclb caught tdc_sampler
Xs8 vdd vss phs8 phf8 scl sclb caught tdc_sampler
Xs9 vdd vss phs9 phf9 scl sclb caught tdc_sampler
Xs10 vdd vss phs10 phf10 scl sclb caught tdc_sampler
Xs11 vdd vss phs11 phf11 scl sclb caught tdc_sampler
Xs12 vdd vss phs12 phf12 scl sclb caught tdc_sampler
Xs13 vdd vss phs13 phf13 scl sclb caught tdc_sampler
Xs14 vdd vss phs14 phf14 scl sclb caught tdc_sampler

* PERIOD COUNTER
* Its clean copy of the counted node 0 is the q0 output, so count and phase switch together.
* Both enables reach its hold through the same two gates, so their loads stay equal.
Xcount vdd vss ps0 phf0 cks vss en_s en_f rlb count0 count1 count2 q0 tdc_counter

* WIRE LOADS
* ps0 also gets the wire that every other ring node drives to the logic.
Cps0 ps0 vss {cwire}
Cref_i ref_i vss {cwire}
Cckv_i ckv_i vss {cwire}
Cper per vss {cwire}
Cperb perb vss {cwire}
Cfrc frc vss {cwire}
Ccks cks vss {cwire}
Cskc skc vss {cwire}
Cskr skr vss {cwire}
Cen_s en_s vss {cwire}
Cenb_s enb_s vss {cwire}
Cen_f en_f vss {cwire}
Cenb_f enb_f vss {cwire}
Cscl scl vss {cwire}
Csclb sclb vss {cwire}
Crl rl vss {cwire}
Crlb rlb vss {cwire}
.ends tdc
