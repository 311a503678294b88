.subckt dco_fine outp outn en vdd vss

* The off-state residue is the unit in series with its plate, mostly the plate wire load,
* so the step shrinks when the wire loads grow.
Cunit_p outp plate_p {0.063f*cap_scale} $ 63 units span about 2 coarse steps
Cunit_n outn plate_n {0.063f*cap_scale} $ 63 units span about 2 coarse steps
Nswitch plate_p en plate_n vss nmos_lvt nfin=1 l=20n $ least switch, its drain adds to the residue
Rbleed_p plate_p vss {1meg*res_scale} $ same plate bias as the coarse unit
Rbleed_n plate_n vss {1meg*res_scale} $ same plate bias as the coarse unit
Cwire_p plate_p vss {wire_cap*wire_scale}
Cwire_n plate_n vss {wire_cap*wire_scale}

.ends dco_fine
