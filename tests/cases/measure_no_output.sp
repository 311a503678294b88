runs cleanly but writes no waveform file
V1 a 0 1
R1 a 0 1k
.tran 1p 10p
.meas tran va avg v(a)
.end
