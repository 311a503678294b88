.subckt bbpd d0 e90 d180 e270 clk0 clk90 clk180 clk270 prop_en up_a dn_a up_b dn_b vdd vss

.subckt bbpd_flop d clkp clkn q qn vdd vss
* The clock never stops, so m and s are held only by their own capacitance for half a
* period (125 ps at 4 GHz) and need no keeper.

* MASTER
* Clocked inverter, open while the clock is low
Nm_p1 m_p d vdd vdd pmos_lvt nfin=1 l=20n $ minimum, drives one storage node
Nm_p2 m clkp m_p vdd pmos_lvt nfin=1 l=20n $ minimum, drives one storage node
Nm_n2 m clkn m_n vss nmos_lvt nfin=1 l=20n $ minimum, drives one storage node
Nm_n1 m_n d vss vss nmos_lvt nfin=1 l=20n $ minimum, drives one storage node

* SLAVE
* Clocked inverter, open while the clock is high
Ns_p1 s_p m vdd vdd pmos_lvt nfin=1 l=20n $ one fin, light load on m
Ns_p2 s clkn s_p vdd pmos_lvt nfin=1 l=20n $ one fin, light load on m
Ns_n2 s clkp s_n vss nmos_lvt nfin=1 l=20n $ one fin, light load on m
Ns_n1 s_n m vss vss nmos_lvt nfin=1 l=20n $ one fin, light load on m

* OUTPUTS
Nqn_p qn s vdd vdd pmos_lvt nfin=2 l=20n $ drives two gate inputs, q and wire
Nqn_n qn s vss vss nmos_lvt nfin=2 l=20n $ drives two gate inputs, q and wire
Nq_p q qn vdd vdd pmos_lvt nfin=2 l=20n $ drives two gate inputs and wire
Nq_n q qn vss vss nmos_lvt nfin=2 l=20n $ drives two gate inputs and wire

* WIRE LOADS
Cw_m_p m_p vss {wire_cap*wire_scale}
Cw_m_n m_n vss {wire_cap*wire_scale}
Cw_m m vss {wire_cap*wire_scale}
Cw_s_p s_p vss {wire_cap*wire_scale}
Cw_s_n s_n vss {wire_cap*wire_scale}
Cw_s s vss {wire_cap*wire_scale}
.ends bbpd_flop

.subckt bbpd_clock clk clkp clkn vdd vss
Ninv1_p clkn clk vdd vdd pmos_lvt nfin=3 l=20n $ drives four flops and 1 fF of wire
Ninv1_n clkn clk vss vss nmos_lvt nfin=3 l=20n $ drives four flops and 1 fF of wire
Ninv2_p clkp clkn vdd vdd pmos_lvt nfin=3 l=20n $ drives four flops and 1 fF of wire
Ninv2_n clkp clkn vss vss nmos_lvt nfin=3 l=20n $ drives four flops and 1 fF of wire
.ends bbpd_clock

.subckt bbpd_xor a a_n b b_n enable_n y vdd vss
* y = (a xor b) while prop_en is high

* XNOR
Nx_p1 x_p a vdd vdd pmos_lvt nfin=2 l=20n $ balanced with the series pull-down
Nx_p2 x_p b_n vdd vdd pmos_lvt nfin=2 l=20n $ balanced with the series pull-down
Nx_p3 xnor a_n x_p vdd pmos_lvt nfin=2 l=20n $ balanced with the series pull-down
Nx_p4 xnor b x_p vdd pmos_lvt nfin=2 l=20n $ balanced with the series pull-down
Nx_n1 xnor a x_n1 vss nmos_lvt nfin=2 l=20n $ series pair, equal rise and fall
Nx_n2 x_n1 b_n vss vss nmos_lvt nfin=2 l=20n $ series pair, equal rise and fall
Nx_n3 xnor a_n x_n2 vss nmos_lvt nfin=2 l=20n $ series pair, equal rise and fall
Nx_n4 x_n2 b vss vss nmos_lvt nfin=2 l=20n $ series pair, equal rise and fall

* ENABLE GATE
Ny_p1 y_p enable_n vdd vdd pmos_lvt nfin=6 l=20n $ series pull-up into 4 fins and 1 fF
Ny_p2 y xnor y_p vdd pmos_lvt nfin=6 l=20n $ series pull-up into 4 fins and 1 fF
Ny_n1 y xnor vss vss nmos_lvt nfin=3 l=20n $ pull-down into 4 fins and 1 fF
Ny_n2 y enable_n vss vss nmos_lvt nfin=3 l=20n $ pull-down into 4 fins and 1 fF

* WIRE LOADS
Cw_x_p x_p vss {wire_cap*wire_scale}
Cw_x_n1 x_n1 vss {wire_cap*wire_scale}
Cw_x_n2 x_n2 vss {wire_cap*wire_scale}
Cw_xnor xnor vss {wire_cap*wire_scale}
Cw_y_p y_p vss {wire_cap*wire_scale}
.ends bbpd_xor

* LOCAL CLOCKS
Xclock0 clk0 clkp0 clkn0 vdd vss bbpd_clock
Xclock90 clk90 clkp90 clkn90 vdd vss bbpd_clock
Xclock180 clk180 clkp180 clkn180 vdd vss bbpd_clock
Xclock270 clk270 clkp270 clkn270 vdd vss bbpd_clock

* FIRST CAPTURE
* Each sample is taken half a cycle after its own sampler edge, in the middle of its window.
Xs_d0 d0 clkp180 clkn180 s_d0 s_d0_n vdd vss bbpd_flop
Xs_e90 e90 clkp270 clkn270 s_e90 s_e90_n vdd vss bbpd_flop
Xs_d180 d180 clkp0 clkn0 s_d180 s_d180_n vdd vss bbpd_flop
Xs_e270 e270 clkp90 clkn90 s_e270 s_e270_n vdd vss bbpd_flop

* LANE A ON CLK180
* D0(n) moves out of s_d0 on the same clk180 edge that loads D0(n+1). Both flops share one
* local clock, so the hold margin is a full flop delay, and E90(n), D180(n) have 60 ps or more
* of setup.
Xa_d0 s_d0 clkp180 clkn180 a_d0 a_d0_n vdd vss bbpd_flop
Xa_e90 s_e90 clkp180 clkn180 a_e90 a_e90_n vdd vss bbpd_flop
Xa_d180 s_d180 clkp180 clkn180 a_d180 a_d180_n vdd vss bbpd_flop

* LANE B ON CLK0
* The same shift on clk0 for D180(n), with E270(n) and D0(n+1) settled well before the edge.
Xb_d180 s_d180 clkp0 clkn0 b_d180 b_d180_n vdd vss bbpd_flop
Xb_e270 s_e270 clkp0 clkn0 b_e270 b_e270_n vdd vss bbpd_flop
Xb_d0 s_d0 clkp0 clkn0 b_d0 b_d0_n vdd vss bbpd_flop

* PHASE DECISIONS
Nen_p enable_n prop_en vdd vdd pmos_lvt nfin=2 l=20n $ drives four enable gates
Nen_n enable_n prop_en vss vss nmos_lvt nfin=2 l=20n $ drives four enable gates
Xup_a a_e90 a_e90_n a_d0 a_d0_n enable_n up_a vdd vss bbpd_xor
Xdn_a a_e90 a_e90_n a_d180 a_d180_n enable_n dn_a vdd vss bbpd_xor
Xup_b b_e270 b_e270_n b_d180 b_d180_n enable_n up_b vdd vss bbpd_xor
Xdn_b b_e270 b_e270_n b_d0 b_d0_n enable_n dn_b vdd vss bbpd_xor

* WIRE LOADS
Cw_s_d0 s_d0 vss {wire_cap*wire_scale}
Cw_s_d0_n s_d0_n vss {wire_cap*wire_scale}
Cw_s_e90 s_e90 vss {wire_cap*wire_scale}
Cw_s_e90_n s_e90_n vss {wire_cap*wire_scale}
Cw_s_d180 s_d180 vss {wire_cap*wire_scale}
Cw_s_d180_n s_d180_n vss {wire_cap*wire_scale}
Cw_s_e270 s_e270 vss {wire_cap*wire_scale}
Cw_s_e270_n s_e270_n vss {wire_cap*wire_scale}
Cw_a_d0 a_d0 vss {wire_cap*wire_scale}
Cw_a_d0_n a_d0_n vss {wire_cap*wire_scale}
Cw_a_e90 a_e90 vss {wire_cap*wire_scale}
Cw_a_e90_n a_e90_n vss {wire_cap*wire_scale}
Cw_a_d180 a_d180 vss {wire_cap*wire_scale}
Cw_a_d180_n a_d180_n vss {wire_cap*wire_scale}
Cw_b_d180 b_d180 vss {wire_cap*wire_scale}
Cw_b_d180_n b_d180_n vss {wire_cap*wire_scale}
Cw_b_e270 b_e270 vss {wire_cap*wire_scale}
Cw_b_e270_n b_e270_n vss {wire_cap*wire_scale}
Cw_b_d0 b_d0 vss {wire_cap*wire_scale}
Cw_b_d0_n b_d0_n vss {wire_cap*wire_scale}
Cw_enable_n enable_n vss {wire_cap*wire_scale}
Cw_clkp0 clkp0 vss {clock_wire_cap*wire_scale}
Cw_clkn0 clkn0 vss {clock_wire_cap*wire_scale}
Cw_clkp90 clkp90 vss {clock_wire_cap*wire_scale}
Cw_clkn90 clkn90 vss {clock_wire_cap*wire_scale}
Cw_clkp180 clkp180 vss {clock_wire_cap*wire_scale}
Cw_clkn180 clkn180 vss {clock_wire_cap*wire_scale}
Cw_clkp270 clkp270 vss {clock_wire_cap*wire_scale}
Cw_clkn270 clkn270 vss {clock_wire_cap*wire_scale}

.ends bbpd
