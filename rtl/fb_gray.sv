// fb_gray: a free-running Gray count of fb edges.

module fb_gray #(
    parameter int CW = 14    // count width: a 4096-cycle window at 800 MHz stays below 2^CW
) (
    input  logic          fb,      // divider output
    input  logic          rst_n,   // asynchronous reset, active low (fb domain)
    output logic [CW-1:0] gray     // count of fb edges, Gray code, straight from flops
);
    logic [CW-1:0] bin;
    logic [CW-1:0] nxt;
    assign nxt = bin + CW'(1);
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            bin  <= '0;
            gray <= '0;
        end else begin
            bin  <= nxt;
            gray <= nxt ^ (nxt >> 1);   // one bit changes an edge
        end
    end
endmodule
