.subckt tia in out vdd vss
Nn out in vss vss nmos_lvt nfin=280 l=20n $ with the pmos, 7 GHz at ss into the 0.4 pF of photodiode, line and pad
Np out in vdd vdd pmos_lvt nfin=280 l=20n $ equal to the nmos so the trip point sits near vdd/2
Rf in out {600*res_scale} $ 55 dBohm, the largest that keeps 7 GHz at ss
.ends tia
