rc step for the runner tests
V1 a 0 pulse(0 1 1n 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 1p
.tran 10p 5n
.meas tran vb_max max v(b)
.meas tran t_half when v(b)=0.5 rise=1
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc_waves.txt v(a) v(b) i(V1)
.endc
.end
