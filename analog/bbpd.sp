.subckt bbpd d0 e90 d180 e270 clk0 clk90 clk180 clk270 prop_en up_a dn_a up_b dn_b vdd vss

.subckt bbpd_flop d clkp clkn q qn vdd vss

* MASTER
Nin_p d_n d vdd vdd pmos_lvt nfin=1 l=20n $ isolates the driver from the storage node
Nin_n d_n d vss vss nmos_lvt nfin=1 l=20n $ isolates the driver from the storage node
Nmaster_gn d_n clkn master vss nmos_lvt nfin=1 l=20n $ minimum pass gate, one fin node
Nmaster_gp d_n clkp master vdd pmos_lvt nfin=1 l=20n $ minimum pass gate, one fin node
Nmaster_ip master_b master vdd vdd pmos_lvt nfin=1 l=20n $ drives the slave pass gate
Nmaster_in master_b master vss vss nmos_lvt nfin=1 l=20n $ drives the slave pass gate
Nmaster_fp1 master_fp master_b vdd vdd pmos_lvt nfin=1 l=20n $ weak keeper, off while writing
Nmaster_fp2 master clkn master_fp vdd pmos_lvt nfin=1 l=20n $ weak keeper, off while writing
Nmaster_fn1 master clkp master_fn vss nmos_lvt nfin=1 l=20n $ weak keeper, off while writing
Nmaster_fn2 master_fn master_b vss vss nmos_lvt nfin=1 l=20n $ weak keeper, off while writing

* SLAVE
Nslave_gn master_b clkp slave vss nmos_lvt nfin=1 l=20n $ minimum pass gate, one fin node
Nslave_gp master_b clkn slave vdd pmos_lvt nfin=1 l=20n $ minimum pass gate, one fin node
Nslave_ip slave_b slave vdd vdd pmos_lvt nfin=1 l=20n $ drives keeper and q inverter
Nslave_in slave_b slave vss vss nmos_lvt nfin=1 l=20n $ drives keeper and q inverter
Nslave_fp1 slave_fp slave_b vdd vdd pmos_lvt nfin=1 l=20n $ weak keeper, off while writing
Nslave_fp2 slave clkp slave_fp vdd pmos_lvt nfin=1 l=20n $ weak keeper, off while writing
Nslave_fn1 slave clkn slave_fn vss nmos_lvt nfin=1 l=20n $ weak keeper, off while writing
Nslave_fn2 slave_fn slave_b vss vss nmos_lvt nfin=1 l=20n $ weak keeper, off while writing

* OUTPUTS
Nq_p q slave_b vdd vdd pmos_lvt nfin=2 l=20n $ drives two gate inputs and wire
Nq_n q slave_b vss vss nmos_lvt nfin=2 l=20n $ drives two gate inputs and wire
Nqn_p qn slave vdd vdd pmos_lvt nfin=2 l=20n $ drives two gate inputs and wire
Nqn_n qn slave vss vss nmos_lvt nfin=2 l=20n $ drives two gate inputs and wire

* WIRE LOADS
Cw_d_n d_n vss {wire_cap*wire_scale}
Cw_master master vss {wire_cap*wire_scale}
Cw_master_b master_b vss {wire_cap*wire_scale}
Cw_master_fp master_fp vss {wire_cap*wire_scale}
Cw_master_fn master_fn vss {wire_cap*wire_scale}
Cw_slave slave vss {wire_cap*wire_scale}
Cw_slave_b slave_b vss {wire_cap*wire_scale}
Cw_slave_fp slave_fp vss {wire_cap*wire_scale}
Cw_slave_fn slave_fn vss {wire_cap*wire_scale}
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
