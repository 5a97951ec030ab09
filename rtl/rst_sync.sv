// rst_sync: asynchronous assertion, synchronous release of a reset.

module rst_sync (
    input  logic clk,        // the domain's clock
    input  logic rst_n,      // asynchronous reset, active low
    output logic rst_n_sync  // reset for the domain: asserted at once, released after two edges
);
    logic q1;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q1         <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            q1         <= 1'b1;
            rst_n_sync <= q1;
        end
    end
endmodule
