rc step
vin in 0 pulse(0 0.7 10p 5p 5p 1n 2n)
r1 in out 1k
c1 out 0 10f
.tran 1p 100p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata rc_step.txt v(in) v(out)
meas tran tdelay trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
quit
.endc
.end
