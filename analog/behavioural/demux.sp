.subckt demux d clk q_even q_odd vdd vss

* INPUTS
Abridge_in [d clk] [d_d clk_d] demux_adc
Aclock_bar clk_d clk_bar demux_inverter

* EVEN ON THE RISING EDGE, ODD ON THE FALLING EDGE AND RE-LATCHED
Aeven d_d clk_d NULL NULL even NULL demux_dff
Aodd_first d_d clk_bar NULL NULL odd_half NULL demux_dff
Aodd odd_half clk_d NULL NULL odd NULL demux_dff

* OUTPUTS
Abridge_out [even odd] [q_even q_odd] demux_dac

.model demux_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model demux_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model demux_dff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model demux_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)

.ends demux
