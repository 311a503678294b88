bbpd phase decisions for early, late and quiet data

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* CLOCKS
* Ideal quadrature pulses, each restored by an inverter pair as the clock buffers do.
Vclock0 clock_ideal0 0 pulse(0 {vdd} 0p 20p 20p 105p 250p)
Xclock_buffer0 clock_ideal0 clk0 vdd 0 bench_clock_buffer
Cw_clk0 clk0 0 {clock_wire_cap*wire_scale}
Vclock90 clock_ideal90 0 pulse(0 {vdd} 62.5p 20p 20p 105p 250p)
Xclock_buffer90 clock_ideal90 clk90 vdd 0 bench_clock_buffer
Cw_clk90 clk90 0 {clock_wire_cap*wire_scale}
Vclock180 clock_ideal180 0 pulse(0 {vdd} 125p 20p 20p 105p 250p)
Xclock_buffer180 clock_ideal180 clk180 vdd 0 bench_clock_buffer
Cw_clk180 clk180 0 {clock_wire_cap*wire_scale}
Vclock270 clock_ideal270 0 pulse(0 {vdd} 187.5p 20p 20p 105p 250p)
Xclock_buffer270 clock_ideal270 clk270 vdd 0 bench_clock_buffer
Cw_clk270 clk270 0 {clock_wire_cap*wire_scale}

.subckt bench_clock_buffer in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=3 l=20n $ input stage, light load on the source
Nn1 mid in vss vss nmos_lvt nfin=2 l=20n $ input stage, light load on the source
Np2 out mid vdd vdd pmos_lvt nfin=8 l=20n $ about 18 ps edges into the block and 1 fF
Nn2 out mid vss vss nmos_lvt nfin=6 l=20n $ about 18 ps edges into the block and 1 fF
Cw_mid mid vss {wire_cap*wire_scale}
.ends bench_clock_buffer

* SAMPLES
* Each sample crosses 50 % about 20 ps after its clock at the block pin (tt), as the
* fastest sampler would.
* Per cycle (D0, E90, D180, E270): quiet 1111, late 1001, early 1100, then seeded random
* bits, then random bits with prop_en low.
.param source_resistance=1k
Vsource_d0 source_d0 0 pwl(0 {vdd}
+ 2532p {vdd} 2552p 0 3032p 0 3052p {vdd} 3532p {vdd} 3552p 0)
Rsource_d0 source_d0 d0 {source_resistance}
Cw_d0 d0 0 {wire_cap*wire_scale}
Vsource_e90 source_e90 0 pwl(0 {vdd}
+ 844.5p {vdd} 864.5p 0 1594.5p 0 1614.5p {vdd} 2344.5p {vdd} 2364.5p 0
+ 3594.5p 0 3614.5p {vdd} 3844.5p {vdd} 3864.5p 0)
Rsource_e90 source_e90 e90 {source_resistance}
Cw_e90 e90 0 {wire_cap*wire_scale}
Vsource_d180 source_d180 0 pwl(0 {vdd}
+ 907p {vdd} 927p 0 2407p 0 2427p {vdd} 2907p {vdd} 2927p 0
+ 3907p 0 3927p {vdd})
Rsource_d180 source_d180 d180 {source_resistance}
Cw_d180 d180 0 {wire_cap*wire_scale}
Vsource_e270 source_e270 0 pwl(0 {vdd}
+ 1719.5p {vdd} 1739.5p 0 2969.5p 0 2989.5p {vdd} 3219.5p {vdd} 3239.5p 0
+ 3969.5p 0 3989.5p {vdd} 4219.5p {vdd} 4239.5p 0)
Rsource_e270 source_e270 e270 {source_resistance}
Cw_e270 e270 0 {wire_cap*wire_scale}

* ENABLE
Vprop_en prop_en 0 pwl(0 {vdd} 3650p {vdd} 3670p 0 4600p 0 4620p {vdd})

* DEVICE UNDER TEST
Xdut d0 e90 d180 e270 clk0 clk90 clk180 clk270 prop_en up_a dn_a up_b dn_b vdd_dut 0 bbpd

* START STATE
* The clocks start low, so every slave node floats in the operating point and Newton fails
* on them at ff. They are held at 0 V through the operating point and written on the first
* rising edge, a cycle before the first decision is read.
.ic
+ v(xdut.xs_d0.s)=0 v(xdut.xs_d0.s_p)=0 v(xdut.xs_d0.s_n)=0
+ v(xdut.xs_e90.s)=0 v(xdut.xs_e90.s_p)=0 v(xdut.xs_e90.s_n)=0
+ v(xdut.xs_d180.s)=0 v(xdut.xs_d180.s_p)=0 v(xdut.xs_d180.s_n)=0
+ v(xdut.xs_e270.s)=0 v(xdut.xs_e270.s_p)=0 v(xdut.xs_e270.s_n)=0
+ v(xdut.xa_d0.s)=0 v(xdut.xa_d0.s_p)=0 v(xdut.xa_d0.s_n)=0
+ v(xdut.xa_e90.s)=0 v(xdut.xa_e90.s_p)=0 v(xdut.xa_e90.s_n)=0
+ v(xdut.xa_d180.s)=0 v(xdut.xa_d180.s_p)=0 v(xdut.xa_d180.s_n)=0
+ v(xdut.xb_d180.s)=0 v(xdut.xb_d180.s_p)=0 v(xdut.xb_d180.s_n)=0
+ v(xdut.xb_e270.s)=0 v(xdut.xb_e270.s_p)=0 v(xdut.xb_e270.s_n)=0
+ v(xdut.xb_d0.s)=0 v(xdut.xb_d0.s_p)=0 v(xdut.xb_d0.s_n)=0

* LOAD
* Each output switches about 4 fins of gate in the proportional units of the DCO.
Nload_up_a 0 up_a 0 0 nmos_lvt nfin=4 l=20n $ proportional switch gates
Cw_up_a up_a 0 {clock_wire_cap*wire_scale}
Nload_dn_a 0 dn_a 0 0 nmos_lvt nfin=4 l=20n $ proportional switch gates
Cw_dn_a dn_a 0 {clock_wire_cap*wire_scale}
Nload_up_b 0 up_b 0 0 nmos_lvt nfin=4 l=20n $ proportional switch gates
Cw_up_b up_b 0 {clock_wire_cap*wire_scale}
Nload_dn_b 0 dn_b 0 0 nmos_lvt nfin=4 l=20n $ proportional switch gates
Cw_dn_b dn_b 0 {clock_wire_cap*wire_scale}

.tran 1p 4.9n
.option maxstep=1p

.control
run
let half = 0.5*v(vdd)[0]
let cycles = 17

* EXPECTED DECISIONS
* Lane a for cycle n is read at 250n+560 ps, after the clk180 edge of cycle n+1.
* Lane b for cycle n is read at 250n+750 ps, after the clk0 edge of cycle n+2.
compose expect_up_a values 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 0 0
compose expect_dn_a values 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0 0
compose expect_up_b values 0 0 0 1 1 1 0 0 0 1 1 1 0 0 0 0 1
compose expect_dn_b values 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0
compose segment values 0 0 0 1 1 1 2 2 2 3 3 3 3 4 4 4 5

* COMPARE
* Comparisons use gt and lt, because > and < redirect in a control block.
let failed = 0
let errors = 0
let count = vector(24)*0
let n = 1
while n lt cycles
  let read_a = n*250e-12 + 560e-12
  let read_b = n*250e-12 + 750e-12
  let level_up_a = -1
  let level_dn_a = -1
  let level_up_b = -1
  let level_dn_b = -1
  meas tran level_up_a find v(up_a) at=$&read_a
  meas tran level_dn_a find v(dn_a) at=$&read_a
  meas tran level_up_b find v(up_b) at=$&read_b
  meas tran level_dn_b find v(dn_b) at=$&read_b
  if level_up_a lt -0.5 or level_dn_a lt -0.5 or level_up_b lt -0.5 or level_dn_b lt -0.5
    echo ERROR: cycle $&n measurement failed
    let failed = failed + 1
  end
  let got_up_a = level_up_a gt half
  let got_dn_a = level_dn_a gt half
  let got_up_b = level_up_b gt half
  let got_dn_b = level_dn_b gt half
  let errors = errors + abs(got_up_a - expect_up_a[n]) + abs(got_dn_a - expect_dn_a[n])
  let errors = errors + abs(got_up_b - expect_up_b[n]) + abs(got_dn_b - expect_dn_b[n])
  let base = 4*segment[n]
  let count[base] = count[base] + got_up_a
  let count[base+1] = count[base+1] + got_dn_a
  let count[base+2] = count[base+2] + got_up_b
  let count[base+3] = count[base+3] + got_dn_b
  let n = n + 1
end

* TIMING AND POWER
* up_a rises after the clk180 edge at 1125 ps. s_d180 changes after clk0 at
* 1000 ps and must settle before clk180. s_d0 changes after clk180 at 2625 ps
* and must hold until lane a has taken the old value.
let t_clk = -1
let t_up = -1
let t_setup_data = -1
let t_setup_clk = -1
let t_hold_clk = -1
let t_hold_data = -1
let iavg = 1
meas tran t_clk when v(clk180)=$&half rise=1 td=1095p
meas tran t_up when v(up_a)=$&half rise=1 td=1095p
meas tran t_setup_data when v(xdut.s_d180)=$&half cross=1 td=970p
meas tran t_setup_clk when v(clk180)=$&half rise=1 td=970p
meas tran t_hold_clk when v(clk180)=$&half rise=1 td=2595p
meas tran t_hold_data when v(xdut.s_d0)=$&half cross=1 td=2595p
meas tran iavg avg i(vdut) from=1n to=4.25n
if t_clk lt 0 or t_up lt 0 or t_setup_data lt 0 or t_setup_clk lt 0 or t_hold_clk lt 0
  let failed = failed + 1
end
if t_hold_data lt 0 or iavg gt 0
  echo ERROR: timing or power measurement failed
  let failed = failed + 1
end

* FIGURES
let quiet_decisions = count[0] + count[1] + count[2] + count[3]
let late_up_a = count[4]
let late_dn_a = count[5]
let late_up_b = count[6]
let late_dn_b = count[7]
let early_up_a = count[8]
let early_dn_a = count[9]
let early_up_b = count[10]
let early_dn_b = count[11]
let gated_decisions = count[16] + count[17] + count[18] + count[19]
let clk180_to_up_a_ps = (t_up - t_clk)*1e12
let lane_setup_slack_ps = (t_setup_clk - t_setup_data)*1e12
let lane_hold_slack_ps = (t_hold_data - t_hold_clk)*1e12
let power_uw = -iavg*v(vdd)[0]*1e6
print quiet_decisions gated_decisions
print late_up_a late_dn_a late_up_b late_dn_b
print early_up_a early_dn_a early_up_b early_dn_b
print clk180_to_up_a_ps lane_setup_slack_ps lane_hold_slack_ps power_uw errors
if failed gt 0
  echo ERROR: bbpd_decisions has failed measurements
  quit 1
end
.endc

.end
