.subckt dco_prop outp outn up dn vdd vss

* UP LOAD, JOINED WHILE UP IS LOW
Nup_invert_p up_bar up vdd vdd pmos_lvt nfin=1 l=20n $ least inverter, drives one 1-fin gate
Nup_invert_n up_bar up vss vss nmos_lvt nfin=1 l=20n $ least inverter
Cup_p outp up_plate_p {0.195f*cap_scale} $ four units a lane give 8.8 to 14.6 MHz at 4 GHz over corners, crossings and doubled wires
Cup_n outn up_plate_n {0.195f*cap_scale} $ four units a lane give 8.8 to 14.6 MHz at 4 GHz over corners, crossings and doubled wires
Cup_plate_p up_plate_p vss {1f*cap_scale} $ five times the plate wire, so doubled wires move the step 10 %
Cup_plate_n up_plate_n vss {1f*cap_scale} $ five times the plate wire
Nup_switch up_plate_p up_bar up_plate_n vss nmos_lvt nfin=1 l=20n $ same switch as the dn load, so the steps match
Rbleed_up_p up_plate_p vss {1meg*res_scale} $ same plate bias as the banks
Rbleed_up_n up_plate_n vss {1meg*res_scale} $ same plate bias as the banks
Cwire_up_bar up_bar vss {wire_cap*wire_scale}
Cwire_up_p up_plate_p vss {wire_cap*wire_scale}
Cwire_up_n up_plate_n vss {wire_cap*wire_scale}

* DN LOAD, JOINED WHILE DN IS HIGH
Cdn_p outp dn_plate_p {0.195f*cap_scale} $ equal to the up load, so the steps match
Cdn_n outn dn_plate_n {0.195f*cap_scale} $ equal to the up load
Cdn_plate_p dn_plate_p vss {1f*cap_scale} $ five times the plate wire
Cdn_plate_n dn_plate_n vss {1f*cap_scale} $ five times the plate wire
Ndn_switch dn_plate_p dn dn_plate_n vss nmos_lvt nfin=1 l=20n $ least switch, its drain adds to the residue
Rbleed_dn_p dn_plate_p vss {1meg*res_scale} $ same plate bias as the banks
Rbleed_dn_n dn_plate_n vss {1meg*res_scale} $ same plate bias as the banks
Cwire_dn_p dn_plate_p vss {wire_cap*wire_scale}
Cwire_dn_n dn_plate_n vss {wire_cap*wire_scale}

.ends dco_prop
