.subckt divider clk clk2g clk500 clk125 vdd vss

* TOGGLE CHAIN
Abridge_in [clk] [clk_d] divider_adc
Adiv2 div2_b clk_d NULL NULL div2 div2_b divider_dff
Adiv4 div4_b div2 NULL NULL div4 div4_b divider_dff
Adiv8 div8_b div4 NULL NULL div8 div8_b divider_dff
Adiv16 div16_b div8 NULL NULL div16 div16_b divider_dff
Adiv32 div32_b div16 NULL NULL div32 div32_b divider_dff

* OUTPUTS
Abridge_out [div2 div8 div32] [clk2g clk500 clk125] divider_dac

.model divider_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model divider_dff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model divider_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)

.ends divider
