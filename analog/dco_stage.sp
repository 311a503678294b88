.subckt dco_stage inp inn outp outn pbias vdd vss

* STARVED SUPPLY
Nsource vring pbias vdd vdd pmos_lvt nfin=8 l=20n $ twice the 4-fin diode, about 75 uA a stage
Cdecouple vring vss {30f*cap_scale} $ ten times a node, holds vring through each edge
Cwire_vring vring vss {wire_cap*wire_scale}

* MAIN INVERTERS
Npull_up_p outp inp vring vring pmos_lvt nfin=24 l=20n $ keeps vring near 0.4 V, so the source has headroom at ss
Npull_down_p outp inp vss vss nmos_lvt nfin=24 l=20n $ matches the pull-up
Npull_up_n outn inn vring vring pmos_lvt nfin=24 l=20n $ keeps vring near 0.4 V, so the source has headroom at ss
Npull_down_n outn inn vss vss nmos_lvt nfin=24 l=20n $ matches the pull-up

* CROSS-COUPLED LATCH
Nlatch_up_p outp outn vring vring pmos_lvt nfin=12 l=20n $ half the main, so the sides never settle equal
Nlatch_down_p outp outn vss vss nmos_lvt nfin=12 l=20n $ half the main, so the sides never settle equal
Nlatch_up_n outn outp vring vring pmos_lvt nfin=12 l=20n $ half the main, so the sides never settle equal
Nlatch_down_n outn outp vss vss nmos_lvt nfin=12 l=20n $ half the main, so the sides never settle equal

* NODE CAPACITANCE
Cnode_p outp vss {0.6f*cap_scale} $ small, so code 0 holds 4.4 GHz at ss with doubled wire loads
Cnode_n outn vss {0.6f*cap_scale} $ small, so code 0 holds 4.4 GHz at ss with doubled wire loads

.ends dco_stage
