.subckt tia in out vdd vss
Nn out in vss vss nmos_lvt nfin=320 l=20n $ with the pmos 41 mS at tt; wider than 280 fins to cut its own noise and leave band for the LA's poles
Np out in vdd vdd pmos_lvt nfin=320 l=20n $ equal to the nmos so the trip point sits near vdd/2
Rf in out {700*res_scale} $ 57 dBohm; less thermal noise than 600 ohm, and the wider inverter keeps 5.7 GHz at ss with the LA's poles
.ends tia
