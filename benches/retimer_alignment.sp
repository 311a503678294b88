retimer alignment of the four sample streams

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
* Seeded random bits. Each sample crosses 50 % about 20 ps after its clock at the block
* pin (tt), as the fastest sampler would, which is the hold case for E90 on clk90.
.param source_resistance=1k
Vsource_d0 source_d0 0 pwl(0 {vdd}
+ 782p {vdd} 802p 0 1032p 0 1052p {vdd} 1282p {vdd} 1302p 0
+ 2032p 0 2052p {vdd} 2532p {vdd} 2552p 0 3282p 0 3302p {vdd}
+ 3782p {vdd} 3802p 0)
Rsource_d0 source_d0 d0 {source_resistance}
Cw_d0 d0 0 {wire_cap*wire_scale}
Vsource_e90 source_e90 0 pwl(0 0
+ 1094.5p 0 1114.5p {vdd} 1344.5p {vdd} 1364.5p 0 2094.5p 0 2114.5p {vdd}
+ 2594.5p {vdd} 2614.5p 0 3094.5p 0 3114.5p {vdd} 3844.5p {vdd} 3864.5p 0
+ 4094.5p 0 4114.5p {vdd} 4594.5p {vdd} 4614.5p 0 4844.5p 0 4864.5p {vdd})
Rsource_e90 source_e90 e90 {source_resistance}
Cw_e90 e90 0 {wire_cap*wire_scale}
Vsource_d180 source_d180 0 pwl(0 0
+ 1157p 0 1177p {vdd} 1407p {vdd} 1427p 0 1657p 0 1677p {vdd}
+ 1907p {vdd} 1927p 0 3407p 0 3427p {vdd} 4407p {vdd} 4427p 0
+ 4907p 0 4927p {vdd})
Rsource_d180 source_d180 d180 {source_resistance}
Cw_d180 d180 0 {wire_cap*wire_scale}
Vsource_e270 source_e270 0 pwl(0 {vdd}
+ 469.5p {vdd} 489.5p 0 719.5p 0 739.5p {vdd} 969.5p {vdd} 989.5p 0
+ 1219.5p 0 1239.5p {vdd} 1469.5p {vdd} 1489.5p 0 3219.5p 0 3239.5p {vdd}
+ 3719.5p {vdd} 3739.5p 0 4219.5p 0 4239.5p {vdd} 4469.5p {vdd} 4489.5p 0
+ 4969.5p 0 4989.5p {vdd})
Rsource_e270 source_e270 e270 {source_resistance}
Cw_e270 e270 0 {wire_cap*wire_scale}

* DEVICE UNDER TEST
Xdut d0 e90 d180 e270 clk90 clk180 q_d0 q_e90 q_d180 q_e270 vdd_dut 0 retimer

* LOAD
* Each output drives one demux input.
Nload_p_q_d0 load_q_d0 q_d0 vdd vdd pmos_lvt nfin=1 l=20n $ demux input
Nload_n_q_d0 load_q_d0 q_d0 0 0 nmos_lvt nfin=1 l=20n $ demux input
Cw_q_d0 q_d0 0 {wire_cap*wire_scale}
Cw_load_q_d0 load_q_d0 0 {wire_cap*wire_scale}
Nload_p_q_e90 load_q_e90 q_e90 vdd vdd pmos_lvt nfin=1 l=20n $ demux input
Nload_n_q_e90 load_q_e90 q_e90 0 0 nmos_lvt nfin=1 l=20n $ demux input
Cw_q_e90 q_e90 0 {wire_cap*wire_scale}
Cw_load_q_e90 load_q_e90 0 {wire_cap*wire_scale}
Nload_p_q_d180 load_q_d180 q_d180 vdd vdd pmos_lvt nfin=1 l=20n $ demux input
Nload_n_q_d180 load_q_d180 q_d180 0 0 nmos_lvt nfin=1 l=20n $ demux input
Cw_q_d180 q_d180 0 {wire_cap*wire_scale}
Cw_load_q_d180 load_q_d180 0 {wire_cap*wire_scale}
Nload_p_q_e270 load_q_e270 q_e270 vdd vdd pmos_lvt nfin=1 l=20n $ demux input
Nload_n_q_e270 load_q_e270 q_e270 0 0 nmos_lvt nfin=1 l=20n $ demux input
Cw_q_e270 q_e270 0 {wire_cap*wire_scale}
Cw_load_q_e270 load_q_e270 0 {wire_cap*wire_scale}

.tran 1p 5.4n
.option maxstep=1p

.control
run
let half = 0.5*v(vdd)[0]
let cycles = 20

* INPUT BITS
compose bits_d0 values 1 1 1 0 1 0 0 0 1 1 0 0 0 1 1 0 0 0 0 0
compose bits_e90 values 0 0 0 0 1 0 0 0 1 1 0 0 1 1 1 0 1 1 0 1
compose bits_d180 values 0 0 0 0 1 0 1 0 0 0 0 0 0 1 1 1 1 0 0 1
compose bits_e270 values 1 0 1 0 1 0 0 0 0 0 0 0 1 1 0 0 1 0 0 1

* COMPARE
* The outputs after the clk90 edge of cycle n+1 must carry the samples of cycle n.
* Comparisons use gt and lt, because > and < redirect in a control block.
let failed = 0
let errors = 0
let n = 1
while n lt cycles
  let read = n*250e-12 + 462e-12
  let level_d0 = -1
  meas tran level_d0 find v(q_d0) at=$&read
  if level_d0 lt -0.5
    let failed = failed + 1
  end
  let errors = errors + abs((level_d0 gt half) - bits_d0[n])
  let level_e90 = -1
  meas tran level_e90 find v(q_e90) at=$&read
  if level_e90 lt -0.5
    let failed = failed + 1
  end
  let errors = errors + abs((level_e90 gt half) - bits_e90[n])
  let level_d180 = -1
  meas tran level_d180 find v(q_d180) at=$&read
  if level_d180 lt -0.5
    let failed = failed + 1
  end
  let errors = errors + abs((level_d180 gt half) - bits_d180[n])
  let level_e270 = -1
  meas tran level_e270 find v(q_e270) at=$&read
  if level_e270 lt -0.5
    let failed = failed + 1
  end
  let errors = errors + abs((level_e270 gt half) - bits_e270[n])
  let n = n + 1
end

* TIMING AND POWER
* Every output rises after the clk90 edge near 1.3 ns.
let t_clk = -1
let t_e90 = -1
let iavg = 1
meas tran t_clk when v(clk90)=$&half rise=1 td=1.28n
meas tran t_e90 when v(e90)=$&half cross=1 td=1.28n
let delay = vector(4)
let t_q = -1
meas tran t_q when v(q_d0)=$&half rise=1 td=1.28n
if t_q lt 0
  let failed = failed + 1
end
let delay[0] = (t_q - t_clk)*1e12
let t_q = -1
meas tran t_q when v(q_e90)=$&half rise=1 td=1.28n
if t_q lt 0
  let failed = failed + 1
end
let delay[1] = (t_q - t_clk)*1e12
let t_q = -1
meas tran t_q when v(q_d180)=$&half rise=1 td=1.28n
if t_q lt 0
  let failed = failed + 1
end
let delay[2] = (t_q - t_clk)*1e12
let t_q = -1
meas tran t_q when v(q_e270)=$&half rise=1 td=1.28n
if t_q lt 0
  let failed = failed + 1
end
let delay[3] = (t_q - t_clk)*1e12
meas tran iavg avg i(vdut) from=1n to=5n
if t_clk lt 0 or t_e90 lt 0 or iavg gt 0
  echo ERROR: timing or power measurement failed
  let failed = failed + 1
end

* FIGURES
let clk90_to_q_max_ps = vecmax(delay)
let clk90_to_q_skew_ps = vecmax(delay) - vecmin(delay)
let e90_after_clk90_ps = (t_e90 - t_clk)*1e12
let power_uw = -iavg*v(vdd)[0]*1e6
print clk90_to_q_max_ps clk90_to_q_skew_ps e90_after_clk90_ps power_uw errors
if failed gt 0
  echo ERROR: retimer_alignment has failed measurements
  quit 1
end
.endc

.end
