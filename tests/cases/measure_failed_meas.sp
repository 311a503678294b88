a level the node never reaches fails its measurement
V1 a 0 pulse(0 1 1n 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 1p
.tran 10p 5n
.meas tran vb_max max v(b)
.meas tran never when v(b)=5 rise=1
.end
