aborted transient
* The relaxation loop has no delay, so the step collapses once en rises and the run stops at 1 ns.
ven en 0 pulse(0 1 1n 10p 10p 5n 10n)
b1 drv 0 v = (v(en) > 0.5) && (v(x) < 0.5) ? 1 : 0
r1 drv x 1
c1 x 0 1e-18
.tran 1p 3n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata aborted_tran.txt v(x)
quit
.endc
.end
