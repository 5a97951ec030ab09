* loop: the whole ruftxsynth loop on behavioural blocks, with the accumulator co-simulated
* (XSPICE d_cosim, Verilator). Fractional channel N = 2 x 11.9968 (P = 11,
* frac = round(0.9968 x 2^20)), 7.498 GHz from 312.5 MHz, at the typical corner.
*
* Run it with benches/behavioural/loop.py, which builds the accumulator for the channel
* (mk/cosim.mk) into a run folder as ./accum.so, runs ngspice there with the project root
* on the source path, and reads the phase error at the PFD inputs each reference cycle.
* It needs no kit models.

* ---- corner parameters: begin (the typical corner; a script that prepends its own
* ---- removes the lines from here to "corner parameters: end", as a later .param wins)
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=1.5e-16 wire_cap_dtc=1.5e-16
+ wire_cap_pfd=1.5e-16
* ---- corner parameters: end

* loop settings: pump code 112 (56 uA) puts the crossover near 3.7 MHz with 2 GHz/V, Rz 5k
* and N = 24; band 4 (7.5 GHz at vdd/2 in the behavioural ring)
.param icp_code=112 band_code=4

.include behavioural/vco.sp
.include behavioural/outbuf.sp
.include behavioural/div2.sp
.include behavioural/mmd.sp
.include behavioural/pfd.sp
.include behavioural/signflop.sp
.include behavioural/lockwin.sp
.include behavioural/cp.sp
.include behavioural/lpf.sp
.include behavioural/dtc.sp
.include behavioural/bias.sp
.include analog/pdcp.sp
.include analog/pll.sp

Vdd vdd 0 {vdd}
* ideal 312.5 MHz reference, 20 ps edges
Vref ref 0 PULSE(0 {vdd} 1n 20p 20p 1.58n 3.2n)

* static controls: band, pump code, hold = 0 (released at t = 0), kmid = 1, kstep = 0
Vb0 band0 0 {vdd*(band_code - 2*floor(band_code/2))}
Vb1 band1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vb2 band2 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Vb3 band3 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
Vi0 icp0 0 {vdd*(icp_code - 2*floor(icp_code/2))}
Vi1 icp1 0 {vdd*(floor(icp_code/2) - 2*floor(icp_code/4))}
Vi2 icp2 0 {vdd*(floor(icp_code/4) - 2*floor(icp_code/8))}
Vi3 icp3 0 {vdd*(floor(icp_code/8) - 2*floor(icp_code/16))}
Vi4 icp4 0 {vdd*(floor(icp_code/16) - 2*floor(icp_code/32))}
Vi5 icp5 0 {vdd*(floor(icp_code/32) - 2*floor(icp_code/64))}
Vi6 icp6 0 {vdd*(floor(icp_code/64) - 2*floor(icp_code/128))}
Vi7 icp7 0 {vdd*(floor(icp_code/128) - 2*floor(icp_code/256))}
Vhold hold 0 0
Vkmid kmid 0 {vdd}
Vkstep kstep 0 0

Xpll ref clkout fb ref_d up dn vctrl early fired outwin p0 p1 p2
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 hold kmid kstep vdd 0 pll
Cload clkout 0 20f

* ---- the accumulator (rtl/accum.sv through rtl/accum_cosim.sv), clocked by fb ----
* reset released at 0.2 ns; outputs change 150 ps after fb's edge (flop and small logic);
* the DTC code is retimed on ref's falling edge (rtl/dtc_sync.sv)
Vrstn rstn 0 PWL(0 {vdd} 5p {vdd} 15p 0 0.2n 0 0.22n {vdd})
aabr [fb rstn ref] [fb_d rstn_d ref_dg] abr_acc
.model abr_acc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
aacc [fb_d rstn_d ref_dg] [p2_d p1_d p0_d dtc7_d dtc6_d dtc5_d dtc4_d dtc3_d dtc2_d dtc1_d dtc0_d]
+ accum_cosim
.model accum_cosim d_cosim simulation="./accum.so" delay=150e-12
adbr [p2_d p1_d p0_d dtc7_d dtc6_d dtc5_d dtc4_d dtc3_d dtc2_d dtc1_d dtc0_d]
+ [p2 p1 p0 dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0] dbr_acc
.model dbr_acc dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12

* released at t = 0 from the window's middle
.ic v(vctrl)={vdd/2}
.options method=trap
.save v(ref_d) v(fb) v(vctrl) v(up) v(dn) v(outwin) v(early) v(fired)

.control
* max step 2 ps (about 65 points a cycle at 7.5 GHz), 2 us (625 reference cycles)
tran 2p 2u
* waveforms for the post-processor, in the run folder (not kept in the project)
set filetype=binary
write loop.raw v(ref_d) v(fb) v(vctrl) v(up) v(dn)
.endc
.end
