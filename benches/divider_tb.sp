divider block bench

* SUPPLIES
* The divider alone is on vdda, so its current is the power figure.
Vdda vdda 0 {vdd}
Vclock_supply vddc 0 {vdd}
Vloads vddm 0 {vdd}
Vlogic vddl 0 {vdd}

* CLOCK
* A 4 GHz source behind 200 ohm and two bench inverters that stand for the clock buffer.
.param period=250p
.param delay=100p
Vclock clock_source 0 pulse(0 {vdd} {delay} 20p 20p {period/2-20p} {period})
Rclock clock_source clock_in 200
Nbuf1n clock_b clock_in 0 0 nmos_lvt nfin=2 l=20n $ bench clock buffer
Nbuf1p clock_b clock_in vddc vddc pmos_lvt nfin=2 l=20n $ bench clock buffer
Nbuf2n clk270 clock_b 0 0 nmos_lvt nfin=2 l=20n $ bench clock buffer, 15 to 20 ps edges
Nbuf2p clk270 clock_b vddc vddc pmos_lvt nfin=2 l=20n $ bench clock buffer
Cclock_b clock_b 0 {wire_cap*wire_scale}
Cclk270 clk270 0 {clock_wire_cap*wire_scale}

* DEVICE UNDER TEST
Xdivider clk270 clk2g clk500 clk125 vdda 0 divider

* CLK2G LOADS
* Each demux presents only its local clock inverter to clk2g. Four copies of that inverter with
* its own load stand in for the demuxes and keep the run near 200 devices.
.subckt bench_demux_clock clk vdd vss
Nckbn clkb clk vss vss nmos_lvt nfin=2 l=20n $ copy of the demux clock input
Nckbp clkb clk vdd vdd pmos_lvt nfin=2 l=20n $ copy of the demux clock input
Nckn clkd clkb vss vss nmos_lvt nfin=2 l=20n $ copy of the second demux clock inverter
Nckp clkd clkb vdd vdd pmos_lvt nfin=2 l=20n $ copy of the second demux clock inverter
Cclkb clkb vss {clock_wire_cap*wire_scale}
Cclkd clkd vss {clock_wire_cap*wire_scale}
.ends bench_demux_clock
Xdemux0 clk2g vddm 0 bench_demux_clock
Xdemux1 clk2g vddm 0 bench_demux_clock
Xdemux2 clk2g vddm 0 bench_demux_clock
Xdemux3 clk2g vddm 0 bench_demux_clock
Xclock_buffer2g 0 vddl clk2g logic2g INVx1_ASAP7_75t_R
Cbranch2g clk2g 0 {5*clock_wire_cap*wire_scale}

* CLK500 AND CLK125 LOADS
* The frequency counter takes clk125 through its clock buffer alone.
Xclock_buffer500 0 vddl clk500 logic500 INVx1_ASAP7_75t_R
Xflop500 0 vddl clk500 logic500 flop500 DFFHQNx1_ASAP7_75t_R
Xclock_buffer125 0 vddl clk125 logic125 INVx1_ASAP7_75t_R
Cbranch500 clk500 0 {clock_wire_cap*wire_scale}
Cbranch125 clk125 0 {clock_wire_cap*wire_scale}

* START STATE
* Every toggle output low, so all three outputs rise after the first clock edge. The state is
* set on the slave storage nodes, because .ic on the outputs leaves a singular first iteration.
.ic v(xdivider.xhalf.sx)={vdd} v(xdivider.xquarter.sx)={vdd} v(xdivider.xeighth.sx)={vdd}
+ v(xdivider.xsixteenth.sx)={vdd} v(xdivider.xthirtysecond.sx)={vdd}

.csparam supply={vdd}
.option maxstep=1p
.tran 1p 8.8n

.control
run
rusage totaltime

* sample every output just after the next clock edge, before any output can answer it, and
* compare with the count
meas tran clk_first when v(clk270)=0.5*supply rise=1
let edges = 34
let errors = 0
let k = 1
while k <= edges
  let t_sample = clk_first + k * 250e-12 + 5e-12
  meas tran s2g find v(clk2g) at=$&t_sample
  meas tran s500 find v(clk500) at=$&t_sample
  meas tran s125 find v(clk125) at=$&t_sample
  let want2g = ((k - 1) % 2) lt 1
  let want500 = ((k - 1) % 8) lt 4
  let want125 = ((k - 1) % 32) lt 16
  let errors = errors + (want2g ne (s2g gt supply / 2)) + (want500 ne (s500 gt supply / 2)) + (want125 ne (s125 gt supply / 2))
  let k = k + 1
end
echo divider_errors = $&errors
echo divider_samples = $&edges

* start state: first rising edge of each output after the first clock edge
meas tran clk2g_first when v(clk2g)=0.5*supply rise=1
meas tran clk500_first when v(clk500)=0.5*supply rise=1
meas tran clk125_first when v(clk125)=0.5*supply rise=1
let clk2g_start_ps = (clk2g_first - clk_first) * 1e12
let clk500_start_ps = (clk500_first - clk_first) * 1e12
let clk125_start_ps = (clk125_first - clk_first) * 1e12
echo clk2g_start_ps = $&clk2g_start_ps
echo clk500_start_ps = $&clk500_start_ps
echo clk125_start_ps = $&clk125_start_ps

* delays and duty after the start, clk2g edges against the clk270 edge that made them
meas tran clk_rise25 when v(clk270)=0.5*supply rise=25
meas tran clk_rise26 when v(clk270)=0.5*supply rise=26
meas tran clk2g_rise13 when v(clk2g)=0.5*supply rise=13
meas tran clk2g_fall13 when v(clk2g)=0.5*supply fall=13
meas tran clk2g_rise14 when v(clk2g)=0.5*supply rise=14
meas tran clk500_rise4 when v(clk500)=0.5*supply rise=4
let clk_to_clk2g_rise_ps = (clk2g_rise13 - clk_rise25) * 1e12
let clk_to_clk2g_fall_ps = (clk2g_fall13 - clk_rise26) * 1e12
let clk2g_duty_pct = 100 * (clk2g_fall13 - clk2g_rise13) / (clk2g_rise14 - clk2g_rise13)
let clk2g_to_clk500_ps = (clk500_rise4 - clk2g_rise13) * 1e12
echo clk_to_clk2g_rise_ps = $&clk_to_clk2g_rise_ps
echo clk_to_clk2g_fall_ps = $&clk_to_clk2g_fall_ps
echo clk2g_duty_pct = $&clk2g_duty_pct
echo clk2g_to_clk500_ps = $&clk2g_to_clk500_ps

* edges
meas tran clk270_rise_ps trig v(clk270) val=0.2*supply rise=25 targ v(clk270) val=0.8*supply rise=25
meas tran clk2g_rise_ps trig v(clk2g) val=0.2*supply rise=13 targ v(clk2g) val=0.8*supply rise=13
meas tran clk2g_fall_ps trig v(clk2g) val=0.8*supply fall=13 targ v(clk2g) val=0.2*supply fall=13
let clk270_edge_ps = clk270_rise_ps * 1e12
let clk2g_rise_edge_ps = clk2g_rise_ps * 1e12
let clk2g_fall_edge_ps = clk2g_fall_ps * 1e12
echo clk270_edge_ps = $&clk270_edge_ps
echo clk2g_rise_edge_ps = $&clk2g_rise_edge_ps
echo clk2g_fall_edge_ps = $&clk2g_fall_edge_ps

* power over one clk125 period after the start
meas tran divider_charge integ i(vdda) from=0.6n to=8.6n
let divider_power_uw = -divider_charge * supply / 8e-9 * 1e6
echo divider_power_uw = $&divider_power_uw
.endc

.end
