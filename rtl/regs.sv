// regs: the register block, which refuses a write that would misuse the loop.

module regs (
    input  logic        clk,         // reference
    input  logic        rst_n,       // reset, reference domain
    input  logic        we,
    input  logic [4:0]  addr,
    input  logic [31:0] wdata,
    output logic [31:0] rdata,
    // configuration
    output logic [1:0]  mode,
    output logic        auto_relock,
    output logic [3:0]  pint,
    output logic [19:0] frac,
    output logic [3:0]  mu_start,
    output logic [3:0]  mu_end,
    output logic [3:0]  gear_log,
    output logic [3:0]  hp_sh,
    output logic [9:0]  kt,          // gain-step target K (acquisition code)
    output logic [9:0]  kt_trk,      // gain-step target K_t (tracking code)
    output logic [6:0]  lock_m,      // lock rule: in-window cycles a block needs to qualify
    output logic [6:0]  lock_l,      // lock rule: a locked block below this loses lock
    output logic [3:0]  settle_log,
    output logic [7:0]  tol,
    output logic [15:0] bias_wait,
    // write strobes to the blocks that own the value
    output logic        restart,     // an accepted CTRL or CHAN write
    output logic        loop_wr,
    output logic        g_wr,
    output logic        tbl_wr,
    // state read back
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        loss,        // one cycle: lock lost
    input  logic        cal_err,
    input  logic [3:0]  band,
    input  logic [7:0]  icp,         // pump code in use
    input  logic [7:0]  code_a,      // acquisition code of the pair in effect
    input  logic [7:0]  code_t,      // tracking code of the pair in effect
    input  logic [15:0] g,
    input  logic [15:0] tbl_rdata,   // pump-table entry addr[3:0]: {tracking, acquisition}
    output logic        error
);
    // Address map (32-bit data; the datasheet, section Register map, gives it in full):
    //   0x00 CTRL    [1:0] mode (0 integer, 1 fractional, 2 calibration-frozen), [2] auto_relock
    //   0x01 CHAN    [19:0] fraction, [27:24] P
    //   0x02 LOOP    [3:0] band, [15:8] acquisition code, [23:16] tracking code (written only
    //                in calibration-frozen mode), [31:24] pump code in use (read only)
    //   0x03 G       [15:0] DTC gain g, 8.8 codes per modulus step
    //   0x04 MU      [3:0] mu_start, [7:4] mu_end, [11:8] gear_log, [15:12] hp_shift
    //   0x05 CAL     [9:0] K, [15:12] settle_log, [23:16] tol
    //   0x06 BIASW   [15:0] bias wait, reference cycles
    //   0x07 STATUS  [3:0] state, [4] lock, [5] loss of lock (sticky), [6] error (sticky),
    //                [7] calibration error; writing 1 to bit 5 or 6 clears it
    //   0x08 CALT    [9:0] K_t, the gain step's target for the tracking code
    //   0x09 LOCKR   [6:0] M, [14:8] L: a block of 64 cycles qualifies with at least M cycles
    //                in the lock window; a locked block with fewer than L loses lock
    //   0x10-0x1F    pump table entry of band 0-15, [7:0] acquisition code, [15:8] tracking code
    // Refused (error set, nothing changed): mode 3; P outside 8...12; P = 12 with a non-zero
    // fraction; LOOP outside calibration-frozen mode; mu_start above mu_end; K = 0; K_t = 0;
    // M = 0 or above 64; L above M; any other address.
    localparam logic [4:0] A_CTRL = 5'h00, A_CHAN = 5'h01, A_LOOP = 5'h02, A_G = 5'h03,
                           A_MU = 5'h04, A_CAL = 5'h05, A_BIASW = 5'h06, A_STATUS = 5'h07,
                           A_CALT = 5'h08, A_LOCKR = 5'h09;
    // K_t: one constant for all corners from the model's loop in lock (the design notes, loop
    // model, two pump codes); M: the least M with no two-block flag while the error exceeds
    // 20 ps in the model's seeded acquisitions; L = 0: no L >= 1 keeps to one false loss a day
    // over the locked block histograms, so lock is lost on the fb count alone
    localparam logic [9:0] KT_TRK_RESET = 10'd88;
    localparam logic [6:0] LOCK_M_RESET = 7'd36;
    localparam logic [6:0] LOCK_L_RESET = 7'd0;

    logic loss_q;      // sticky loss of lock
    logic err_q;       // sticky error
    logic cal_err_q;   // cal_err a cycle ago
    logic refuse;
    logic is_tbl;

    assign is_tbl = addr[4];
    logic unused;
    assign unused = ^wdata[31:28];

    always_comb begin
        refuse = 1'b0;
        if (we) begin
            if (is_tbl) begin
                refuse = 1'b0;
            end else begin
                case (addr)
                    A_CTRL:   refuse = (wdata[1:0] == 2'd3);
                    A_CHAN:   refuse = (wdata[27:24] < 4'd8) || (wdata[27:24] > 4'd12) ||
                                       (wdata[27:24] == 4'd12 && wdata[19:0] != 20'd0);
                    A_LOOP:   refuse = (mode != 2'd2);
                    A_G, A_BIASW, A_STATUS: refuse = 1'b0;
                    A_MU:     refuse = (wdata[3:0] > wdata[7:4]);
                    A_CAL:    refuse = (wdata[9:0] == 10'd0);
                    A_CALT:   refuse = (wdata[9:0] == 10'd0);
                    A_LOCKR:  refuse = (wdata[6:0] == 7'd0) || (wdata[6:0] > 7'd64) ||
                                       (wdata[14:8] > wdata[6:0]);
                    default:  refuse = 1'b1;
                endcase
            end
        end
    end

    assign restart = we && !refuse && !is_tbl && (addr == A_CTRL || addr == A_CHAN);
    assign loop_wr = we && !refuse && !is_tbl && addr == A_LOOP;
    assign g_wr    = we && !refuse && !is_tbl && addr == A_G;
    assign tbl_wr  = we && is_tbl;
    assign error   = err_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= 2'd1;
            auto_relock <= 1'b1;
            pint        <= 4'd8;
            frac        <= '0;
            mu_start    <= 4'd0;
            mu_end      <= 4'd8;
            gear_log    <= 4'd7;
            hp_sh       <= 4'd5;
            kt          <= 10'd167;
            kt_trk      <= KT_TRK_RESET;
            lock_m      <= LOCK_M_RESET;
            lock_l      <= LOCK_L_RESET;
            settle_log  <= 4'd8;
            tol         <= 8'd64;
            bias_wait   <= 16'd1024;
            loss_q      <= 1'b0;
            err_q       <= 1'b0;
            cal_err_q   <= 1'b0;
        end else begin
            cal_err_q <= cal_err;
            if (we && !refuse && !is_tbl) begin
                case (addr)
                    A_CTRL: begin
                        mode        <= wdata[1:0];
                        auto_relock <= wdata[2];
                    end
                    A_CHAN: begin
                        pint <= wdata[27:24];
                        frac <= wdata[19:0];
                    end
                    A_MU: begin
                        mu_start <= wdata[3:0];
                        mu_end   <= wdata[7:4];
                        gear_log <= wdata[11:8];
                        hp_sh    <= wdata[15:12];
                    end
                    A_CAL: begin
                        kt         <= wdata[9:0];
                        settle_log <= wdata[15:12];
                        tol        <= wdata[23:16];
                    end
                    A_BIASW: bias_wait <= wdata[15:0];
                    A_CALT:  kt_trk    <= wdata[9:0];
                    A_LOCKR: begin
                        lock_m <= wdata[6:0];
                        lock_l <= wdata[14:8];
                    end
                    default: ;   // LOOP, G: the owning block takes them; STATUS: below
                endcase
            end
            // sticky bits: set by their event, cleared by writing 1 (the event wins)
            if (loss)                                               loss_q <= 1'b1;
            else if (we && !is_tbl && addr == A_STATUS && wdata[5]) loss_q <= 1'b0;
            if (refuse || (cal_err && !cal_err_q))                  err_q  <= 1'b1;
            else if (we && !is_tbl && addr == A_STATUS && wdata[6]) err_q  <= 1'b0;
        end
    end

    always_comb begin
        rdata = '0;
        if (is_tbl) begin
            rdata[15:0] = tbl_rdata;
        end else begin
            case (addr)
                A_CTRL:   rdata[2:0]  = {auto_relock, mode};
                A_CHAN:   rdata       = {4'd0, pint, 4'd0, frac};
                A_LOOP:   rdata       = {icp, code_t, code_a, 4'd0, band};
                A_G:      rdata[15:0] = g;
                A_MU:     rdata[15:0] = {hp_sh, gear_log, mu_end, mu_start};
                A_CAL:    rdata[23:0] = {tol, settle_log, 2'd0, kt};
                A_BIASW:  rdata[15:0] = bias_wait;
                A_STATUS: rdata[7:0]  = {cal_err, err_q, loss_q, lock, state};
                A_CALT:   rdata[9:0]  = kt_trk;
                A_LOCKR:  rdata[14:0] = {lock_l, 1'b0, lock_m};
                default:  rdata = '0;
            endcase
        end
    end
endmodule
