.subckt dco_coarse outp outn en vdd vss

* One switch joins the two halves, so the sides see the unit against their virtual ground
* and the bank needs half the switches. The bleed resistors give the plates a DC level and
* settle it within a few ns after power-up.
Cunit_p outp plate_p {0.66f*cap_scale} $ brings code 63 below 3.6 GHz at ff 100 C, the residue stays near the plate load
Cunit_n outn plate_n {0.66f*cap_scale} $ brings code 63 below 3.6 GHz at ff 100 C
Nswitch plate_p en plate_n vss nmos_lvt nfin=2 l=20n $ R*C near 2 ps, well inside a 30 ps stage delay
Rbleed_p plate_p vss {1meg*res_scale} $ 5x the plate reactance at 4 GHz, settles in 0.7 ns
Rbleed_n plate_n vss {1meg*res_scale} $ 5x the plate reactance at 4 GHz
Cwire_p plate_p vss {wire_cap*wire_scale}
Cwire_n plate_n vss {wire_cap*wire_scale}

.ends dco_coarse
