// dtc_sync: retimes the DTC code from the fb domain into the reference domain.
//
// The accumulator (rtl/accum.sv) updates dtc on fb's rising edge. The DTC (analog/dtc.sp)
// tolerates a code change only between ref_d's rising edge and the recharge of its ramp
// node, which follows ref's falling edge: a change during the ramp moves that edge by up to
// -540 ps, and one while the ramp node waits high by up to +233 ps (the design notes, DTC).
// Loading the code on ref's falling edge puts every change in that window. In lock the
// accumulator's new code (fb + ~0.2 ns, fb within ps of ref_d, ref_d at most ~0.75 ns after
// ref rises for the codes in use) is settled well before ref falls (1.6 ns after it rises),
// so the code still meets the ref edge its carry moves. During acquisition a late fb makes
// the code wait one more reference cycle, which only slows the first cycles.
//
// The two clocks are related (fb is locked to ref); the bus is sampled ~0.8 ns or more after
// it changes in lock. Before lock the sample may land on a change: the flops then take old or
// new bits for one cycle, which is one wrong DTC delay during acquisition, not a failure.

module dtc_sync (
    input  logic       ref_clk,   // the reference (undelayed), sampled on its falling edge
    input  logic       rst_n,     // asynchronous reset, active low
    input  logic [7:0] dtc_fb,    // code from the accumulator, fb domain
    output logic [7:0] dtc        // code to the DTC, reference domain
);
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) dtc <= 8'd0;
        else        dtc <= dtc_fb;
    end
endmodule
