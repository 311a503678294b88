.subckt divider clk clk2g clk500 clk125 vdd vss

* TOGGLE FLOP
* Static C2MOS master and slave, rising-edge triggered, q toggles on every rising edge of clk.
.subckt divider_toggle clk q qb vdd vss

* local clock
Nclkbn clkb clk vss vss nmos_lvt nfin=3 l=20n $ drives 6 clock gates plus its wire
Nclkbp clkb clk vdd vdd pmos_lvt nfin=3 l=20n $ clkb must fall fast, it gates the slave pull-up
Cclkb clkb vss {clock_wire_cap*wire_scale}

* master, transparent while clk is low
Nmip1 mi_p qb vdd vdd pmos_lvt nfin=2 l=20n $ input stack, sets the master delay
Nmip2 mx clk mi_p vdd pmos_lvt nfin=2 l=20n $ input stack
Nmin2 mx clkb mi_n vss nmos_lvt nfin=2 l=20n $ input stack
Nmin1 mi_n qb vss vss nmos_lvt nfin=2 l=20n $ input stack
Nmn mq mx vss vss nmos_lvt nfin=2 l=20n $ drives the slave input and the keeper
Nmp mq mx vdd vdd pmos_lvt nfin=2 l=20n $ matches the n side
Nmkp1 mk_p mq vdd vdd pmos_lvt nfin=1 l=20n $ keeper, the smallest device
Nmkp2 mx clkb mk_p vdd pmos_lvt nfin=1 l=20n $ keeper
Nmkn2 mx clk mk_n vss nmos_lvt nfin=1 l=20n $ keeper
Nmkn1 mk_n mq vss vss nmos_lvt nfin=1 l=20n $ keeper
Cmi_p mi_p vss {wire_cap*wire_scale}
Cmi_n mi_n vss {wire_cap*wire_scale}
Cmx mx vss {wire_cap*wire_scale}
Cmq mq vss {wire_cap*wire_scale}
Cmk_p mk_p vss {wire_cap*wire_scale}
Cmk_n mk_n vss {wire_cap*wire_scale}

* slave, transparent while clk is high
Nsip1 si_p mq vdd vdd pmos_lvt nfin=2 l=20n $ input stack, sets clk-to-q
Nsip2 sx clkb si_p vdd pmos_lvt nfin=2 l=20n $ input stack
Nsin2 sx clk si_n vss nmos_lvt nfin=2 l=20n $ input stack
Nsin1 si_n mq vss vss nmos_lvt nfin=2 l=20n $ input stack
Nsn q sx vss vss nmos_lvt nfin=2 l=20n $ drives the qb inverter and the keeper
Nsp q sx vdd vdd pmos_lvt nfin=2 l=20n $ matches the n side
Nskp1 sk_p q vdd vdd pmos_lvt nfin=1 l=20n $ keeper, the smallest device
Nskp2 sx clk sk_p vdd pmos_lvt nfin=1 l=20n $ keeper
Nskn2 sx clkb sk_n vss nmos_lvt nfin=1 l=20n $ keeper
Nskn1 sk_n q vss vss nmos_lvt nfin=1 l=20n $ keeper
Csi_p si_p vss {wire_cap*wire_scale}
Csi_n si_n vss {wire_cap*wire_scale}
Csx sx vss {wire_cap*wire_scale}
Csk_p sk_p vss {wire_cap*wire_scale}
Csk_n sk_n vss {wire_cap*wire_scale}

* feedback inverter
Nqbn qb q vss vss nmos_lvt nfin=2 l=20n $ drives the master input and the output buffer
Nqbp qb q vdd vdd pmos_lvt nfin=4 l=20n $ fast rise offsets the slave pull-up waiting on clkb
.ends divider_toggle

* /2, one flop delay from clk
Xhalf clk q2g qb2g vdd vss divider_toggle
Nbuf2gn clk2g qb2g vss vss nmos_lvt nfin=7 l=20n $ four demux clocks and the logic's clock buffer, fast fall for 50 % duty
Nbuf2gp clk2g qb2g vdd vdd pmos_lvt nfin=5 l=20n $ four demux clocks and the logic's clock buffer
Cq2g q2g vss {wire_cap*wire_scale}
Cqb2g qb2g vss {wire_cap*wire_scale}
Cclk2g clk2g vss {clock_wire_cap*wire_scale}

* /4 and /8, rippled from clk2g
Xquarter clk2g q1g qb1g vdd vss divider_toggle
Xeighth q1g q500 qb500 vdd vss divider_toggle
Nbuf500n clk500 qb500 vss vss nmos_lvt nfin=3 l=20n $ the logic's clock pins
Nbuf500p clk500 qb500 vdd vdd pmos_lvt nfin=3 l=20n $ matches the n side
Cq1g q1g vss {clock_wire_cap*wire_scale}
Cqb1g qb1g vss {wire_cap*wire_scale}
Cq500 q500 vss {wire_cap*wire_scale}
Cqb500 qb500 vss {wire_cap*wire_scale}
Cclk500 clk500 vss {clock_wire_cap*wire_scale}

* /16 and /32, rippled from clk500
Xsixteenth clk500 q250 qb250 vdd vss divider_toggle
Xthirtysecond q250 q125 qb125 vdd vss divider_toggle
Nbuf125n clk125 qb125 vss vss nmos_lvt nfin=3 l=20n $ the logic's clock pins
Nbuf125p clk125 qb125 vdd vdd pmos_lvt nfin=3 l=20n $ matches the n side
Cq250 q250 vss {clock_wire_cap*wire_scale}
Cqb250 qb250 vss {wire_cap*wire_scale}
Cq125 q125 vss {wire_cap*wire_scale}
Cqb125 qb125 vss {wire_cap*wire_scale}
Cclk125 clk125 vss {clock_wire_cap*wire_scale}

.ends divider
