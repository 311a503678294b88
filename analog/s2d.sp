.subckt s2d in outp outn itail vdd vss

* REFERENCE AVERAGE
Ravg in ref {1e6*res_scale} $ 53 kHz corner with Cavg, well below the offset loop
Cavg ref vss {3e-12*cap_scale} $ 53 kHz corner with Ravg

* TAIL BIAS
Ndiode itail itail vss vss nmos_lvt nfin=8 l=20n $ 5 uA a fin
Ncopy pgate itail vss vss nmos_lvt nfin=8 l=20n $ 40 uA into the pmos diode
Npdiode pgate pgate vdd vdd pmos_lvt nfin=8 l=20n $ diode for the tail mirror
Nptail tail pgate vdd vdd pmos_lvt nfin=128 l=20n $ 640 uA by ratio, about 480 uA at its 0.1 V drain

* INPUT PAIR
* Every current source on the LA input node and the load resistors are referred to the
* photocurrent through gm times Rf, so the pair's gm sets how much of the decision noise they
* carry. Doubling the pair and its tail took the decision noise at ss from 2.45 to 1.79 uA rms.
* The TIA output sits near 0.3 V, where an nmos pair would leave its tail no headroom.
* A wide pmos pair puts its sources near 0.57 V, which still leaves the tail 0.1 V.
Npin outp in tail vdd pmos_lvt nfin=256 l=20n $ 1 uA a fin keeps vgs low, gm 5.3 mS holds the later noise down
Npref outn ref tail vdd pmos_lvt nfin=256 l=20n $ matches Npin

* SINK BIAS
* The tail runs with about 0.1 V across it, so its current misses the mirror ratio by a
* corner-dependent amount. A quarter-size replica of the tail and the pair, its gate on
* ref, measures the current that the tail really delivers and the sinks copy it.
Npreptail reptail pgate vdd vdd pmos_lvt nfin=32 l=20n $ a quarter of Nptail, so the sinks' common-mode error is the LA loop's to absorb
Npreppair repdrain ref reptail vdd pmos_lvt nfin=128 l=20n $ a quarter of the two pair devices
Nrepdiode repdrain repdrain vss vss nmos_lvt nfin=24 l=20n $ 5 uA a fin, half of each sink

* LOADS
* The sinks take the pair current, so the load resistors carry only the signal and the
* outputs sit at the replica trip point that the first LA stage expects at its input.
Nsinkp outp repdrain vss vss nmos_lvt nfin=48 l=20n $ half of the tail current
Nsinkn outn repdrain vss vss nmos_lvt nfin=48 l=20n $ matches Nsinkp
Rloadp outp mid {1.2e3*res_scale} $ gain 4 at tt with the pair gm and the LA input sinks
Rloadn outn mid {1.2e3*res_scale} $ matches Rloadp
Nmid mid mid vss vss nmos_lvt nfin=4 l=20n $ replica of the LA input inverter ratio; it carries only the loads' common-mode current
Npmid mid mid vdd vdd pmos_lvt nfin=4 l=20n $ replica of the LA input inverter ratio

* WIRE LOADS
Cref ref vss {wire_cap*wire_scale}
Cpgate pgate vss {wire_cap*wire_scale}
Ctail tail vss {wire_cap*wire_scale}
Cmid mid vss {wire_cap*wire_scale}
Creptail reptail vss {wire_cap*wire_scale}
Crepdrain repdrain vss {wire_cap*wire_scale}
.ends s2d
