* div2 (behavioural stand-in): a toggle flop on ck's rising edge, XSPICE digital.
* Delays set (XSPICE defaults are 1 ns): 15 ps clock to output, 10 ps edges out.
.subckt div2 ck ck2 vdd vss
aad [ck] [ckd] adc_div2
.model adc_div2 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
aff qn ckd NULL NULL q qn dff_div2
.model dff_div2 d_dff clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
ada [q] [ck2] dac_div2
.model dac_div2 dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12
Cw_ck ck vss {wire_cap}
Cw_ck2 ck2 vss {wire_cap}
.ends div2
