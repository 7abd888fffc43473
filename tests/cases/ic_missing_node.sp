ic on a missing node
* The cell has no node ph1, so ngspice ignores both lines that name it, with a warning each, and exits with code 0.
.param rscale=1 cscale=1 cwire=1e-18
.subckt cell in out
r1 in out {1k*rscale}
c1 out 0 {10f*cscale}
.ends
vin in 0 pulse(0 0.7 10p 5p 5p 1n 2n)
xtdc in out cell
cin in 0 {cwire}
cout out 0 {cwire}
.ic v(xtdc.ph1)=0.7 v(out)=0
.nodeset v(xtdc.ph1)=0.7
.tran 1p 50p uic
.control
set num_threads=1
run
quit
.endc
.end
