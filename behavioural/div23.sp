* div23 (behavioural stand-in): one 2/3 cell, the same logic as the transistor cell, as two
* XSPICE flops on ckin's rising edge:
*   q+  = NOR(q, mo AND p)    (ckout = q: toggles, or stays low one ckin cycle more)
*   mo+ = modin AND q         (modout = mo: one ckin cycle, once per output cycle)
* so p is read only at the ckin edge that ends the mo pulse. Three of these under
* analog/mmd.sp divide 8 + p; behavioural/mmd.sp is the faster one-block alternative.
* Delays set (XSPICE defaults are 1 ns): 15 ps clock to output, 1 ps gates, 10 ps edges out.
.subckt div23 ckin ckout modin modout p vdd vss
aad [ckin modin p] [ckd mid pd] adc_d23
.model adc_d23 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
asw [mo pd] sw and_d23
af [q sw] fd nor_d23
aff fd ckd NULL NULL q NULL dff_d23
am [mid q] md and_d23
amf md ckd NULL NULL mo NULL dff_d23
ada [q mo] [ckout modout] dac_d23
.model and_d23 d_and rise_delay=1e-12 fall_delay=1e-12
.model nor_d23 d_nor rise_delay=1e-12 fall_delay=1e-12
.model dff_d23 d_dff clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
.model dac_d23 dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12
Cw_ckin ckin vss {wire_cap}
Cw_ckout ckout vss {wire_cap}
Cw_modin modin vss {wire_cap}
Cw_modout modout vss {wire_cap}
Cw_p p vss {wire_cap}
.ends div23
