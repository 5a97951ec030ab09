// fb_meas: counts fb edges over a window of reference cycles after a settle wait.

module fb_meas #(
    parameter int CW = 14
) (
    input  logic          clk,      // reference
    input  logic          rst_n,    // reset, reference domain
    input  logic          clear,    // abandons a measurement in progress
    input  logic          start,    // starts one: settle wait, then the window
    input  logic [15:0]   settle,   // settle wait, reference cycles
    input  logic [12:0]   len,      // window, reference cycles (at least 1)
    input  logic [CW-1:0] fbcnt,    // count of fb edges, binary, reference domain
    output logic          done,     // one cycle: count is valid
    output logic [CW-1:0] count     // fb edges in the window
);
    typedef enum logic [1:0] {M_IDLE, M_SETTLE, M_COUNT} mstate_t;
    mstate_t       st;
    logic [15:0]   n;
    logic [CW-1:0] c0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st    <= M_IDLE;
            n     <= '0;
            c0    <= '0;
            done  <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                st <= M_IDLE;
            end else begin
                case (st)
                    M_IDLE: if (start) begin
                        n  <= settle;
                        st <= M_SETTLE;
                    end
                    M_SETTLE: if (n == 16'd0) begin
                        c0 <= fbcnt;
                        n  <= 16'(len) - 16'd1;
                        st <= M_COUNT;
                    end else begin
                        n <= n - 16'd1;
                    end
                    default: if (n == 16'd0) begin   // M_COUNT: len cycles after c0
                        count <= fbcnt - c0;
                        done  <= 1'b1;
                        st    <= M_IDLE;
                    end else begin
                        n <= n - 16'd1;
                    end
                endcase
            end
        end
    end
endmodule
