sampler clock-to-q delay, resolution and power

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* CLOCK
Vclock clock_ideal 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
Xclock_buffer clock_ideal clk vdd 0 bench_clock_buffer
Cw_clk clk 0 {clock_wire_cap*wire_scale}

.subckt bench_clock_buffer in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=3 l=20n $ input stage, light load on the source
Nn1 mid in vss vss nmos_lvt nfin=2 l=20n $ input stage, light load on the source
Np2 out mid vdd vdd pmos_lvt nfin=8 l=20n $ about 18 ps edges into the sampler and 1 fF
Nn2 out mid vss vss nmos_lvt nfin=6 l=20n $ about 18 ps edges into the sampler and 1 fF
Cw_mid mid vss {wire_cap*wire_scale}
.ends bench_clock_buffer

* COMMON MODE
* The input common mode is the trip point of a copy of the LA's replica of its last stage,
* which the LA's common-mode loop holds the LA output at. Ecm buffers it, so the sampler's
* kickback does not reach the replica.
Nreplica replica replica 0 0 nmos_lvt nfin=4 l=20n $ as Nreplica in the LA
Npreplica replica replica vdd vdd pmos_lvt nfin=12 l=20n $ as Npreplica in the LA
Ecm cm 0 replica 0 1

* INPUT
* Rising clock edge k falls near 250k+24 ps. Its input is set 100 ps before and held
* 125 ps after. The sign alternates so q toggles on every edge, and the amplitude falls
* from 100 mV to 3 uV differential.
.param mv=1e-3
.param source_resistance=1k
Vin_p source_p cm pwl(0 {-100*mv/2}
+ 400p {-100*mv/2} 420p {100*mv/2} 650p {100*mv/2} 670p {-10*mv/2}
+ 900p {-10*mv/2} 920p {10*mv/2} 1150p {10*mv/2} 1170p {-100*mv/2}
+ 1400p {-100*mv/2} 1420p {30*mv/2} 1650p {30*mv/2} 1670p {-30*mv/2}
+ 1900p {-30*mv/2} 1920p {10*mv/2} 2150p {10*mv/2} 2170p {-10*mv/2}
+ 2400p {-10*mv/2} 2420p {3*mv/2} 2650p {3*mv/2} 2670p {-3*mv/2}
+ 2900p {-3*mv/2} 2920p {1*mv/2} 3150p {1*mv/2} 3170p {-1*mv/2}
+ 3400p {-1*mv/2} 3420p {0.3*mv/2} 3650p {0.3*mv/2} 3670p {-0.3*mv/2}
+ 3900p {-0.3*mv/2} 3920p {0.1*mv/2} 4150p {0.1*mv/2} 4170p {-0.1*mv/2}
+ 4400p {-0.1*mv/2} 4420p {0.03*mv/2} 4650p {0.03*mv/2} 4670p {-0.03*mv/2}
+ 4900p {-0.03*mv/2} 4920p {0.01*mv/2} 5150p {0.01*mv/2} 5170p {-0.01*mv/2}
+ 5400p {-0.01*mv/2} 5420p {0.003*mv/2} 5650p {0.003*mv/2} 5670p {-0.003*mv/2})
Vin_n source_n cm pwl(0 {100*mv/2}
+ 400p {100*mv/2} 420p {-100*mv/2} 650p {-100*mv/2} 670p {10*mv/2}
+ 900p {10*mv/2} 920p {-10*mv/2} 1150p {-10*mv/2} 1170p {100*mv/2}
+ 1400p {100*mv/2} 1420p {-30*mv/2} 1650p {-30*mv/2} 1670p {30*mv/2}
+ 1900p {30*mv/2} 1920p {-10*mv/2} 2150p {-10*mv/2} 2170p {10*mv/2}
+ 2400p {10*mv/2} 2420p {-3*mv/2} 2650p {-3*mv/2} 2670p {3*mv/2}
+ 2900p {3*mv/2} 2920p {-1*mv/2} 3150p {-1*mv/2} 3170p {1*mv/2}
+ 3400p {1*mv/2} 3420p {-0.3*mv/2} 3650p {-0.3*mv/2} 3670p {0.3*mv/2}
+ 3900p {0.3*mv/2} 3920p {-0.1*mv/2} 4150p {-0.1*mv/2} 4170p {0.1*mv/2}
+ 4400p {0.1*mv/2} 4420p {-0.03*mv/2} 4650p {-0.03*mv/2} 4670p {0.03*mv/2}
+ 4900p {0.03*mv/2} 4920p {-0.01*mv/2} 5150p {-0.01*mv/2} 5170p {0.01*mv/2}
+ 5400p {0.01*mv/2} 5420p {-0.003*mv/2} 5650p {-0.003*mv/2} 5670p {0.003*mv/2})
Rsource_p source_p inp {source_resistance}
Rsource_n source_n inn {source_resistance}
Cw_inp inp 0 {wire_cap*wire_scale}
Cw_inn inn 0 {wire_cap*wire_scale}

* DEVICE UNDER TEST
Xdut inp inn clk q qb vdd_dut 0 sampler

* LOAD
* q feeds one flop input in the phase detector and one in the retimer.
Nload_p1 load1 q vdd vdd pmos_lvt nfin=1 l=20n $ flop input inverter
Nload_n1 load1 q 0 0 nmos_lvt nfin=1 l=20n $ flop input inverter
Nload_p2 load2 q vdd vdd pmos_lvt nfin=1 l=20n $ flop input inverter
Nload_n2 load2 q 0 0 nmos_lvt nfin=1 l=20n $ flop input inverter
Cw_q q 0 {2*wire_cap*wire_scale}
Cw_qb qb 0 {wire_cap*wire_scale}
Cw_load1 load1 0 {wire_cap*wire_scale}
Cw_load2 load2 0 {wire_cap*wire_scale}

.tran 0.5p {250p*24}
.option maxstep=0.5p

.control
run
define larger(a, b) 0.5*(a + b + abs(a - b))
let half = 0.5*v(vdd)[0]
let edges = 24
let failed = 0
let errors = 0

* DELAY PER EDGE
* Comparisons use gt and lt, because > and < redirect in a control block.
let amp_mv = vector(edges)
let delay_ps = vector(edges)
let amp_mv[1] = 100
let amp_mv[2] = 100
let amp_mv[3] = 10
let amp_mv[4] = 10
let amp_mv[5] = 100
let amp_mv[6] = 30
let amp_mv[7] = 30
let amp_mv[8] = 10
let amp_mv[9] = 10
let amp_mv[10] = 3
let amp_mv[11] = 3
let amp_mv[12] = 1
let amp_mv[13] = 1
let amp_mv[14] = 0.3
let amp_mv[15] = 0.3
let amp_mv[16] = 0.1
let amp_mv[17] = 0.1
let amp_mv[18] = 0.03
let amp_mv[19] = 0.03
let amp_mv[20] = 0.01
let amp_mv[21] = 0.01
let amp_mv[22] = 0.003
let amp_mv[23] = 0.003
* Edge 1 may find q already in its state, so its delay is not used.
let k = 1
while k lt edges
  let start = k*250e-12 - 60e-12
  let check = k*250e-12 + 200e-12
  let tclk = -1
  let tq = -1
  * q can settle a few microvolts below ground when cold, so an unset qend is -1 V, not -1e-6
  let qend = -1
  meas tran tclk when v(clk)=$&half rise=1 td=$&start
  meas tran tq when v(q)=$&half cross=1 td=$&start
  meas tran qend find v(q) at=$&check
  if tclk lt 0 or tq lt 0 or qend lt -0.5
    echo ERROR: edge $&k measurement failed
    let failed = failed + 1
  else
    let delay_ps[k] = (tq - tclk)*1e12
    let expect = k % 2
    if (qend lt half) ne expect
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* RESOLUTION
* Smallest input that resolves within 40 ps, interpolated on a log scale between pairs.
let resolve_40ps_mv = -1
let k = 6
while k lt edges
  let worst = larger(delay_ps[k], delay_ps[k+1])
  if worst gt 40 and resolve_40ps_mv lt 0
    let previous = larger(delay_ps[k-2], delay_ps[k-1])
    let fraction = (40 - previous)/(worst - previous)
    let resolve_40ps_mv = amp_mv[k-2]*(amp_mv[k]/amp_mv[k-2])^fraction
  end
  let k = k + 2
end

* POWER AND KICKBACK
let iavg = 1
let cm_max = -1
let cm_min = -1
let diff_max = -1
let diff_min = 1
meas tran iavg avg i(vdut) from=0.5n to=6n
* Edge 22 carries 3 uV, so the differential input around it is the differential kickback.
let input_cm = 0.5*(v(inp) + v(inn))
let input_diff = v(inp) - v(inn)
meas tran cm_max max input_cm from=5.45n to=5.64n
meas tran cm_min min input_cm from=5.45n to=5.64n
meas tran diff_max max input_diff from=5.45n to=5.64n
meas tran diff_min min input_diff from=5.45n to=5.64n
if iavg gt 0 or cm_max lt 0 or cm_min lt 0 or diff_max lt diff_min
  echo ERROR: power or kickback measurement failed
  let failed = failed + 1
end

let clk_to_q_rise_10mv_ps = delay_ps[8]
let clk_to_q_fall_10mv_ps = delay_ps[9]
let clk_to_q_10mv_ps = larger(delay_ps[8], delay_ps[9])
let clk_to_q_100mv_ps = larger(delay_ps[2], delay_ps[5])
let clk_to_q_1mv_ps = larger(delay_ps[12], delay_ps[13])
let clk_to_q_10uv_ps = larger(delay_ps[20], delay_ps[21])
let power_uw = -iavg*v(vdd)[0]*1e6
let kickback_cm_mv = (cm_max - cm_min)*1e3
let kickback_diff_mv = larger(abs(diff_max), abs(diff_min))*1e3
let common_mode_v = v(cm)[0]
if resolve_40ps_mv lt 0
  echo NOTE: every tested input resolved within 40 ps, so the smallest one is printed as a bound
  let resolve_40ps_mv = amp_mv[edges-1]
end
print clk_to_q_rise_10mv_ps clk_to_q_fall_10mv_ps clk_to_q_10mv_ps
print clk_to_q_100mv_ps clk_to_q_1mv_ps clk_to_q_10uv_ps
print resolve_40ps_mv power_uw kickback_cm_mv kickback_diff_mv errors common_mode_v
if failed gt 0
  echo ERROR: sampler_delay has failed measurements
  quit 1
end
.endc

.end
