* signflop (behavioural stand-in): which of up or dn fired in a cycle, XSPICE digital.
*   a latch set by up and reset by dn (early), a latch set by either (fired); both sampled
*   on fb's falling edge, after the cycle's pulses have ended; the fired latch is then
*   cleared by a 40 ps pulse starting 20 ps after fb falls. early = 1: ref_d led (up fired);
*   fired = 0: neither fired in the cycle.
.subckt signflop up dn fb early fired vdd vss
aad [up dn fb] [upd dnd fbd] adc_sf
.model adc_sf adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
apu one pu_sf
.model pu_sf d_pullup
ale upd dnd one NULL NULL qe NULL srl_sf
aor [upd dnd] any or_sf
alf any clr one NULL NULL qf NULL srl_sf
afbn fbd fbn inv_sf
ase qe fbn NULL NULL early_q NULL dff_sf
asf qf fbn NULL NULL fired_q NULL dff_sf
* clear pulse after the sample
ad1 fbn fbn1 buf20_sf
ad2 fbn fbn2 buf60_sf
aclr [fbn1 ~fbn2] clr and_sf
ada [early_q fired_q] [early fired] dac_sf
.model srl_sf d_srlatch sr_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0
.model or_sf d_or rise_delay=1e-12 fall_delay=1e-12
.model and_sf d_and rise_delay=1e-12 fall_delay=1e-12
.model inv_sf d_inverter rise_delay=1e-12 fall_delay=1e-12
.model buf20_sf d_buffer rise_delay=20e-12 fall_delay=20e-12
.model buf60_sf d_buffer rise_delay=60e-12 fall_delay=60e-12
.model dff_sf d_dff clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
.model dac_sf dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12
Cw_up up vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_fb fb vss {wire_cap}
Cw_early early vss {wire_cap}
Cw_fired fired vss {wire_cap}
.ends signflop
