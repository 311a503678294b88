.subckt la inp inn outp outn vdd vss
Rp inp outp 1k
Rn inn outn 1k
Rcommon outp vss 1k
.ends la
