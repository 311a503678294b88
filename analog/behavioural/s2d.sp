.subckt s2d in outp outn itail vdd vss

* REFERENCE
Rref in ref 318k
Cref ref vss 1p $ 0.5 MHz average

* OUTPUTS
Bout_p core_p vss V = 0.45 + (v(ref) - v(in))
Bout_n core_n vss V = 0.45 - (v(ref) - v(in))
Rpole_p core_p outp 100
Rpole_n core_n outn 100
Cpole_p outp vss 64f $ 25 GHz pole
Cpole_n outn vss 64f $ 25 GHz pole

* TAIL
Rtail itail vss 8.75k $ 0.35 V at 40 uA

.ends s2d
