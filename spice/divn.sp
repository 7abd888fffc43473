* TSPC loadable down-counter, counts M down to 1 and reloads M
.subckt divn_tspc vdd vss ck d qb
Np1 s1 d vdd vdd pmos_rvt nfin=2 l=21n
Np2 a ck s1 vdd pmos_rvt nfin=2 l=21n
Nn1 a d vss vss nmos_rvt nfin=1 l=21n
Np3 b ck vdd vdd pmos_rvt nfin=2 l=21n
Nn2 b a s2 vss nmos_rvt nfin=2 l=21n
Nn3 s2 ck vss vss nmos_rvt nfin=2 l=21n
Np4 qb b vdd vdd pmos_rvt nfin=2 l=21n
Nn4 qb ck s3 vss nmos_rvt nfin=2 l=21n
Nn5 s3 b vss vss nmos_rvt nfin=2 l=21n
Cs1 s1 vss {cwire}
Ca a vss {cwire}
Cb b vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cqb qb vss {cwire}
.ends divn_tspc

.subckt divn vdd vss ck mod0 mod1 mod2 mod3 out

* CLOCK BUFFER
Npc1 ckb ck vdd vdd pmos_rvt nfin=2 l=21n
Nnc1 ckb ck vss vss nmos_rvt nfin=2 l=21n
Npc2 cki ckb vdd vdd pmos_rvt nfin=5 l=21n   ; five flops, about 40 fins of clock gates
Nnc2 cki ckb vss vss nmos_rvt nfin=5 l=21n

* STATE FLOPS
X0 vdd vss cki d0 q0b divn_tspc
X1 vdd vss cki d1 q1b divn_tspc
X2 vdd vss cki d2 q2b divn_tspc
X3 vdd vss cki d3 q3b divn_tspc

* STATIC STATE, BOTH POLARITIES
Npb0 b0 q0b vdd vdd pmos_rvt nfin=2 l=21n
Nnb0 b0 q0b vss vss nmos_rvt nfin=2 l=21n
Npb1 b1 q1b vdd vdd pmos_rvt nfin=2 l=21n
Nnb1 b1 q1b vss vss nmos_rvt nfin=2 l=21n
Npb2 b2 q2b vdd vdd pmos_rvt nfin=2 l=21n
Nnb2 b2 q2b vss vss nmos_rvt nfin=2 l=21n
Npb3 b3 q3b vdd vdd pmos_rvt nfin=1 l=21n
Nnb3 b3 q3b vss vss nmos_rvt nfin=1 l=21n
Npi0 b0b b0 vdd vdd pmos_rvt nfin=2 l=21n
Nni0 b0b b0 vss vss nmos_rvt nfin=2 l=21n
Npi1 b1b b1 vdd vdd pmos_rvt nfin=1 l=21n
Nni1 b1b b1 vss vss nmos_rvt nfin=1 l=21n
Npi2 b2b b2 vdd vdd pmos_rvt nfin=1 l=21n
Nni2 b2b b2 vss vss nmos_rvt nfin=1 l=21n
Npi3 b3b b3 vdd vdd pmos_rvt nfin=1 l=21n
Nni3 b3b b3 vss vss nmos_rvt nfin=1 l=21n

* BORROW TERMS
Npz1a z1m b0 vdd vdd pmos_rvt nfin=2 l=21n       ; z1 = nor(b0, b1)
Npz1b z1 b1 z1m vdd pmos_rvt nfin=2 l=21n
Nnz1a z1 b0 vss vss nmos_rvt nfin=1 l=21n
Nnz1b z1 b1 vss vss nmos_rvt nfin=1 l=21n
Npy1a y1 b0b vdd vdd pmos_rvt nfin=1 l=21n      ; y1 = b0 or b1
Npy1b y1 b1b vdd vdd pmos_rvt nfin=1 l=21n
Nny1a y1 b0b y1m vss nmos_rvt nfin=2 l=21n
Nny1b y1m b1b vss vss nmos_rvt nfin=2 l=21n
Npz2a z2m1 b0 vdd vdd pmos_rvt nfin=2 l=21n     ; z2 = nor(b0, b1, b2)
Npz2b z2m2 b1 z2m1 vdd pmos_rvt nfin=2 l=21n
Npz2c z2 b2 z2m2 vdd pmos_rvt nfin=2 l=21n
Nnz2a z2 b0 vss vss nmos_rvt nfin=1 l=21n
Nnz2b z2 b1 vss vss nmos_rvt nfin=1 l=21n
Nnz2c z2 b2 vss vss nmos_rvt nfin=1 l=21n
Npy2a y2 b0b vdd vdd pmos_rvt nfin=1 l=21n      ; y2 = b0 or b1 or b2
Npy2b y2 b1b vdd vdd pmos_rvt nfin=1 l=21n
Npy2c y2 b2b vdd vdd pmos_rvt nfin=1 l=21n
Nny2a y2 b0b y2m1 vss nmos_rvt nfin=2 l=21n
Nny2b y2m1 b1b y2m2 vss nmos_rvt nfin=2 l=21n
Nny2c y2m2 b2b vss vss nmos_rvt nfin=2 l=21n

* DECREMENT, AOI22 XNOR AND XOR
Npe1a e1m b1 vdd vdd pmos_rvt nfin=2 l=21n       ; e1 = b1 xnor b0
Npe1b e1m b0b vdd vdd pmos_rvt nfin=2 l=21n
Npe1c e1 b1b e1m vdd pmos_rvt nfin=2 l=21n
Npe1d e1 b0 e1m vdd pmos_rvt nfin=2 l=21n
Nne1a e1 b1 e1n1 vss nmos_rvt nfin=2 l=21n
Nne1b e1n1 b0b vss vss nmos_rvt nfin=2 l=21n
Nne1c e1 b1b e1n2 vss nmos_rvt nfin=2 l=21n
Nne1d e1n2 b0 vss vss nmos_rvt nfin=2 l=21n
Npe2a e2m b2 vdd vdd pmos_rvt nfin=2 l=21n       ; e2 = b2 xor z1
Npe2b e2m z1 vdd vdd pmos_rvt nfin=2 l=21n
Npe2c e2 b2b e2m vdd pmos_rvt nfin=2 l=21n
Npe2d e2 y1 e2m vdd pmos_rvt nfin=2 l=21n
Nne2a e2 b2 e2n1 vss nmos_rvt nfin=2 l=21n
Nne2b e2n1 z1 vss vss nmos_rvt nfin=2 l=21n
Nne2c e2 b2b e2n2 vss nmos_rvt nfin=2 l=21n
Nne2d e2n2 y1 vss vss nmos_rvt nfin=2 l=21n
Npe3a e3m b3 vdd vdd pmos_rvt nfin=2 l=21n       ; e3 = b3 xor z2
Npe3b e3m z2 vdd vdd pmos_rvt nfin=2 l=21n
Npe3c e3 b3b e3m vdd pmos_rvt nfin=2 l=21n
Npe3d e3 y2 e3m vdd pmos_rvt nfin=2 l=21n
Nne3a e3 b3 e3n1 vss nmos_rvt nfin=2 l=21n
Nne3b e3n1 z2 vss vss nmos_rvt nfin=2 l=21n
Nne3c e3 b3b e3n2 vss nmos_rvt nfin=2 l=21n
Nne3d e3n2 y2 vss vss nmos_rvt nfin=2 l=21n

* LOAD MUX, MOD WHEN LOAD IS HIGH
Nnm0a d0 load mod0 vss nmos_rvt nfin=1 l=21n
Npm0a d0 loadb mod0 vdd pmos_rvt nfin=1 l=21n
Nnm0b d0 loadb b0b vss nmos_rvt nfin=1 l=21n
Npm0b d0 load b0b vdd pmos_rvt nfin=1 l=21n
Nnm1a d1 load mod1 vss nmos_rvt nfin=1 l=21n
Npm1a d1 loadb mod1 vdd pmos_rvt nfin=1 l=21n
Nnm1b d1 loadb e1 vss nmos_rvt nfin=1 l=21n
Npm1b d1 load e1 vdd pmos_rvt nfin=1 l=21n
Nnm2a d2 load mod2 vss nmos_rvt nfin=1 l=21n
Npm2a d2 loadb mod2 vdd pmos_rvt nfin=1 l=21n
Nnm2b d2 loadb e2 vss nmos_rvt nfin=1 l=21n
Npm2b d2 load e2 vdd pmos_rvt nfin=1 l=21n
Nnm3a d3 load mod3 vss nmos_rvt nfin=1 l=21n
Npm3a d3 loadb mod3 vdd pmos_rvt nfin=1 l=21n
Nnm3b d3 loadb e3 vss nmos_rvt nfin=1 l=21n
Npm3b d3 load e3 vdd pmos_rvt nfin=1 l=21n

* TERMINAL COUNT, STATE 2
Npt1a t1 b0b vdd vdd pmos_rvt nfin=1 l=21n       ; t1 = b0 or b2
Npt1b t1 b2b vdd vdd pmos_rvt nfin=1 l=21n
Nnt1a t1 b0b t1m vss nmos_rvt nfin=2 l=21n
Nnt1b t1m b2b vss vss nmos_rvt nfin=2 l=21n
Npt2a t2 b1 vdd vdd pmos_rvt nfin=1 l=21n        ; t2 = b1b or b3
Npt2b t2 b3b vdd vdd pmos_rvt nfin=1 l=21n
Nnt2a t2 b1 t2m vss nmos_rvt nfin=2 l=21n
Nnt2b t2m b3b vss vss nmos_rvt nfin=2 l=21n
Nptca tcm t1 vdd vdd pmos_rvt nfin=2 l=21n
Nptcb tc t2 tcm vdd pmos_rvt nfin=2 l=21n
Nntca tc t1 vss vss nmos_rvt nfin=1 l=21n
Nntcb tc t2 vss vss nmos_rvt nfin=1 l=21n

* OUTPUT FLOP, HIGH FOR THE LAST COUNT
X4 vdd vss cki tc tcqb divn_tspc
Npl load tcqb vdd vdd pmos_rvt nfin=2 l=21n
Nnl load tcqb vss vss nmos_rvt nfin=2 l=21n
Nplb loadb load vdd vdd pmos_rvt nfin=1 l=21n
Nnlb loadb load vss vss nmos_rvt nfin=1 l=21n
Npo out tcqb vdd vdd pmos_rvt nfin=2 l=21n
Nno out tcqb vss vss nmos_rvt nfin=2 l=21n

* WIRE LOADS
Cckb ckb vss {cwire}
Ccki cki vss {cwire}
Cd0 d0 vss {cwire}
Cd1 d1 vss {cwire}
Cd2 d2 vss {cwire}
Cd3 d3 vss {cwire}
Cb0 b0 vss {cwire}
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}
Cb0b b0b vss {cwire}
Cb1b b1b vss {cwire}
Cb2b b2b vss {cwire}
Cb3b b3b vss {cwire}
Cz1 z1 vss {cwire}
Cz1m z1m vss {cwire}
Cy1 y1 vss {cwire}
Cy1m y1m vss {cwire}
Cz2 z2 vss {cwire}
Cz2m1 z2m1 vss {cwire}
Cz2m2 z2m2 vss {cwire}
Cy2 y2 vss {cwire}
Cy2m1 y2m1 vss {cwire}
Cy2m2 y2m2 vss {cwire}
Ce1 e1 vss {cwire}
Ce1m e1m vss {cwire}
Ce1n1 e1n1 vss {cwire}
Ce1n2 e1n2 vss {cwire}
Ce2 e2 vss {cwire}
Ce2m e2m vss {cwire}
Ce2n1 e2n1 vss {cwire}
Ce2n2 e2n2 vss {cwire}
Ce3 e3 vss {cwire}
Ce3m e3m vss {cwire}
Ce3n1 e3n1 vss {cwire}
Ce3n2 e3n2 vss {cwire}
Ct1 t1 vss {cwire}
Ct1m t1m vss {cwire}
Ct2 t2 vss {cwire}
Ct2m t2m vss {cwire}
Ctc tc vss {cwire}
Ctcm tcm vss {cwire}
Cload load vss {cwire}
Cloadb loadb vss {cwire}
Cout out vss {cwire}
.ends divn
