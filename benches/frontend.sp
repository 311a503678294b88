orx8 front end: transimpedance, bandwidth, noise, low corner and its peaking
.include channel/link.sp

* SUPPLIES
* Each block has its own source so that its power can be read apart.
Vtia vdd_tia 0 {vdd}
Vs2d vdd_s2d 0 {vdd}
Vla vdd_la 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdc vdd_dc 0 {vdd}
Vring vdd_ring 0 {vdd}

* BENCH NETWORK
Ipd 0 ipd dc 42u ac 1
Iref 0 iref 20u
Xlink ipd pad link

* FRONT END
Xtia pad tia_out vdd_tia 0 tia
Xdc pad tia_out idc vdd_dc 0 dccancel
Xs2d tia_out s2d_p s2d_n itail vdd_s2d 0 s2d
Xla s2d_p s2d_n la_p la_n vdd_la 0 la
Xbias iref itail iring idc vdd_bias 0 bias

* DCO RING SOURCE
Npring iring iring vdd_ring vdd_ring pmos_lvt nfin=8 l=20n

* SAMPLERS
* The four samplers of the lane load the LA, held in reset with their clock low.
Vsampler vdd_sampler 0 {vdd}
Vclk clk 0 0
Xd0 la_p la_n clk q_d0 qb_d0 vdd_sampler 0 sampler
Xe90 la_p la_n clk q_e90 qb_e90 vdd_sampler 0 sampler
Xd180 la_p la_n clk q_d180 qb_d180 vdd_sampler 0 sampler
Xe270 la_p la_n clk q_e270 qb_e270 vdd_sampler 0 sampler

* LANE WIRE LOADS
Cpad pad 0 {wire_cap*wire_scale}
Ctia tia_out 0 {wire_cap*wire_scale}
Cs2dp s2d_p 0 {wire_cap*wire_scale}
Cs2dn s2d_n 0 {wire_cap*wire_scale}
Clap la_p 0 {wire_cap*wire_scale}
Clan la_n 0 {wire_cap*wire_scale}
Citail itail 0 {wire_cap*wire_scale}
Cidc idc 0 {wire_cap*wire_scale}
Ciring iring 0 {wire_cap*wire_scale}

* TIMED SAMPLER
* A fifth sampler, fed from the LA output through unity buffers so that it loads nothing, is
* clocked once to time its integration.
Esample_p sample_p 0 la_p 0 1
Esample_n sample_n 0 la_n 0 1
Vclock clock_ideal 0 pulse(0 {vdd} 10p 20p 20p 1n 2n)
Rclock clock_ideal clock 200
Cw_clock clock 0 {clock_wire_cap*wire_scale}
Xtimed sample_p sample_n clock q_timed qb_timed vdd_sampler 0 sampler
Cw_q_timed q_timed 0 {wire_cap*wire_scale}
Cw_qb_timed qb_timed 0 {wire_cap*wire_scale}
* The SR latch is set to one side, because its balanced state slows the operating point
* fivefold at ff.
.nodeset v(q_timed)=0

* INPUT DEVICE PROBE
* One input device of the sampler pair, biased after the transient at its mid-integration
* point. Its drain current is read as a voltage across Hpair, 1 V per A.
Vpair_gate pair_gate 0 dc 0.45 ac 1
Vpair_source pair_source 0 0.1
Vpair_drain pair_drain 0 0.5
Vpair_sense pair_drain pair_inner 0
Npair pair_inner pair_gate pair_source 0 nmos_lvt nfin=48 l=20n $ as Ninp in the sampler
Hpair pair_current 0 Vpair_sense 1
* threshold of the sampler's PMOS latch pair, held at its precharge bias
Nthreshold vdd_sampler vdd_sampler vdd_sampler vdd_sampler pmos_lvt nfin=8 l=20n $ as Nlatch_pp

.control

* OPERATING POINT
op
let tia_mw = -i(vtia)*v(vdd_tia)*1e3
let s2d_mw = -i(vs2d)*v(vdd_s2d)*1e3
let la_mw = -i(vla)*v(vdd_la)*1e3
let bias_mw = -i(vbias)*v(vdd_bias)*1e3
let dccancel_mw = -i(vdc)*v(vdd_dc)*1e3
let output_cm_v = (v(la_p)+v(la_n))/2
let oc_p_v = v(xla.oc_p)
let oc_n_v = v(xla.oc_n)
let ref_v = v(xs2d.ref)
let oc_settled = v(xla.oc_p)-v(xla.oc_n)
let ref_settled = v(xs2d.ref)
print tia_mw dccancel_mw s2d_mw la_mw bias_mw output_cm_v oc_p_v oc_n_v ref_v
let supply_v = v(vdd_sampler)
let threshold_v = abs(@nthreshold[vth])

* TRANSIMPEDANCE
ac dec 20 1e3 40e9
let zt = db(v(la_p)-v(la_n))
meas ac zt_dbohm find zt at=100e6
let zt_down = zt_dbohm-3
meas ac corner_high when zt=zt_down fall=last
meas ac corner_low when zt=zt_down rise=1
let bw_ghz = corner_high/1e9
let low_corner_mhz = corner_low/1e6
print bw_ghz low_corner_mhz

* OFFSET LOOP PEAKING
* The highest transimpedance from 1 kHz to the mid band, in dB above the mid band. The offset
* loop and the S2D average close near the low corner, where a ringing loop would peak.
meas ac zt_low_max max zt from=1e3 to=100e6
let offset_loop_peaking_db = zt_low_max-zt_dbohm
print offset_loop_peaking_db

* NOISE
noise v(la_p,la_n) ipd dec 20 1e6 6e9
setplot noise2
let noise_uarms = inoise_total*1e6
print noise_uarms

* LA NOISE
* Every sampler sees the whole LA band, so the decision noise is the LA output noise to
* 40 GHz, referred to the input by the mid-band transimpedance.
noise v(la_p,la_n) ipd dec 20 1e6 40e9
setplot noise4
let zt_mid_ohm = 10^(ac1.zt_dbohm/20)
let la_noise_uarms = onoise_total/zt_mid_ohm*1e6
print la_noise_uarms
set zt_mid_ohm = $&zt_mid_ohm
set la_noise_uarms = $&la_noise_uarms

* INTEGRATION TIME
* Integration runs from the clock's mid-rise until the output common mode has fallen by one
* PMOS threshold, where the PMOS latch pair turns on and regeneration takes over.
tran 0.5p 60p
let common = (v(xtimed.sa_p)+v(xtimed.sa_n))/2
let tail_v = v(xtimed.tail)
let drain_v = (v(xtimed.drain_p)+v(xtimed.drain_n))/2
let clock_mid = op1.supply_v/2
let common_end = op1.supply_v-op1.threshold_v
meas tran clock_rise when v(clock)=$&clock_mid rise=1
meas tran integration_end when common=$&common_end fall=1
let integration_ps = (integration_end-clock_rise)*1e12
let middle = (clock_rise+integration_end)/2
meas tran tail_mid_v find tail_v at=$&middle
meas tran drain_mid_v find drain_v at=$&middle
print integration_ps
let integration_s = integration_ps*1e-12
set integration_s = $&integration_s

* SAMPLER NOISE
* The pair integrates the difference of two white drain-noise currents, each of one-sided
* density S, for the time T. With the input gm of one device the charge gives
* v^2 = 2*(S/2)*T/(gm*T)^2 = e^2/T, where e = sqrt(S)/gm is one device's input-referred
* density, read from the probe device at 1 GHz, above its flicker corner.
alter vpair_gate dc = $&op1.output_cm_v
alter vpair_source dc = $&tail_mid_v
alter vpair_drain dc = $&drain_mid_v
noise v(pair_current) vpair_gate lin 2 1e9 10e9
setplot noise5
let pair_density = inoise_spectrum[0]
let sampler_noise_mvrms = pair_density/sqrt($integration_s)*1e3
let sampler_noise_uarms = sampler_noise_mvrms*1e-3/$zt_mid_ohm*1e6
let decision_noise_uarms = sqrt($la_noise_uarms^2+sampler_noise_uarms^2)
print sampler_noise_mvrms sampler_noise_uarms decision_noise_uarms

* DC CANCELLATION
* At ten times the bench's light, a 420 uA mean, the loop sinks the excess at the TIA input and
* holds the TIA output at the replica's level for the nominal 42 uA. The loop is an integrator,
* so the TIA output's response to the photocurrent rises through its crossover: the crossover
* is read where that response has come within 3 dB of its value at 100 MHz. The range is read at
* a 580 uA mean, where the sink must take some 500 uA.
alter ipd dc = 420u
op
let dc_sink_ua = @n.xdc.ndc[ids]*1e6
let dc_error_mv = (v(tia_out)-v(xdc.target))*1e3
print dc_sink_ua dc_error_mv
ac dec 20 100 1e9
let ztia = db(v(tia_out))
meas ac ztia_mid find ztia at=100e6
let ztia_down = ztia_mid-3
meas ac dc_crossover when ztia=ztia_down rise=1
let dc_crossover_khz = dc_crossover/1e3
print dc_crossover_khz
alter ipd dc = 580u
op
let dc_range_sink_ua = @n.xdc.ndc[ids]*1e6
let dc_range_error_mv = (v(tia_out)-v(xdc.target))*1e3
print dc_range_sink_ua dc_range_error_mv

.endc
.end
