orx8 front end power-up settling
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

.control

* SETTLED STATE
op
let oc_settled = v(xla.oc_p)-v(xla.oc_n)
let oc_p_settled = v(xla.oc_p)
let oc_n_settled = v(xla.oc_n)
let ref_settled = v(xs2d.ref)
let dc_settled = v(xdc.g)

* POWER-UP
* The supplies ramp in 1 us with the mean photocurrent already flowing, and the slowest node
* settles in tens of microseconds. The LA output leaves its rail within a few nanoseconds
* once the common-mode loop comes out of saturation, and at ff with R and C 15 % high a
* 20 ns or 10 ns maximum step stopped there on a time step too small, so it is 5 ns.
alter @vtia[pwl] = [ 0 0 1u $&op1.v(vdd_tia) ]
alter @vs2d[pwl] = [ 0 0 1u $&op1.v(vdd_s2d) ]
alter @vla[pwl] = [ 0 0 1u $&op1.v(vdd_la) ]
alter @vbias[pwl] = [ 0 0 1u $&op1.v(vdd_bias) ]
alter @vring[pwl] = [ 0 0 1u $&op1.v(vdd_ring) ]
alter @vdc[pwl] = [ 0 0 1u $&op1.v(vdd_dc) ]
alter @vsampler[pwl] = [ 0 0 1u $&op1.v(vdd_sampler) ]
tran 10n 80u 0 5n
let oc_error = abs(v(xla.oc_p)-v(xla.oc_n)-op1.oc_settled)
let ref_error = abs(v(xs2d.ref)-op1.ref_settled)
let oc_p_error = abs(v(xla.oc_p)-op1.oc_p_settled)
let oc_n_error = abs(v(xla.oc_n)-op1.oc_n_settled)
let dc_error = abs(v(xdc.g)-op1.dc_settled)
* The filter difference can stay inside the 2 mV band for the whole ramp, since the
* circuit is symmetric. It then counts as settled from the start.
let oc_peak = vecmax(oc_error)
if oc_peak > 2e-3
  meas tran oc_settle when oc_error=2e-3 cross=last
else
  let oc_settle = 0
end
meas tran ref_settle when ref_error=2e-3 cross=last
meas tran oc_p_settle when oc_p_error=2e-3 cross=last
meas tran oc_n_settle when oc_n_error=2e-3 cross=last
* The DC-cancellation gate sits on its clamp at the nominal input, and may never leave the band.
let dc_peak = vecmax(dc_error)
if dc_peak > 2e-3
  meas tran dc_settle when dc_error=2e-3 cross=last
else
  let dc_settle = 0
end
let oc_us = oc_settle*1e6
let ref_us = ref_settle*1e6
let dc_us = dc_settle*1e6
let powerup_us = max(max(oc_us, ref_us), dc_us)
let oc_nodes_us = max(oc_p_settle, oc_n_settle)*1e6
print oc_us ref_us dc_us powerup_us oc_nodes_us
.endc
.end
