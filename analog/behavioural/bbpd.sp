.subckt bbpd d0 e90 d180 e270 clk0 clk90 clk180 clk270 prop_en up_a dn_a up_b dn_b vdd vss

* INPUTS
Abridge_in [d0 e90 d180 e270 clk90 clk270 prop_en] [d0_d e90_d d180_d e270_d clk90_d clk270_d enable_d] bbpd_adc

* LANE A ON D0, E90, D180, RETIMED AT CLK270
Aa_d0 d0_d clk270_d NULL NULL a_d0 NULL bbpd_dff
Aa_e90 e90_d clk270_d NULL NULL a_e90 NULL bbpd_dff
Aa_d180 d180_d clk270_d NULL NULL a_d180 NULL bbpd_dff
Aa_up [a_e90 a_d0] a_up_raw bbpd_xor
Aa_dn [a_e90 a_d180] a_dn_raw bbpd_xor
Aa_up_gate [a_up_raw enable_d] a_up bbpd_and
Aa_dn_gate [a_dn_raw enable_d] a_dn bbpd_and

* LANE B ON D180, E270, NEXT D0, RETIMED AT CLK90
Ab_d180 d180_d clk90_d NULL NULL b_d180 NULL bbpd_dff
Ab_e270 e270_d clk90_d NULL NULL b_e270 NULL bbpd_dff
Ab_d0 d0_d clk90_d NULL NULL b_d0 NULL bbpd_dff
Ab_up [b_e270 b_d180] b_up_raw bbpd_xor
Ab_dn [b_e270 b_d0] b_dn_raw bbpd_xor
Ab_up_gate [b_up_raw enable_d] b_up bbpd_and
Ab_dn_gate [b_dn_raw enable_d] b_dn bbpd_and

* OUTPUTS
Abridge_out [a_up a_dn b_up b_dn] [up_a dn_a up_b dn_b] bbpd_dac

.model bbpd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bbpd_dff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bbpd_xor d_xor(rise_delay=5e-12 fall_delay=5e-12)
.model bbpd_and d_and(rise_delay=5e-12 fall_delay=5e-12)
.model bbpd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)

.ends bbpd
