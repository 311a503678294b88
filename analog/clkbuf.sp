.subckt clkbuf in out vdd vss

* SELF-BIASED INPUT
Ccouple in bias {2f*cap_scale} $ 4x the input gate, loads the ring node by about 0.4 fF
Rbias first bias {200k*res_scale} $ settles the bias in about 2 ns and costs a fifth of the swing
Ninput_p first bias vdd vdd pmos_lvt nfin=2 l=20n $ small, it idles at its trip point
Ninput_n first bias vss vss nmos_lvt nfin=2 l=20n $ small, it idles at its trip point

* RAIL DRIVERS
Nsecond_p second first vdd vdd pmos_lvt nfin=2 l=20n $ squares the input stage edges
Nsecond_n second first vss vss nmos_lvt nfin=2 l=20n $ squares the input stage edges
Nthird_p third second vdd vdd pmos_lvt nfin=2 l=20n $ fan-out 2 to the output stage
Nthird_n third second vss vss nmos_lvt nfin=2 l=20n $ fan-out 2 to the output stage
Noutput_p out third vdd vdd pmos_lvt nfin=4 l=20n $ 30 fins of gate and 1 fF of wire in about 15 ps
Noutput_n out third vss vss nmos_lvt nfin=4 l=20n $ 30 fins of gate and 1 fF of wire in about 15 ps

Cwire_bias bias vss {wire_cap*wire_scale}
Cwire_first first vss {wire_cap*wire_scale}
Cwire_second second vss {wire_cap*wire_scale}
Cwire_third third vss {wire_cap*wire_scale}

.ends clkbuf
