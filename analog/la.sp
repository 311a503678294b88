.subckt la inp inn outp outn vdd vss

* BAND LIMIT
* Every sampler sees the whole band at the LA output. The capacitors across the feedback
* resistors of stages 2 and 4 give two defined poles there, R times C of designed parts
* with no trim. Without them the front end passed 7.1 GHz at ss and 12.3 GHz at ff and
* the decision noise was 1.62 and 1.78 uA rms; with 1.4 fF they give 5.8 and 9.9 GHz and
* 1.15 and 1.36 uA rms. The poles move with R and C, lowest at ss, so 1.4 fF is the
* largest that keeps 5.5 GHz there with margin. Two poles cut more noise than one for the
* same band at ss.

* STAGE 1
N1p st1p inp vss vss nmos_lvt nfin=20 l=20n $ gm 2.6 mS with the pmos, gain 6.9 into R2
Np1p st1p inp vdd vdd pmos_lvt nfin=20 l=20n $ same ratio as the s2d replica
N1n st1n inn vss vss nmos_lvt nfin=20 l=20n $ matches N1p
Np1n st1n inn vdd vdd pmos_lvt nfin=20 l=20n $ matches Np1p

* STAGE 2
N2p st2p st1p vss vss nmos_lvt nfin=20 l=20n $ low input impedance for stage 1, 60 GHz for the pair
Np2p st2p st1p vdd vdd pmos_lvt nfin=20 l=20n $ balanced trip point
R2p st1p st2p {3.3e3*res_scale} $ gain 6.9 at tt, keeps 75 dBohm at ss devices with R 15 % low
Cf2p st1p st2p {1.4e-15*cap_scale} $ band-limiting pole with R2p, see BAND LIMIT
N2n st2n st1n vss vss nmos_lvt nfin=20 l=20n $ matches N2p
Np2n st2n st1n vdd vdd pmos_lvt nfin=20 l=20n $ matches Np2p
R2n st1n st2n {3.3e3*res_scale} $ matches R2p
Cf2n st1n st2n {1.4e-15*cap_scale} $ matches Cf2p

* STAGE 3
N3p st3p st2p vss vss nmos_lvt nfin=20 l=20n $ same as stage 1, gain 6.9 into R4
Np3p st3p st2p vdd vdd pmos_lvt nfin=20 l=20n $ trip point equal to stage 2
N3n st3n st2n vss vss nmos_lvt nfin=20 l=20n $ matches N3p
Np3n st3n st2n vdd vdd pmos_lvt nfin=20 l=20n $ matches Np3p

* STAGE 4
N4p outp st3p vss vss nmos_lvt nfin=12 l=20n $ 40 GHz into four sampler pairs
Np4p outp st3p vdd vdd pmos_lvt nfin=36 l=20n $ three times the nmos for a 0.38 V trip, near the sampler common mode
R4p st3p outp {3.3e3*res_scale} $ same as R2p
Cf4p st3p outp {1.4e-15*cap_scale} $ band-limiting pole with R4p, see BAND LIMIT
N4n outn st3n vss vss nmos_lvt nfin=12 l=20n $ matches N4p
Np4n outn st3n vdd vdd pmos_lvt nfin=36 l=20n $ matches Np4p
R4n st3n outn {3.3e3*res_scale} $ matches R4p
Cf4n st3n outn {1.4e-15*cap_scale} $ matches Cf4p

* LOOP BIAS
* Every loop tail copies the gate voltage of one wide diode fed from vdd through Rbias, so the
* drops across the sense loads follow Rpre over Rbias. A beta multiplier must not be used
* here: with 50 mV across its resistor, mismatch in its small mirror moved every loop
* current by a factor of two and left the sense stage without gain.
Rbias vdd bias {25e3*res_scale} $ 18 uA at tt, four units of 4.6 uA
Nbias bias bias vss vss nmos_lvt nfin=32 l=20n $ four 8-fin units, 3.5 mV sigma on the shared gate

* COMMON-MODE LOOP
* Pseudo-differential stages amplify an input common-mode error as much as the signal,
* so the output common mode is held at cmref by trimming the current fed into inp and inn.
* cmref is the trip point of a self-biased copy of stage 4. A limited output that swings
* between the rails averages close to that trip point, so the output common mode moves
* little between idle and data, and the samplers are characterised there.
* The steering pair alone left every current error at the LA input (S2D sinks, sources,
* injection tail) and its own offset on the output common mode, 19.5 mV sigma over the 100
* samples of la_offset at tt. The error amplifier ahead of it divides those by about 7.
Nreplica cmref cmref vss vss nmos_lvt nfin=4 l=20n $ a third of N4p, 34 uA at tt, trip point 5.1 mV sigma with Npreplica
Npreplica cmref cmref vdd vdd pmos_lvt nfin=12 l=20n $ three times Nreplica as in stage 4
Ncmp cmerr oc_p cmtail vss nmos_lvt nfin=64 l=20n $ half of the sensed common mode
Ncmn cmerr oc_n cmtail vss nmos_lvt nfin=64 l=20n $ half of the sensed common mode
Ncmref cmerrref cmref cmtail vss nmos_lvt nfin=128 l=20n $ equal to Ncmp and Ncmn together, 2.5 mV pair sigma
Ncmtail cmtail bias vss vss nmos_lvt nfin=32 l=20n $ 18 uA
Rcmerr vdd cmerr {24e3*res_scale} $ gain about 7 with a 0.22 V drop; a 0.32 V drop starved the steering tail at ff, 0.665 V and 100 C
Rcmerrref vdd cmerrref {24e3*res_scale} $ matches Rcmerr
Nsteer cmsense cmerrref steertail vss nmos_lvt nfin=32 l=20n $ matches Nsteerref
Nsteerref pgate cmerr steertail vss nmos_lvt nfin=32 l=20n $ less source current as the sensed common mode rises
Nsteertail steertail bias vss vss nmos_lvt nfin=48 l=20n $ 27 uA, sources span 0 to 270 uA a side
Npcmsense cmsense cmsense vdd vdd pmos_lvt nfin=8 l=20n $ equal to Npgate
Npgate pgate pgate vdd vdd pmos_lvt nfin=8 l=20n $ diode that the input sources mirror; with 4 fins its mismatch left one la_offset seed at ss and 0 C short of source current
* Without capacitance of their own on the filter nodes, the loop with its error amplifier
* oscillated after a step of common-mode current at the LA input, and with 10 fF it still
* rang at ff. At 30 fF the step settled with no overshoot at tt, ss and ff, and 50 fF
* is taken for margin. These set the loop's dominant pole, and the lane
* no longer leans on them, since it starts from the state under data.
Ccompp oc_p vss {75e-15*cap_scale} $ dominant pole of the common-mode loop, 3.5 us with Rfltp
Ccompn oc_n vss {75e-15*cap_scale} $ matches Ccompp

* OFFSET FILTER
* The capacitor sits between the filter nodes, so their common mode follows the LA output
* and the common-mode loop senses the output through them, while their difference carries
* the offset sense.
* The loop gain follows the LA gain, which spreads by some 20 dB over process, supply,
* temperature and R. Rflt sets the filter corner low enough that the closed-loop low corner
* stays under 0.5 MHz with fast devices and R 15 % high.
Rfltp outp oc_p {47e6*res_scale} $ 120 Hz differential corner with Cflt
Rfltn outn oc_n {47e6*res_scale} $ matches Rfltp
Cflt oc_p oc_n {14e-12*cap_scale} $ 120 Hz differential corner

* SENSE AMPLIFIER
* Two resistor-loaded stages hold their gain as Rpre over Rbias. The band-limiting
* capacitor sits after the second stage, so neither stage adds noise in the signal band.
Nsensep pre_n oc_p sense vss nmos_lvt nfin=480 l=20n $ 1.3 mV pair sigma sets the residual offset
Nsensen pre_p oc_n sense vss nmos_lvt nfin=480 l=20n $ matches Nsensep
Nsense sense bias vss vss nmos_lvt nfin=128 l=20n $ 74 uA, enough pair vgs to leave the drains 0.1 V at ss
Rprep vdd pre_p {6e3*res_scale} $ gain 8 with a 0.22 V drop
Rpren vdd pre_n {6e3*res_scale} $ matches Rprep
Nsecondp gate_p pre_n second vss nmos_lvt nfin=64 l=20n $ offset divided by the first-stage gain
Nsecondn gate_n pre_p second vss nmos_lvt nfin=64 l=20n $ matches Nsecondp
Nsecond second bias vss vss nmos_lvt nfin=32 l=20n $ 18 uA tail
Rgatep vdd gate_p {24e3*res_scale} $ 0.22 V drop sets the injection gate bias
Rgaten vdd gate_n {24e3*res_scale} $ matches Rgatep
Rgatediff gate_p gate_n {27e3*res_scale} $ cuts the differential gain to 3, leaves the common mode
Cgate gate_p gate_n {1.8e-12*cap_scale} $ 5 MHz pole keeps the sense noise out of the band

* INJECTION
* The injection tail and Rsinkp and Rsinkn together take the source current, so the
* common-mode sources sit mid-range and can move 92 uA either way to absorb the common-mode
* current error of the s2d sinks.
* Every source on this node carries noise into the band, referred to the photocurrent by
* the S2D pair's gm times Rf. The sinks are resistors, and the sources and the injection
* pair run at a higher current density, for less gm per microampere.
* The tail sets the loop's range. It must cover the differential current error of the s2d
* sinks and pair, which follows iref, while the tail follows Rbias and is smallest against
* it with fast devices and R 15 % high. With a 160-fin tail one seed of la_offset there
* needed the whole tail and the loop ran to its end.
Ninjp inp gate_p inject vss nmos_lvt nfin=40 l=20n $ with 16 fins two la_offset seeds at ff with R and C high ran out of gate swing
Ninjn inn gate_n inject vss nmos_lvt nfin=40 l=20n $ matches Ninjp
Ninject inject bias vss vss nmos_lvt nfin=256 l=20n $ 144 uA tail, thirty-two bias units, for the doubled S2D's larger current errors
Npsrcp inp pgate vdd vdd pmos_lvt nfin=80 l=20n $ ten times Npgate, the injection and Rsinkp at balance
Npsrcn inn pgate vdd vdd pmos_lvt nfin=80 l=20n $ matches Npsrcp
Rsinkp inp vss {8.6e3*res_scale} $ 39 uA at tt, so the sources sit mid-range, with far less noise than a mirror
Rsinkn inn vss {8.6e3*res_scale} $ matches Rsinkp

* WIRE LOADS
Cst1p st1p vss {wire_cap*wire_scale}
Cst1n st1n vss {wire_cap*wire_scale}
Cst2p st2p vss {wire_cap*wire_scale}
Cst2n st2n vss {wire_cap*wire_scale}
Cst3p st3p vss {wire_cap*wire_scale}
Cst3n st3n vss {wire_cap*wire_scale}
Cbias bias vss {wire_cap*wire_scale}
Cpgate pgate vss {wire_cap*wire_scale}
Ccmref cmref vss {wire_cap*wire_scale}
Ccmsense cmsense vss {wire_cap*wire_scale}
Ccmtail cmtail vss {wire_cap*wire_scale}
Ccmerr cmerr vss {wire_cap*wire_scale}
Ccmerrref cmerrref vss {wire_cap*wire_scale}
Csteertail steertail vss {wire_cap*wire_scale}
Coc_p oc_p vss {wire_cap*wire_scale}
Coc_n oc_n vss {wire_cap*wire_scale}
Csense sense vss {wire_cap*wire_scale}
Cpre_p pre_p vss {wire_cap*wire_scale}
Cpre_n pre_n vss {wire_cap*wire_scale}
Cinject inject vss {wire_cap*wire_scale}
Csecond second vss {wire_cap*wire_scale}
Cgate_p gate_p vss {wire_cap*wire_scale}
Cgate_n gate_n vss {wire_cap*wire_scale}
.ends la
