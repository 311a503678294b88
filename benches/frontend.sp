orx8 front end: transimpedance, bandwidth, noise and low corner
.include channel/link.sp

* SUPPLIES
* Each block has its own source so that its power can be read apart.
Vtia vdd_tia 0 {vdd}
Vs2d vdd_s2d 0 {vdd}
Vla vdd_la 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vring vdd_ring 0 {vdd}

* BENCH NETWORK
Ipd 0 ipd dc 42u ac 1
Iref 0 iref 20u
Xlink ipd pad link

* FRONT END
Xtia pad tia_out vdd_tia 0 tia
Xs2d tia_out s2d_p s2d_n itail vdd_s2d 0 s2d
Xla s2d_p s2d_n la_p la_n vdd_la 0 la
Xbias iref itail iring vdd_bias 0 bias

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
Ciring iring 0 {wire_cap*wire_scale}

.control

* OPERATING POINT
op
let tia_mw = -i(vtia)*v(vdd_tia)*1e3
let s2d_mw = -i(vs2d)*v(vdd_s2d)*1e3
let la_mw = -i(vla)*v(vdd_la)*1e3
let bias_mw = -i(vbias)*v(vdd_bias)*1e3
let output_cm_v = (v(la_p)+v(la_n))/2
let oc_p_v = v(xla.oc_p)
let oc_n_v = v(xla.oc_n)
let ref_v = v(xs2d.ref)
let oc_settled = v(xla.oc_p)-v(xla.oc_n)
let ref_settled = v(xs2d.ref)
print tia_mw s2d_mw la_mw bias_mw output_cm_v oc_p_v oc_n_v ref_v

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

* NOISE
noise v(la_p,la_n) ipd dec 20 1e6 6e9
setplot noise2
let noise_uarms = inoise_total*1e6
print noise_uarms

.endc
.end
