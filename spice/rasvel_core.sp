.subckt rasvel_core vdd vdd_dco vss ref
+ band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ frac mod0 mod1 mod2 mod3
+ cal0 cal1 cal2 trim0 trim1 trim2 trim3 trim4 realign
+ q0 phs1 phs2 phs3 phs4 phs5 phs6 phs7 phs8 phs9 phs10 phs11 phs12 phs13 phs14
+ phf0 phf1 phf2 phf3 phf4 phf5 phf6 phf7 phf8 phf9 phf10 phf11 phf12 phf13 phf14
+ count0 count1 count2 sign sat
+ ckd4 clk_out

* OSCILLATOR
Xdco vdd_dco vss band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ frac dco_out dco
Xclkbuf vdd_dco vss dco_out ck clkbuf

* DIVIDERS AND RETIME
Xdiv2 vdd vss ck ckd2 div2
Xdiv4 vdd vss ckd2 ckd4 div2
Xdivn vdd vss ckd2 mod0 mod1 mod2 mod3 div_out divn
Xretime vdd vss div_out ck ckv retime

* OUTPUT
Xoutbuf vdd vss ck clk_out outbuf

* TDC
Xtdc vdd vss ref ckv cal0 cal1 cal2 trim0 trim1 trim2 trim3 trim4 realign
+ q0 phs1 phs2 phs3 phs4 phs5 phs6 phs7 phs8 phs9 phs10 phs11 phs12 phs13 phs14
+ phf0 phf1 phf2 phf3 phf4 phf5 phf6 phf7 phf8 phf9 phf10 phf11 phf12 phf13 phf14
+ count0 count1 count2 sign sat tdc

* WIRE LOADS
Cw_dco_out dco_out vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckd2 ckd2 vss {cwire}
Cw_div_out div_out vss {cwire}
Cw_ckv ckv vss {cwire}

.ends rasvel_core
