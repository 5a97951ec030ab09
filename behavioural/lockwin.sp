* lockwin (behavioural stand-in): flags a cycle whose up or dn pulse is wider than the
* window (win, 15 ps), sampled like signflop on fb's falling edge.
*   a timer ramps at 1 mV/ps while up or dn is above vdd/2 and resets (100 ps) otherwise;
*   crossing win x 1 mV/ps sets a latch, sampled on fb's falling edge and then cleared.
.subckt lockwin up dn fb outwin vdd vss win=15e-12
* timer: 1 pF charged by 1 mA while a pulse is on, discharged by 10 mS otherwise
Bon on vss V = 0.5*(1 + tanh((max(v(up), v(dn)) - v(vdd)/2)/0.01))
Bt vss tw I = 1e-3*v(on) - 1e-2*v(tw)*(1 - v(on))
Ct tw vss 1p
aad [tw] [wide] adc_lw
.model adc_lw adc_bridge in_low={win*1e9} in_high={win*1e9} rise_delay=1e-12 fall_delay=1e-12
afbad [fb] [fbd2] adc_lwfb
.model adc_lwfb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
apu one pu_lw
.model pu_lw d_pullup
alw wide clr one NULL NULL qw NULL srl_lw
afbn fbd2 fbn inv_lw
asw qw fbn NULL NULL outwin_q NULL dff_lw
ad1 fbn fbn1 buf20_lw
ad2 fbn fbn2 buf60_lw
aclr [fbn1 ~fbn2] clr and_lw
ada [outwin_q] [outwin] dac_lw
.model srl_lw d_srlatch sr_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0
.model and_lw d_and rise_delay=1e-12 fall_delay=1e-12
.model inv_lw d_inverter rise_delay=1e-12 fall_delay=1e-12
.model buf20_lw d_buffer rise_delay=20e-12 fall_delay=20e-12
.model buf60_lw d_buffer rise_delay=60e-12 fall_delay=60e-12
.model dff_lw d_dff clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
.model dac_lw dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12
Cw_up up vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_fb fb vss {wire_cap}
Cw_outwin outwin vss {wire_cap}
.ends lockwin
