// fb_sync: brings the Gray count of fb edges into the reference domain.

module fb_sync #(
    parameter int CW = 14
) (
    input  logic          clk,     // reference
    input  logic          rst_n,   // reset, reference domain
    input  logic [CW-1:0] gray,    // from fb_gray (fb domain)
    output logic [CW-1:0] count    // the same count, binary, two reference edges late
);
    logic [CW-1:0] s1, s2;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= '0;
            s2 <= '0;
        end else begin
            s1 <= gray;
            s2 <= s1;
        end
    end
    // Gray to binary: each bit is the XOR of the Gray bits at and above it
    always_comb begin
        count[CW-1] = s2[CW-1];
        for (int i = CW - 2; i >= 0; i--) count[i] = count[i+1] ^ s2[i];
    end
endmodule
