an unknown subcircuit stops the run
V1 a 0 1
X1 a 0 nosuch
.tran 1p 10p
.end
