* The accumulator link of the whole transistor deck (read by benches/loop.py, which fills in
* the @...@ fields): fb, the reset and the reference go into the accumulator through
* adc_bridges; p[2:0] and dtc[7:0] come back through dac_bridges with 20 ps edges.
* rtl/accum.sv + rtl/dtc_sync.sv + rtl/accum_cosim.sv, built by mk/cosim.mk for the channel.
* The reset is released at the band-search end (@TREL@); the outputs change 150 ps after
* fb's edge (the flop and the small logic after it), the DTC code on ref's falling edge.
* rstn starts high and falls at once: the accumulator's asynchronous reset acts on that edge
Vrstn rstn 0 pwl(0 @VDD@ 5p @VDD@ 15p 0 @TREL@ 0 {@TREL@+20p} @VDD@)
aabr [fb rstn ref] [fb_d rstn_d ref_dg] abr_acc
.model abr_acc adc_bridge in_low={@VDD@/2} in_high={@VDD@/2} rise_delay=1e-12 fall_delay=1e-12
aacc [fb_d rstn_d ref_dg] [p2_d p1_d p0_d dtc7_d dtc6_d dtc5_d dtc4_d dtc3_d dtc2_d dtc1_d dtc0_d]
+ accum_cosim
.model accum_cosim d_cosim simulation="@COSIM@" delay=150e-12
adbr [p2_d p1_d p0_d dtc7_d dtc6_d dtc5_d dtc4_d dtc3_d dtc2_d dtc1_d dtc0_d]
+ [p2 p1 p0 dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0] dbr_acc
.model dbr_acc dac_bridge out_low=0 out_high=@VDD@ t_rise=20e-12 t_fall=20e-12
