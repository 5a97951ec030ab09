* mmd (behavioural stand-in for the three-cell 2/3 chain): a counter on ck2's rising edge
* that divides by 8 + p, XSPICE digital, with the planned timing:
*   - fb rises when the count restarts at 0 and stays high for counts 0 ... 3 (4 ck2 cycles,
*     over 1 ns: wide enough for the PFD and any bridge);
*   - the count ends at q = 7 + p, so p is read 8 ... 12 ck2 edges (at least 1.9 ns) after
*     fb rises: a p that changes within 1 ns after fb rises governs the division cycle that
*     ends at the NEXT fb rising edge.
* Delays set (XSPICE defaults are 1 ns): 15 ps clock to output, 1 ps gates, 10 ps edges out.
.subckt mmd ck2 fb p0 p1 p2 vdd vss
aad [ck2 p0 p1 p2] [ckd pd0 pd1 pd2] adc_mmd
.model adc_mmd adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
* count q[3:0]; n = q + 1
ainc0 q0 n0 inv_mmd
axor1 [q1 q0] n1 xor_mmd
aand1 [q1 q0] a1 and_mmd
axor2 [q2 a1] n2 xor_mmd
aand2 [q2 a1] a2 and_mmd
axor3 [q3 a2] n3 xor_mmd
* terminal count: q = 7 + p  <=>  q + 1 = 8 + p  <=>  n3 = 1 and n[2:0] = p
aeq0 [n0 pd0] e0 xnor_mmd
aeq1 [n1 pd1] e1 xnor_mmd
aeq2 [n2 pd2] e2 xnor_mmd
atc [n3 e0 e1 e2] tc and_mmd
* next count: n, or 0 at the terminal count
ad0 [n0 ~tc] d0 and_mmd
ad1 [n1 ~tc] d1 and_mmd
ad2 [n2 ~tc] d2 and_mmd
ad3 [n3 ~tc] d3 and_mmd
aq0 d0 ckd NULL NULL q0 NULL dff_mmd
aq1 d1 ckd NULL NULL q1 NULL dff_mmd
aq2 d2 ckd NULL NULL q2 NULL dff_mmd
aq3 d3 ckd NULL NULL q3 NULL dff_mmd
* fb, registered: high for next counts 0 ... 3 (d3 = d2 = 0)
afbn [d3 d2] dfb nor_mmd
afb dfb ckd NULL NULL fbq NULL dff_mmd
ada [fbq] [fb] dac_mmd
.model inv_mmd d_inverter rise_delay=1e-12 fall_delay=1e-12
.model xor_mmd d_xor rise_delay=1e-12 fall_delay=1e-12
.model xnor_mmd d_xnor rise_delay=1e-12 fall_delay=1e-12
.model and_mmd d_and rise_delay=1e-12 fall_delay=1e-12
.model nor_mmd d_nor rise_delay=1e-12 fall_delay=1e-12
.model dff_mmd d_dff clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
.model dac_mmd dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12
Cw_ck2 ck2 vss {wire_cap}
Cw_fb fb vss {wire_cap}
Cw_p0 p0 vss {wire_cap}
Cw_p1 p1 vss {wire_cap}
Cw_p2 p2 vss {wire_cap}
.ends mmd
