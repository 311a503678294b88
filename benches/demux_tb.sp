demux block bench

* SUPPLIES
* The demux alone is on vdda. The kit flops and their clock inverter are on vddl.
Vdda vdda 0 {vdd}
Vclock_supply vddc 0 {vdd}
Vdata_supply vddd 0 {vdd}
Vlogic vddl 0 {vdd}

* CLK2G
* A 2 GHz source behind 200 ohm and two bench inverters that stand for the divider output.
.param clock_delay=1000p
.param data_delay=880p
Vclock clock_source 0 pulse(0 {vdd} {clock_delay} 20p 20p 230p 500p)
Rclock clock_source clock_in 200
Nbuf1n clock_b clock_in 0 0 nmos_lvt nfin=2 l=20n $ bench clock buffer
Nbuf1p clock_b clock_in vddc vddc pmos_lvt nfin=2 l=20n $ bench clock buffer
Nbuf2n clk2g clock_b 0 0 nmos_lvt nfin=2 l=20n $ bench clock buffer, about 20 ps edges
Nbuf2p clk2g clock_b vddc vddc pmos_lvt nfin=2 l=20n $ bench clock buffer
Cclock_b clock_b 0 {wire_cap*wire_scale}
Cclk2g clk2g 0 {clock_wire_cap*wire_scale}

* DATA
* 32 bits of PRBS7 at 4 Gb/s, inverted at the source because the bench inverter that stands for
* the retimer output inverts again. Bits change mid-way between clk2g edges.
Vdata data_source 0 pwl(0 0 250p 0 270p {vdd} 1250p {vdd} 1270p 0 1500p 0 1520p {vdd} 1750p
+ {vdd} 1770p 0 2000p 0 2020p {vdd} 2750p {vdd} 2770p 0 3750p 0 3770p {vdd} 4250p {vdd} 4270p 0
+ 4500p 0 4520p {vdd} 5250p {vdd} 5270p 0 5500p 0 5520p {vdd} 5750p {vdd} 5770p 0 6250p 0 6270p
+ {vdd} 6750p {vdd} 6770p 0 7500p 0 7520p {vdd} 7750p {vdd} 7770p 0) td={data_delay}
Rdata data_source data_in 200
Ndatan d data_in 0 0 nmos_lvt nfin=2 l=20n $ stands for the retimer output stage
Ndatap d data_in vddd vddd pmos_lvt nfin=2 l=20n $ stands for the retimer output stage
Cd d 0 {wire_cap*wire_scale}

* DEVICE UNDER TEST
Xdemux d clk2g q_even q_odd vdda 0 demux
Cq_even q_even 0 {wire_cap*wire_scale}
Cq_odd q_odd 0 {wire_cap*wire_scale}

* LOGIC
* Kit flops capture both outputs on the falling edge of clk2g.
Xclock_buffer 0 vddl clk2g flop_clock INVx1_ASAP7_75t_R
Xflop_even 0 vddl flop_clock q_even flop_even DFFHQNx1_ASAP7_75t_R
Xflop_odd 0 vddl flop_clock q_odd flop_odd DFFHQNx1_ASAP7_75t_R
Cflop_clock flop_clock 0 {clock_wire_cap*wire_scale}

.csparam supply={vdd}
.option maxstep=1p
.tran 1p 9.2n

.control
run
rusage totaltime
compose bits values 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1
let half = supply / 2
let cycles = 16

* every output after every clk2g edge against the bits sent
let demux_errors = 0
let flop_errors = 0
let compared = 0
let even_delay_max = 0
let even_delay_min = 1
let odd_delay_max = 0
let odd_delay_min = 1
let n = 1
while n <= cycles
  meas tran t_rise when v(clk2g)=$&half rise=$&n
  let t_out = t_rise + 200e-12
  let t_flop = t_rise + 450e-12
  let even_bit = bits[2 * n - 2]
  meas tran even_level find v(q_even) at=$&t_out
  meas tran even_flop find v(flop_even) at=$&t_flop
  let demux_errors = demux_errors + (even_bit ne (even_level gt half))
  let flop_errors = flop_errors + (even_bit eq (even_flop gt half))
  let compared = compared + 1
  if n gt 1
    let odd_bit = bits[2 * n - 3]
    meas tran odd_level find v(q_odd) at=$&t_out
    meas tran odd_flop find v(flop_odd) at=$&t_flop
    let demux_errors = demux_errors + (odd_bit ne (odd_level gt half))
    let flop_errors = flop_errors + (odd_bit eq (odd_flop gt half))
    let compared = compared + 1
    if bits[2 * n - 2] ne bits[2 * n - 4]
      meas tran t_even when v(q_even)=$&half cross=1 td=$&t_rise
      let delay = t_even - t_rise
      let even_delay_max = max(even_delay_max, delay)
      let even_delay_min = min(even_delay_min, delay)
    end
    if n gt 2
      if bits[2 * n - 3] ne bits[2 * n - 5]
        meas tran t_odd when v(q_odd)=$&half cross=1 td=$&t_rise
        let delay = t_odd - t_rise
        let odd_delay_max = max(odd_delay_max, delay)
        let odd_delay_min = min(odd_delay_min, delay)
      end
    end
  end
  let n = n + 1
end
echo demux_errors = $&demux_errors
echo flop_errors = $&flop_errors
echo demux_bits = $&compared
let demux_clk_to_q_max_ps = max(even_delay_max, odd_delay_max) * 1e12
let demux_clk_to_q_min_ps = min(even_delay_min, odd_delay_min) * 1e12
echo demux_clk_to_q_max_ps = $&demux_clk_to_q_max_ps
echo demux_clk_to_q_min_ps = $&demux_clk_to_q_min_ps

* data placement against the clock edge it is captured on
meas tran t_clock when v(clk2g)=$&half rise=4
let t_before = t_clock - 250e-12
meas tran t_data when v(d)=$&half cross=1 td=$&t_before
let data_lead_ps = (t_clock - t_data) * 1e12
echo data_lead_ps = $&data_lead_ps

* power of four demuxes over 15 clk2g cycles
meas tran t_first when v(clk2g)=$&half rise=1
meas tran t_last when v(clk2g)=$&half rise=16
meas tran demux_charge integ i(vdda) from=$&t_first to=$&t_last
let demux_power_uw = -4 * demux_charge * supply / (t_last - t_first) * 1e6
echo demux_power_uw = $&demux_power_uw
.endc

.end
