.subckt dccancel in out idc vdd vss

* BIAS
Npdc idc idc vdd vdd pmos_lvt nfin=10 l=20n $ diode for the 5 uA from the bias block
Nprep in_rep idc vdd vdd pmos_lvt nfin=14 l=20n $ 7 uA into the replica, 59 uA at the TIA
Npota ota idc vdd vdd pmos_lvt nfin=2 l=20n $ 1 uA amplifier tail
Npbn bn idc vdd vdd pmos_lvt nfin=1 l=20n $ 0.5 uA into the load diode
Nbn bn bn vss vss nmos_lvt nfin=1 l=20n $ load diode
Npclamp vclamp idc vdd vdd pmos_lvt nfin=1 l=20n $ 0.5 uA into the clamp reference

* TARGET
Nrepn out_rep in_rep vss vss nmos_lvt nfin=43 l=20n $ a self-biased copy of the TIA's inverter, its trip point
Nrepp out_rep in_rep vdd vdd pmos_lvt nfin=43 l=20n $ matches Nrepn
Rrep in_rep out_rep {5.86e3*res_scale} $ at 7 uA it drops what Rf drops at 59 uA, some 15 mV under the TIA output at 42 uA, three sigmas of the pair
* The target rises behind the TIA output at power-up, so the loop stays on its clamp while
* the supply ramps and has no excursion to unwind at its slow crossover.
Rtarget out_rep target {1e6*res_scale} $ 2 us with Ctarget, longer than the supply ramp
Ctarget target vss {2e-12*cap_scale} $ 2 us with Rtarget

* SENSE
Rsense out avg {160e3*res_scale} $ 1 MHz with Csense, far above the loop's crossover
Csense avg vss {1e-12*cap_scale} $ 1 MHz with Rsense

* FIRST STAGE
Npa d1 avg sa vdd pmos_lvt nfin=32 l=20n $ more light lowers avg and pulls o1 down; 32 fins, 3.5 mV sigma a device
Npb o1 target sb vdd pmos_lvt nfin=32 l=20n $ matches Npa
Rsa ota sa {100e3*res_scale} $ degeneration sets a 3 uS gm
Rsb ota sb {100e3*res_scale} $ matches Rsa
Nm1 d1 d1 vss vss nmos_lvt nfin=2 l=20n $ mirror load
Nm2 o1 d1 vss vss nmos_lvt nfin=2 l=20n $ matches Nm1

* SECOND STAGE
Nst2 g o1 s2 vss nmos_lvt nfin=2 l=20n $ lowers the sink gate as o1 rises; at 0.5 uA it sits at Nm1's density, so o1 matches d1
Nlim s2 bn vss vss nmos_lvt nfin=2 l=20n $ 1 uA, the most that the second stage pulls down
Npl2 g idc vdd vdd pmos_lvt nfin=1 l=20n $ 0.5 uA pull-up
Cm g o1 {7e-12*cap_scale} $ Miller integrator; with 14 pF the power-up took 45.6 us at ss

* CLAMP
* At the nominal input the loop has nothing to sink, and an integrator would wind its two
* nodes to their rails: g to ground, o1 to the first stage's top. The clamp holds g at the
* gate voltage that gives the sink about 0.5 uA, and a copy of its current enters d1, so Nm2
* takes the first stage's push back from o1 and o1 stays at its working level, ready for light.
Nclamp w vclamp g vss nmos_lvt nfin=1 l=20n $ into g once g falls to the reference
Npw w w vdd vdd pmos_lvt nfin=1 l=20n $ carries the clamp's current
Npw2 d1 w vdd vdd pmos_lvt nfin=1 l=20n $ the same current into d1, so Nm2 takes it from o1
Nclb vclamp vclamp x vss nmos_lvt nfin=10 l=20n $ at 0.5 uA, the density of the clamp at some 50 nA
Ncla x x xdeg vss nmos_lvt nfin=96 l=20n $ replica of the sink at 0.5 uA
Rcla xdeg vss {200*res_scale} $ replica of Rdeg

* SINK
Rgate g gs {100e3*res_scale} $ with Cgate a 0.8 MHz pole that keeps the amplifiers' noise off the sink
Cgate gs vss {2e-12*cap_scale} $ 0.8 MHz with Rgate, five times the highest crossover
Ndc in gs sdeg vss nmos_lvt nfin=96 l=20n $ 5 uA a fin at 500 uA
Rdeg sdeg vss {200*res_scale} $ 0.1 V at 500 uA

* WIRE LOADS
Cidc idc vss {wire_cap*wire_scale}
Cota ota vss {wire_cap*wire_scale}
Cs2 s2 vss {wire_cap*wire_scale}
Cvclamp vclamp vss {wire_cap*wire_scale}
Cx x vss {wire_cap*wire_scale}
Cw w vss {wire_cap*wire_scale}
Cg g vss {wire_cap*wire_scale}
Csdeg sdeg vss {wire_cap*wire_scale}
.ends dccancel
