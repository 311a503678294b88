.subckt bias iref itail iring idc vdd vss
Nref iref iref vss vss nmos_lvt nfin=4 l=20n $ 5 uA a fin keeps the diode near the mirror drain voltage
Nring iring iref vss vss nmos_lvt nfin=8 l=20n $ twice the diode for the 40 uA ring current
Ncopy pgate iref vss vss nmos_lvt nfin=2 l=20n $ 10 uA is enough to set the pmos diode
Npdiode pgate pgate vdd vdd pmos_lvt nfin=2 l=20n $ diode for the tail mirror
Nptail itail pgate vdd vdd pmos_lvt nfin=8 l=20n $ four times the diode for the 40 uA s2d tail
Ndc idc iref vss vss nmos_lvt nfin=1 l=20n $ a quarter of the diode, 5 uA for the DC-cancellation block's replica and amplifiers
Cpgate pgate vss {wire_cap*wire_scale}
.ends bias
