.subckt sampler inp inn clk q qb vdd vss

* COMPARATOR AND FLOP
* A 10 uV offset decides a zero input, so the operating point never sits on the bridge threshold.
Bcompare compare vss V = {vdd}*(0.5 + 0.5*tanh((v(inp) - v(inn) + 10u)/1m))
Abridge_in [compare clk] [compare_d clk_d] sampler_adc
Aflop compare_d clk_d NULL NULL q_d qb_d sampler_dff
Abridge_out [q_d qb_d] [q qb] sampler_dac

* Every XSPICE delay is set, because the defaults are 1 ns.
.model sampler_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sampler_dff d_dff(clk_delay=25e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sampler_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)

.ends sampler
