.subckt tdc_sampler vdd vss phs phf clr clrb caught

* INPUT STAGE, TRANSPARENT WHILE PHF LOW
Np1 a phs vdd vdd pmos_rvt nfin=1 l=21n
Np2 x phf a vdd pmos_rvt nfin=1 l=21n
Nn1 x phs vss vss nmos_rvt nfin=1 l=21n

* EVALUATE ON PHF RISE
* Node y falls only when phs was still low, that is when the fast edge arrived first.
Np3 y phf vdd vdd pmos_rvt nfin=1 l=21n
Nn2 y x b vss nmos_rvt nfin=1 l=21n
Nn3 b phf vss vss nmos_rvt nfin=1 l=21n

* SHARED CAUGHT LINE
Np4 caught y vdd vdd pmos_rvt nfin=4 l=21n  $ open drain, one of fifteen on the line

* LOAD BALANCE
* Evens the load the sampler puts on the two rings, since the clock side has one gate more.
Cbal phs vss {0.05f*cscale}

* CLEAR
* Both x and y are cleared because a sampler whose phf is held high would otherwise evaluate again.
Nn4 x clr vss vss nmos_rvt nfin=1 l=21n
Np5 y clrb vdd vdd pmos_rvt nfin=1 l=21n

* WIRE LOADS
Ca a vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cb b vss {cwire}
Ccaught caught vss {cwire}
.ends tdc_sampler
