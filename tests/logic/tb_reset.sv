// tb_reset: no unknown output of the logic during or after reset.

`timescale 1ps/1fs

module tb_reset;
    // Reset falls before any clock edge; then both clocks run (fb unrelated to ref) and every
    // input is driven to a known level. The outputs are checked while reset is held (fb stopped,
    // then running), after its release, on every register address, and against their reset
    // values. Prints "reset_failures = N".
    logic        ref_clk = 1'b0, fb = 1'b0, rst_n = 1'b1;
    logic        early = 1'b0, fired = 1'b0, outwin = 1'b0;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = 5'h07;
    logic [31:0] reg_wdata = 32'd0;
    logic [31:0] reg_rdata;
    logic [2:0]  p;
    logic [7:0]  dtc, icp;
    logic [3:0]  band;
    logic        hold, kmid, kstep, lock, error;
    bit          fb_run = 1'b0;
    int          fails = 0;
    int          checks = 0;

    synth_logic dut (
        .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n), .early(early), .fired(fired),
        .outwin(outwin), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .p(p), .dtc(dtc), .band(band), .icp(icp), .hold(hold),
        .kmid(kmid), .kstep(kstep), .lock(lock), .error(error)
    );

    always #1600 ref_clk = ~ref_clk;
    always #1517 if (fb_run) fb = ~fb;

    task automatic known(input string when);
        checks++;
        if ($isunknown(reg_rdata) || $isunknown(p) || $isunknown(dtc) || $isunknown(band) ||
            $isunknown(icp) || $isunknown({hold, kmid, kstep, lock, error})) begin
            fails++;
            $display("FAIL %s: unknown output: rdata=%h p=%b dtc=%b band=%b icp=%b hold=%b kmid=%b kstep=%b lock=%b error=%b",
                     when, reg_rdata, p, dtc, band, icp, hold, kmid, kstep, lock, error);
        end
    endtask

    task automatic values(input string when, input logic [7:0] dtc_exp);
        checks++;
        if (!(hold === 1'b1 && kmid === 1'b1 && kstep === 1'b0 && lock === 1'b0 &&
              error === 1'b0 && band === 4'd8 && icp === 8'd64 && p === 3'd0 && dtc === dtc_exp)) begin
            fails++;
            $display("FAIL %s: not the reset values: p=%0d dtc=%0d band=%0d icp=%0d hold=%b kmid=%b kstep=%b lock=%b error=%b",
                     when, p, dtc, band, icp, hold, kmid, kstep, lock, error);
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #1;
        known("reset applied, no clock edge yet");
        values("reset applied, no clock edge yet", 8'd0);
        #20000;
        known("reset held, ref running, fb stopped");
        values("reset held, ref running, fb stopped", 8'd0);
        fb_run = 1'b1;
        #20000;
        known("reset held, both clocks");
        rst_n = 1'b1;
        for (int k = 0; k < 40; k++) begin
            #3200;
            known($sformatf("after release, reference cycle %0d", k));
        end
        values("40 cycles after release", 8'd144);   // g after reset, r = 0
        // every register address reads known
        for (int a = 0; a < 32; a++) begin
            @(negedge ref_clk);
            reg_addr = 5'(a);
            #1;
            known($sformatf("read of address %0d", a));
        end
        // a reset in the middle of a cycle, fb stopped
        fb_run = 1'b0;
        #1000;
        rst_n = 1'b0;
        #1;
        known("asynchronous reset with fb stopped");
        values("asynchronous reset with fb stopped", 8'd0);
        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", fails);
        $finish;
    end
endmodule
