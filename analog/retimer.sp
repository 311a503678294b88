.subckt retimer d0 e90 d180 e270 clk90 clk180 q_d0 q_e90 q_d180 q_e270 vdd vss

.subckt retimer_flop d clkp clkn q qn vdd vss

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
.ends retimer_flop

.subckt retimer_clock clk clkp clkn vdd vss
Ninv1_p clkn clk vdd vdd pmos_lvt nfin=3 l=20n $ drives four flops and 1 fF of wire
Ninv1_n clkn clk vss vss nmos_lvt nfin=3 l=20n $ drives four flops and 1 fF of wire
Ninv2_p clkp clkn vdd vdd pmos_lvt nfin=3 l=20n $ drives four flops and 1 fF of wire
Ninv2_n clkp clkn vss vss nmos_lvt nfin=3 l=20n $ drives four flops and 1 fF of wire
.ends retimer_clock

* LOCAL CLOCKS
Xclock90 clk90 clkp90 clkn90 vdd vss retimer_clock
Xclock180 clk180 clkp180 clkn180 vdd vss retimer_clock

* D0 THROUGH CLK180
Xs_d0 d0 clkp180 clkn180 s_d0 s_d0_n vdd vss retimer_flop

* OUTPUTS ON CLK90
* E90 is taken on the same clk90 edge that made it, so its hold margin is the sampler's
* clock-to-q less the local clock delay.
Xq_d0 s_d0 clkp90 clkn90 q_d0 q_d0_n vdd vss retimer_flop
Xq_e90 e90 clkp90 clkn90 q_e90 q_e90_n vdd vss retimer_flop
Xq_d180 d180 clkp90 clkn90 q_d180 q_d180_n vdd vss retimer_flop
Xq_e270 e270 clkp90 clkn90 q_e270 q_e270_n vdd vss retimer_flop

* WIRE LOADS
Cw_s_d0 s_d0 vss {wire_cap*wire_scale}
Cw_s_d0_n s_d0_n vss {wire_cap*wire_scale}
Cw_q_d0_n q_d0_n vss {wire_cap*wire_scale}
Cw_q_e90_n q_e90_n vss {wire_cap*wire_scale}
Cw_q_d180_n q_d180_n vss {wire_cap*wire_scale}
Cw_q_e270_n q_e270_n vss {wire_cap*wire_scale}
Cw_clkp90 clkp90 vss {clock_wire_cap*wire_scale}
Cw_clkn90 clkn90 vss {clock_wire_cap*wire_scale}
Cw_clkp180 clkp180 vss {clock_wire_cap*wire_scale}
Cw_clkn180 clkn180 vss {clock_wire_cap*wire_scale}

.ends retimer
