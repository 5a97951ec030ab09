# The logic's constraints (ps and fF, as the asap7 Liberty)
current_design synth_logic

# ref: the 312.5 MHz reference; fb: the divider's output at its fastest (800 MHz, as in band search)
create_clock -name ref -period 3200 [get_ports ref_clk]
create_clock -name fb  -period 1250 [get_ports fb]
set_clock_uncertainty 20 [all_clocks]

# Every input driven as by a kit buffer, every output loaded as by a short wire and a gate
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Register port and the loop's control outputs: a fifth of the reference period outside
set ref_in [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref -max 640 $ref_in
set_input_delay -clock ref -min 0   $ref_in
set ref_out [get_ports {reg_rdata[*] band[*] icp[*] hold kmid kstep lock error}]
set_output_delay -clock ref -max 640 $ref_out
set_output_delay -clock ref -min 0   $ref_out

# The DTC code leaves ref-fall registers; the DTC takes a change until ref's next rise
set_output_delay -clock ref -max 640 [get_ports {dtc[*]}]
set_output_delay -clock ref -min 0   [get_ports {dtc[*]}]

# The sign flop and the lock window latch on fb's fall; fb's next rise takes them
set fb_in [get_ports {early fired outwin}]
set_input_delay -clock fb -clock_fall -max 300 $fb_in
set_input_delay -clock fb -clock_fall -min 0   $fb_in

# R25: p valid within 900 ps after fb rises (the MMD's ratio); 1250 - 900 = 350 outside
set_output_delay -clock fb -max 350 [get_ports {p[*]}]
set_output_delay -clock fb -min 0   [get_ports {p[*]}]

# rst_n asserts at once and rst_sync releases it in each domain: no path from the pin is timed
set_false_path -from [get_ports rst_n]

# Crossings. fb is locked to ref and lags its rise by the DTC delay, so the RTL retimes codes
# and takes the fb count in Gray code; no crossing is left to a synchroniser alone.
# R25: the DTC code (dtc_sync) and the sign-flop bundle (smp_f) are taken on ref's fall from
# fb's rise: within 900 ps
set_max_delay 900 -from [get_clocks fb] -fall_to [get_clocks ref]
# The Gray count (fb_gray to fb_sync) on ref's rise: one bit changes an fb edge, so the bus's
# skew must stay within one fb period
set_max_delay 1250 -from [get_clocks fb] -rise_to [get_clocks ref]
# g on ref's fall, and the channel registers (changed only while band search clamps vctrl),
# into the accumulator on fb's rise: within one fb period
set_max_delay 1250 -from [get_clocks ref] -to [get_clocks fb]
# The DTC code's arithmetic (r' to g (1 - r') plus the error feedback, into dtc_q and e_q) is
# needed only in lock and acquisition, where fb's period is 2 (P + c) oscillator periods, at least
# 2.7 ns; at band search's 800 MHz the code moves only the DTC, which no count of the logic sees,
# and e_q holds a valid fraction whatever it takes. Two fb periods (2.5 ns) bound it, from fb's
# registers and from the channel registers alike.
set dtc_arith [get_cells {u_accum.dtc_q* u_accum.e_q*}]
set_multicycle_path 2 -setup -from [get_clocks fb] -to $dtc_arith
set_multicycle_path 1 -hold  -from [get_clocks fb] -to $dtc_arith
set_max_delay 2500 -from [get_clocks ref] -to $dtc_arith
# The crossings hold no hold relation between the two clocks
set_false_path -hold -from [get_clocks fb]  -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# The sign-off derates, 5 % early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
