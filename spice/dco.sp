.subckt dco vdd_dco vss band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ frac out

.param cband=8.1f  $ band LSB per stage
.param ctrim=0.15f  $ added to every band leg
.param cfine=0.63f  $ one fine unit, on one stage

* RING
* Twice the minimum length for lower flicker noise; the top band still reaches 10 GHz at tt.
Np0 p0 out vdd_dco vdd_dco pmos_rvt nfin=96 l=42n
Nn0 p0 out vss vss nmos_rvt nfin=96 l=42n
Np1 p1 p0 vdd_dco vdd_dco pmos_rvt nfin=96 l=42n
Nn1 p1 p0 vss vss nmos_rvt nfin=96 l=42n
Np2 out p1 vdd_dco vdd_dco pmos_rvt nfin=96 l=42n
Nn2 out p1 vss vss nmos_rvt nfin=96 l=42n
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_out out vss {cwire}

* FIXED LOAD
* A dummy inverter on each stage sets the top band. Gate load rather than ideal capacitors,
* so the top does not move with the passive spread and stays above 7 GHz at ss.
Nln0 dummy0 p0 vss vss nmos_rvt nfin=166 l=42n
Nlp0 dummy0 p0 vdd_dco vdd_dco pmos_rvt nfin=166 l=42n
Cw_dummy0 dummy0 vss {cwire}
Nln1 dummy1 p1 vss vss nmos_rvt nfin=166 l=42n
Nlp1 dummy1 p1 vdd_dco vdd_dco pmos_rvt nfin=166 l=42n
Cw_dummy1 dummy1 vss {cwire}
Nln2 dummy2 out vss vss nmos_rvt nfin=166 l=42n
Nlp2 dummy2 out vdd_dco vdd_dco pmos_rvt nfin=166 l=42n
Cw_dummy2 dummy2 vss {cwire}

* BANDS
* Switch fins scale with the capacitor, so every leg has the same RC as a fine leg and the
* band step keeps its ratio to the fine range from the top band to the bottom one.
* Each leg loses about its wire load in series when switched, so ctrim is added to every
* leg to keep the weights binary. Without it the MSB step ran 7% long at tt and left the
* 15 to 16 overlap at 5.6% at ff.
Cb0s0 p0 b0s0 {(cband+ctrim)*cscale}
Nb0s0 b0s0 band0 vss vss nmos_rvt nfin=16
Cw_b0s0 b0s0 vss {cwire}
Cb0s1 p1 b0s1 {(cband+ctrim)*cscale}
Nb0s1 b0s1 band0 vss vss nmos_rvt nfin=16
Cw_b0s1 b0s1 vss {cwire}
Cb0s2 out b0s2 {(cband+ctrim)*cscale}
Nb0s2 b0s2 band0 vss vss nmos_rvt nfin=16
Cw_b0s2 b0s2 vss {cwire}
Cb1s0 p0 b1s0 {(2*cband+ctrim)*cscale}
Nb1s0 b1s0 band1 vss vss nmos_rvt nfin=32
Cw_b1s0 b1s0 vss {cwire}
Cb1s1 p1 b1s1 {(2*cband+ctrim)*cscale}
Nb1s1 b1s1 band1 vss vss nmos_rvt nfin=32
Cw_b1s1 b1s1 vss {cwire}
Cb1s2 out b1s2 {(2*cband+ctrim)*cscale}
Nb1s2 b1s2 band1 vss vss nmos_rvt nfin=32
Cw_b1s2 b1s2 vss {cwire}
Cb2s0 p0 b2s0 {(4*cband+ctrim)*cscale}
Nb2s0 b2s0 band2 vss vss nmos_rvt nfin=64
Cw_b2s0 b2s0 vss {cwire}
Cb2s1 p1 b2s1 {(4*cband+ctrim)*cscale}
Nb2s1 b2s1 band2 vss vss nmos_rvt nfin=64
Cw_b2s1 b2s1 vss {cwire}
Cb2s2 out b2s2 {(4*cband+ctrim)*cscale}
Nb2s2 b2s2 band2 vss vss nmos_rvt nfin=64
Cw_b2s2 b2s2 vss {cwire}
Cb3s0 p0 b3s0 {(8*cband+ctrim)*cscale}
Nb3s0 b3s0 band3 vss vss nmos_rvt nfin=128
Cw_b3s0 b3s0 vss {cwire}
Cb3s1 p1 b3s1 {(8*cband+ctrim)*cscale}
Nb3s1 b3s1 band3 vss vss nmos_rvt nfin=128
Cw_b3s1 b3s1 vss {cwire}
Cb3s2 out b3s2 {(8*cband+ctrim)*cscale}
Nb3s2 b3s2 band3 vss vss nmos_rvt nfin=128
Cw_b3s2 b3s2 vss {cwire}
Cb4s0 p0 b4s0 {(16*cband+ctrim)*cscale}
Nb4s0 b4s0 band4 vss vss nmos_rvt nfin=256
Cw_b4s0 b4s0 vss {cwire}
Cb4s1 p1 b4s1 {(16*cband+ctrim)*cscale}
Nb4s1 b4s1 band4 vss vss nmos_rvt nfin=256
Cw_b4s1 b4s1 vss {cwire}
Cb4s2 out b4s2 {(16*cband+ctrim)*cscale}
Nb4s2 b4s2 band4 vss vss nmos_rvt nfin=256
Cw_b4s2 b4s2 vss {cwire}

* FINE
* Units go round-robin over the stages, so no two stages differ by more than one unit.
* frac is a 64th unit toggled by the modulator.
Cf0 p0 f0 {cfine*cscale}
Nf0 f0 fine0 vss vss nmos_rvt nfin=1
Cw_f0 f0 vss {cwire}
Cf1 p1 f1 {cfine*cscale}
Nf1 f1 fine1 vss vss nmos_rvt nfin=1
Cw_f1 f1 vss {cwire}
Cf2 out f2 {cfine*cscale}
Nf2 f2 fine2 vss vss nmos_rvt nfin=1
Cw_f2 f2 vss {cwire}
Cf3 p0 f3 {cfine*cscale}
Nf3 f3 fine3 vss vss nmos_rvt nfin=1
Cw_f3 f3 vss {cwire}
Cf4 p1 f4 {cfine*cscale}
Nf4 f4 fine4 vss vss nmos_rvt nfin=1
Cw_f4 f4 vss {cwire}
Cf5 out f5 {cfine*cscale}
Nf5 f5 fine5 vss vss nmos_rvt nfin=1
Cw_f5 f5 vss {cwire}
Cf6 p0 f6 {cfine*cscale}
Nf6 f6 fine6 vss vss nmos_rvt nfin=1
Cw_f6 f6 vss {cwire}
Cf7 p1 f7 {cfine*cscale}
Nf7 f7 fine7 vss vss nmos_rvt nfin=1
Cw_f7 f7 vss {cwire}
Cf8 out f8 {cfine*cscale}
Nf8 f8 fine8 vss vss nmos_rvt nfin=1
Cw_f8 f8 vss {cwire}
Cf9 p0 f9 {cfine*cscale}
Nf9 f9 fine9 vss vss nmos_rvt nfin=1
Cw_f9 f9 vss {cwire}
Cf10 p1 f10 {cfine*cscale}
Nf10 f10 fine10 vss vss nmos_rvt nfin=1
Cw_f10 f10 vss {cwire}
Cf11 out f11 {cfine*cscale}
Nf11 f11 fine11 vss vss nmos_rvt nfin=1
Cw_f11 f11 vss {cwire}
Cf12 p0 f12 {cfine*cscale}
Nf12 f12 fine12 vss vss nmos_rvt nfin=1
Cw_f12 f12 vss {cwire}
Cf13 p1 f13 {cfine*cscale}
Nf13 f13 fine13 vss vss nmos_rvt nfin=1
Cw_f13 f13 vss {cwire}
Cf14 out f14 {cfine*cscale}
Nf14 f14 fine14 vss vss nmos_rvt nfin=1
Cw_f14 f14 vss {cwire}
Cf15 p0 f15 {cfine*cscale}
Nf15 f15 fine15 vss vss nmos_rvt nfin=1
Cw_f15 f15 vss {cwire}
Cf16 p1 f16 {cfine*cscale}
Nf16 f16 fine16 vss vss nmos_rvt nfin=1
Cw_f16 f16 vss {cwire}
Cf17 out f17 {cfine*cscale}
Nf17 f17 fine17 vss vss nmos_rvt nfin=1
Cw_f17 f17 vss {cwire}
Cf18 p0 f18 {cfine*cscale}
Nf18 f18 fine18 vss vss nmos_rvt nfin=1
Cw_f18 f18 vss {cwire}
Cf19 p1 f19 {cfine*cscale}
Nf19 f19 fine19 vss vss nmos_rvt nfin=1
Cw_f19 f19 vss {cwire}
Cf20 out f20 {cfine*cscale}
Nf20 f20 fine20 vss vss nmos_rvt nfin=1
Cw_f20 f20 vss {cwire}
Cf21 p0 f21 {cfine*cscale}
Nf21 f21 fine21 vss vss nmos_rvt nfin=1
Cw_f21 f21 vss {cwire}
Cf22 p1 f22 {cfine*cscale}
Nf22 f22 fine22 vss vss nmos_rvt nfin=1
Cw_f22 f22 vss {cwire}
Cf23 out f23 {cfine*cscale}
Nf23 f23 fine23 vss vss nmos_rvt nfin=1
Cw_f23 f23 vss {cwire}
Cf24 p0 f24 {cfine*cscale}
Nf24 f24 fine24 vss vss nmos_rvt nfin=1
Cw_f24 f24 vss {cwire}
Cf25 p1 f25 {cfine*cscale}
Nf25 f25 fine25 vss vss nmos_rvt nfin=1
Cw_f25 f25 vss {cwire}
Cf26 out f26 {cfine*cscale}
Nf26 f26 fine26 vss vss nmos_rvt nfin=1
Cw_f26 f26 vss {cwire}
Cf27 p0 f27 {cfine*cscale}
Nf27 f27 fine27 vss vss nmos_rvt nfin=1
Cw_f27 f27 vss {cwire}
Cf28 p1 f28 {cfine*cscale}
Nf28 f28 fine28 vss vss nmos_rvt nfin=1
Cw_f28 f28 vss {cwire}
Cf29 out f29 {cfine*cscale}
Nf29 f29 fine29 vss vss nmos_rvt nfin=1
Cw_f29 f29 vss {cwire}
Cf30 p0 f30 {cfine*cscale}
Nf30 f30 fine30 vss vss nmos_rvt nfin=1
Cw_f30 f30 vss {cwire}
Cf31 p1 f31 {cfine*cscale}
Nf31 f31 fine31 vss vss nmos_rvt nfin=1
Cw_f31 f31 vss {cwire}
Cf32 out f32 {cfine*cscale}
Nf32 f32 fine32 vss vss nmos_rvt nfin=1
Cw_f32 f32 vss {cwire}
Cf33 p0 f33 {cfine*cscale}
Nf33 f33 fine33 vss vss nmos_rvt nfin=1
Cw_f33 f33 vss {cwire}
Cf34 p1 f34 {cfine*cscale}
Nf34 f34 fine34 vss vss nmos_rvt nfin=1
Cw_f34 f34 vss {cwire}
Cf35 out f35 {cfine*cscale}
Nf35 f35 fine35 vss vss nmos_rvt nfin=1
Cw_f35 f35 vss {cwire}
Cf36 p0 f36 {cfine*cscale}
Nf36 f36 fine36 vss vss nmos_rvt nfin=1
Cw_f36 f36 vss {cwire}
Cf37 p1 f37 {cfine*cscale}
Nf37 f37 fine37 vss vss nmos_rvt nfin=1
Cw_f37 f37 vss {cwire}
Cf38 out f38 {cfine*cscale}
Nf38 f38 fine38 vss vss nmos_rvt nfin=1
Cw_f38 f38 vss {cwire}
Cf39 p0 f39 {cfine*cscale}
Nf39 f39 fine39 vss vss nmos_rvt nfin=1
Cw_f39 f39 vss {cwire}
Cf40 p1 f40 {cfine*cscale}
Nf40 f40 fine40 vss vss nmos_rvt nfin=1
Cw_f40 f40 vss {cwire}
Cf41 out f41 {cfine*cscale}
Nf41 f41 fine41 vss vss nmos_rvt nfin=1
Cw_f41 f41 vss {cwire}
Cf42 p0 f42 {cfine*cscale}
Nf42 f42 fine42 vss vss nmos_rvt nfin=1
Cw_f42 f42 vss {cwire}
Cf43 p1 f43 {cfine*cscale}
Nf43 f43 fine43 vss vss nmos_rvt nfin=1
Cw_f43 f43 vss {cwire}
Cf44 out f44 {cfine*cscale}
Nf44 f44 fine44 vss vss nmos_rvt nfin=1
Cw_f44 f44 vss {cwire}
Cf45 p0 f45 {cfine*cscale}
Nf45 f45 fine45 vss vss nmos_rvt nfin=1
Cw_f45 f45 vss {cwire}
Cf46 p1 f46 {cfine*cscale}
Nf46 f46 fine46 vss vss nmos_rvt nfin=1
Cw_f46 f46 vss {cwire}
Cf47 out f47 {cfine*cscale}
Nf47 f47 fine47 vss vss nmos_rvt nfin=1
Cw_f47 f47 vss {cwire}
Cf48 p0 f48 {cfine*cscale}
Nf48 f48 fine48 vss vss nmos_rvt nfin=1
Cw_f48 f48 vss {cwire}
Cf49 p1 f49 {cfine*cscale}
Nf49 f49 fine49 vss vss nmos_rvt nfin=1
Cw_f49 f49 vss {cwire}
Cf50 out f50 {cfine*cscale}
Nf50 f50 fine50 vss vss nmos_rvt nfin=1
Cw_f50 f50 vss {cwire}
Cf51 p0 f51 {cfine*cscale}
Nf51 f51 fine51 vss vss nmos_rvt nfin=1
Cw_f51 f51 vss {cwire}
Cf52 p1 f52 {cfine*cscale}
Nf52 f52 fine52 vss vss nmos_rvt nfin=1
Cw_f52 f52 vss {cwire}
Cf53 out f53 {cfine*cscale}
Nf53 f53 fine53 vss vss nmos_rvt nfin=1
Cw_f53 f53 vss {cwire}
Cf54 p0 f54 {cfine*cscale}
Nf54 f54 fine54 vss vss nmos_rvt nfin=1
Cw_f54 f54 vss {cwire}
Cf55 p1 f55 {cfine*cscale}
Nf55 f55 fine55 vss vss nmos_rvt nfin=1
Cw_f55 f55 vss {cwire}
Cf56 out f56 {cfine*cscale}
Nf56 f56 fine56 vss vss nmos_rvt nfin=1
Cw_f56 f56 vss {cwire}
Cf57 p0 f57 {cfine*cscale}
Nf57 f57 fine57 vss vss nmos_rvt nfin=1
Cw_f57 f57 vss {cwire}
Cf58 p1 f58 {cfine*cscale}
Nf58 f58 fine58 vss vss nmos_rvt nfin=1
Cw_f58 f58 vss {cwire}
Cf59 out f59 {cfine*cscale}
Nf59 f59 fine59 vss vss nmos_rvt nfin=1
Cw_f59 f59 vss {cwire}
Cf60 p0 f60 {cfine*cscale}
Nf60 f60 fine60 vss vss nmos_rvt nfin=1
Cw_f60 f60 vss {cwire}
Cf61 p1 f61 {cfine*cscale}
Nf61 f61 fine61 vss vss nmos_rvt nfin=1
Cw_f61 f61 vss {cwire}
Cf62 out f62 {cfine*cscale}
Nf62 f62 fine62 vss vss nmos_rvt nfin=1
Cw_f62 f62 vss {cwire}
Cfrac p0 ffrac {cfine*cscale}
Nfrac ffrac frac vss vss nmos_rvt nfin=1
Cw_ffrac ffrac vss {cwire}

.ends dco
