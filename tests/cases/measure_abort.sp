two voltage sources in parallel abort the run but ngspice exits 0
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.tran 1p 10p
.control
run
quit 0
.endc
.end
