orx8 front end: gain and bandwidth of each block in place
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
* Each response is the ratio of the block output to its input in the full front end, so
* every block is loaded by the next one. The TIA figure is in dBohm, the others in dB.
op
ac dec 20 10e6 200e9
let tia_response = db(v(tia_out))
meas ac tia_db find tia_response at=100e6
let tia_down = tia_db-3
meas ac tia_corner when tia_response=tia_down fall=last
let tia_ghz = tia_corner/1e9
let s2d_response = db((v(s2d_p)-v(s2d_n))/v(tia_out))
meas ac s2d_db find s2d_response at=100e6
let s2d_down = s2d_db-3
meas ac s2d_corner when s2d_response=s2d_down fall=last
let s2d_ghz = s2d_corner/1e9
let la12_response = db((v(xla.st2p)-v(xla.st2n))/(v(s2d_p)-v(s2d_n)))
meas ac la12_db find la12_response at=100e6
let la12_down = la12_db-3
meas ac la12_corner when la12_response=la12_down fall=last
let la12_ghz = la12_corner/1e9
let la34_response = db((v(la_p)-v(la_n))/(v(xla.st2p)-v(xla.st2n)))
meas ac la34_db find la34_response at=100e6
let la34_down = la34_db-3
meas ac la34_corner when la34_response=la34_down fall=last
let la34_ghz = la34_corner/1e9
print tia_db tia_ghz s2d_db s2d_ghz la12_db la12_ghz la34_db la34_ghz
.endc
.end
