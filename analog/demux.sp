.subckt demux d clk q_even q_odd vdd vss

* LATCH
* Static C2MOS latch, transparent while en is high, q follows d.
.subckt demux_latch d q en enb vdd vss
Nip1 i_p d vdd vdd pmos_lvt nfin=2 l=20n $ input stack, sets d-to-q and clk-to-q
Nip2 x enb i_p vdd pmos_lvt nfin=2 l=20n $ input stack
Nin2 x en i_n vss nmos_lvt nfin=2 l=20n $ input stack
Nin1 i_n d vss vss nmos_lvt nfin=2 l=20n $ input stack
Nn q x vss vss nmos_lvt nfin=2 l=20n $ drives the next latch or the kit flop and the keeper
Np q x vdd vdd pmos_lvt nfin=2 l=20n $ matches the n side
Nkp1 k_p q vdd vdd pmos_lvt nfin=1 l=20n $ keeper, the smallest device
Nkp2 x en k_p vdd pmos_lvt nfin=1 l=20n $ keeper
Nkn2 x enb k_n vss nmos_lvt nfin=1 l=20n $ keeper
Nkn1 k_n q vss vss nmos_lvt nfin=1 l=20n $ keeper
Ci_p i_p vss {wire_cap*wire_scale}
Ci_n i_n vss {wire_cap*wire_scale}
Cx x vss {wire_cap*wire_scale}
Ck_p k_p vss {wire_cap*wire_scale}
Ck_n k_n vss {wire_cap*wire_scale}
.ends demux_latch

* LOCAL CLOCK
* Two inverters keep the load on clk2g at 4 fins a demux.
Nckbn clkb clk vss vss nmos_lvt nfin=2 l=20n $ drives the second inverter and 5 latches
Nckbp clkb clk vdd vdd pmos_lvt nfin=2 l=20n $ matches the n side
Nckn clkd clkb vss vss nmos_lvt nfin=2 l=20n $ drives 5 latches
Nckp clkd clkb vdd vdd pmos_lvt nfin=2 l=20n $ matches the n side
Cclkb clkb vss {clock_wire_cap*wire_scale}
Cclkd clkd vss {clock_wire_cap*wire_scale}

* EVEN: d at the rising edge
Xeven_master d even_m clkb clkd vdd vss demux_latch
Xeven_slave even_m q_even clkd clkb vdd vss demux_latch
Ceven_m even_m vss {wire_cap*wire_scale}

* ODD: d at the falling edge, passed on at the rising edge
Xodd_first d odd_a clkd clkb vdd vss demux_latch
Xodd_second odd_a odd_b clkb clkd vdd vss demux_latch
Xodd_third odd_b q_odd clkd clkb vdd vss demux_latch
Codd_a odd_a vss {wire_cap*wire_scale}
Codd_b odd_b vss {wire_cap*wire_scale}

.ends demux
