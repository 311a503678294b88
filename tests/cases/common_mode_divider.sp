.subckt la inp inn outp outn vdd vss
Rtop vdd cmref 3k
Rbottom cmref vss 1k
Rp inp outp 1k
Rn inn outn 1k
.ends la
