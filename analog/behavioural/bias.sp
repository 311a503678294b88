.subckt bias iref itail iring idc vdd vss

* REFERENCE
Rref iref vss 15k $ 0.3 V at 20 uA

* OUTPUTS
Itail vdd itail 40u
Iring iring vss 40u
Idc idc vss 5u

.ends bias
