* rc step with its transient counts printed twice
V1 in 0 PWL(0 0 10p 1)
R1 in out 1k
C1 out 0 10f
.tran 1p 100p
.control
run
rusage traniter tranpoints
rusage all
.endc
.end
