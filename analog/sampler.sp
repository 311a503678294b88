.subckt sampler inp inn clk q qb vdd vss

* STRONGARM
Ntail tail clk vss vss nmos_lvt nfin=16 l=20n $ integration rate, resolves 10 mV within 40 ps at ss
Ninp drain_p inp tail vss nmos_lvt nfin=48 l=20n $ 3 mV sigma a device, with the latch 5 mV at the input
Ninn drain_n inn tail vss nmos_lvt nfin=48 l=20n $ 3 mV sigma a device, with the latch 5 mV at the input
Nlatch_np sa_n sa_p drain_p vss nmos_lvt nfin=16 l=20n $ 0.37 of its offset reaches the input
Nlatch_nn sa_p sa_n drain_n vss nmos_lvt nfin=16 l=20n $ 0.37 of its offset reaches the input
Nlatch_pp sa_n sa_p vdd vdd pmos_lvt nfin=8 l=20n $ restores the high side, half the NMOS latch
Nlatch_pn sa_p sa_n vdd vdd pmos_lvt nfin=8 l=20n $ restores the high side, half the NMOS latch

* PRECHARGE
Npre_op sa_n clk vdd vdd pmos_lvt nfin=4 l=20n $ resets the output within the low half-cycle
Npre_on sa_p clk vdd vdd pmos_lvt nfin=4 l=20n $ resets the output within the low half-cycle
Npre_dp drain_p clk vdd vdd pmos_lvt nfin=2 l=20n $ clears the pair drains, removes memory
Npre_dn drain_n clk vdd vdd pmos_lvt nfin=2 l=20n $ clears the pair drains, removes memory

* OUTPUT INVERTERS
* The SR latch loads sa_p and sa_n through equal inverters, because a NAND latch wired to them
* directly loads the two sides unequally with its state and gave several mV of hysteresis.
* The inverters are skewed low so the common-mode dip of both sides does not set them.
Ninv_sp set sa_n vdd vdd pmos_lvt nfin=2 l=20n $ skewed low against the common-mode dip
Ninv_sn set sa_n vss vss nmos_lvt nfin=3 l=20n $ skewed low against the common-mode dip
Ninv_rp reset sa_p vdd vdd pmos_lvt nfin=2 l=20n $ skewed low against the common-mode dip
Ninv_rn reset sa_p vss vss nmos_lvt nfin=3 l=20n $ skewed low against the common-mode dip

* SR LATCH
Nsr_qp1 sr_q reset vdd vdd pmos_lvt nfin=4 l=20n $ series pull-up, twice the pull-down
Nsr_qp2 q qb sr_q vdd pmos_lvt nfin=4 l=20n $ series pull-up, twice the pull-down
Nsr_qn1 q reset vss vss nmos_lvt nfin=2 l=20n $ drives two flop inputs and wire
Nsr_qn2 q qb vss vss nmos_lvt nfin=2 l=20n $ holds q low against the set side
Nsr_bp1 sr_qb set vdd vdd pmos_lvt nfin=4 l=20n $ series pull-up, twice the pull-down
Nsr_bp2 qb q sr_qb vdd pmos_lvt nfin=4 l=20n $ series pull-up, twice the pull-down
Nsr_bn1 qb set vss vss nmos_lvt nfin=2 l=20n $ mirror of the q side for equal loading
Nsr_bn2 qb q vss vss nmos_lvt nfin=2 l=20n $ mirror of the q side for equal loading

* WIRE LOADS
Cw_tail tail vss {wire_cap*wire_scale}
Cw_drain_p drain_p vss {wire_cap*wire_scale}
Cw_drain_n drain_n vss {wire_cap*wire_scale}
Cw_sa_p sa_p vss {wire_cap*wire_scale}
Cw_sa_n sa_n vss {wire_cap*wire_scale}
Cw_set set vss {wire_cap*wire_scale}
Cw_reset reset vss {wire_cap*wire_scale}
Cw_sr_q sr_q vss {wire_cap*wire_scale}
Cw_sr_qb sr_qb vss {wire_cap*wire_scale}

.ends sampler
