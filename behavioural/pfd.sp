* pfd (behavioural stand-in): a three-state PFD whose outputs never overlap, XSPICE digital.
*   two flops set by the rising edges of ref_d and fb, reset together after a reset delay;
*   up = upraw AND NOT dnraw, dn = dnraw AND NOT upraw (the no-spike gating).
* Delays set (XSPICE defaults are 1 ns): 10 ps clock to output, 30 ps reset delay, 1 ps
* gates, 1 ps edges out (short, so that pulses of 1-2 ps still carry their charge).
.subckt pfd ref_d fb up upb dn dnb vdd vss
aad [ref_d fb] [rd fbd] adc_pfd
.model adc_pfd adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
apu one pu_pfd
.model pu_pfd d_pullup
afu one rd NULL rst upraw NULL dff_pfd
afd one fbd NULL rst dnraw NULL dff_pfd
* reset when both are high, after the reset delay
arst [upraw dnraw] rst rst_pfd
.model rst_pfd d_and rise_delay=30e-12 fall_delay=1e-12
* gating: each output only while its own raw state is high and the other's is not
agu [upraw ~dnraw] upg and_pfd
agd [dnraw ~upraw] dng and_pfd
aiu upg upgb inv_pfd
aid dng dngb inv_pfd
ada [upg upgb dng dngb] [up upb dn dnb] dac_pfd
.model dff_pfd d_dff clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
.model and_pfd d_and rise_delay=1e-12 fall_delay=1e-12
.model inv_pfd d_inverter rise_delay=1e-12 fall_delay=1e-12
.model dac_pfd dac_bridge out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12
Cw_ref_d ref_d vss {wire_cap_pfd}
Cw_fb fb vss {wire_cap_pfd}
Cw_up up vss {wire_cap_pfd}
Cw_upb upb vss {wire_cap_pfd}
Cw_dn dn vss {wire_cap_pfd}
Cw_dnb dnb vss {wire_cap_pfd}
.ends pfd
