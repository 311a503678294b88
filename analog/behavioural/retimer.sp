.subckt retimer d0 e90 d180 e270 clk90 clk180 q_d0 q_e90 q_d180 q_e270 vdd vss

* INPUTS
Abridge_in [d0 e90 d180 e270 clk90 clk180] [d0_d e90_d d180_d e270_d clk90_d clk180_d] retimer_adc

* FLOPS
Ad0_first d0_d clk180_d NULL NULL d0_half NULL retimer_dff
Ad0 d0_half clk90_d NULL NULL q_d0_d NULL retimer_dff
Ae90 e90_d clk90_d NULL NULL q_e90_d NULL retimer_dff
Ad180 d180_d clk90_d NULL NULL q_d180_d NULL retimer_dff
Ae270 e270_d clk90_d NULL NULL q_e270_d NULL retimer_dff

* OUTPUTS
Abridge_out [q_d0_d q_e90_d q_d180_d q_e270_d] [q_d0 q_e90 q_d180 q_e270] retimer_dac

.model retimer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model retimer_dff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model retimer_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)

.ends retimer
