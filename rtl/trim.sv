// Bandwidth trim. With the band chosen, fcnt counts 512 reference cycles at two taps around where
// the loop will lock: 0.7 and 1.1 V when the search says that the lock is just below the 0.9 V
// tap (near), else the two on its side (above: 0.9 and 1.1 V; below: 0.7 and 0.9 V). Their
// difference dcount is proportional to |K_vco| there. The pump code is then round(TRIM_K N /
// (2 dcount)) for a side pair and round(TRIM_K N / dcount) for the pair over both steps, clamped
// to 1..63, so that I_cp K_vco / N holds (TRIM_K is the product over both tap steps); a dcount of
// zero or less, or a code that had to be clamped, is reported as out of range (cal_err).
module trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [2:0]  p,
    input  logic [7:0]  trim_k,
    input  logic        above,
    input  logic        near,
    input  logic        win_done,
    input  logic [13:0] win_count,
    output logic        win_req,
    output logic [1:0]  tap,
    output logic        done,
    output logic        ok,
    output logic [5:0]  code
);

    localparam logic [1:0] TAP_MID = 2'b00, TAP_LOW = 2'b01, TAP_HIGH = 2'b10;

    typedef enum logic [2:0] {IDLE, LOWER, UPPER, DIVIDE, CLAMP, FINISH} state_t;
    state_t state;

    logic [13:0] count_lower;
    logic [14:0] dcount;
    logic [15:0] numerator, denominator, quotient;
    logic [15:0] remainder;
    logic [16:0] shifted;
    logic [3:0]  step;

    assign dcount = {1'b0, count_lower} - {1'b0, win_count};
    assign shifted = {remainder, numerator[step]};

    // 2 TRIM_K N = 4 TRIM_K (8 + p), twice that over both tap steps (at most 30600)
    logic [15:0] twice_kn, span_kn;
    assign twice_kn = {4'd0, trim_k, 2'b00} * {12'd0, 1'b1, p};
    assign span_kn = near ? {twice_kn[14:0], 1'b0} : twice_kn;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count_lower <= '0;
            numerator <= '0;
            denominator <= '0;
            quotient <= '0;
            remainder <= '0;
            step <= '0;
            win_req <= 1'b0;
            tap <= TAP_MID;
            done <= 1'b0;
            ok <= 1'b0;
            code <= 6'd14;
        end else begin
            win_req <= 1'b0;
            if (!run) begin
                state <= IDLE;
                done <= 1'b0;
                tap <= TAP_MID;
            end else begin
                case (state)
                    IDLE: begin
                        done <= 1'b0;
                        ok <= 1'b0;
                        tap <= (above && !near) ? TAP_MID : TAP_LOW;
                        win_req <= 1'b1;
                        state <= LOWER;
                    end

                    LOWER:
                        if (win_done) begin
                            count_lower <= win_count;
                            tap <= (above || near) ? TAP_HIGH : TAP_MID;
                            win_req <= 1'b1;
                            state <= UPPER;
                        end

                    UPPER:
                        if (win_done) begin
                            tap <= TAP_MID;
                            if (dcount[14] || dcount == 15'd0) begin
                                code <= 6'd63;
                                ok <= 1'b0;
                                state <= FINISH;
                            end else begin
                                // round half up: (2 K N steps + 2 d) / (4 d)
                                numerator <= span_kn + {dcount, 1'b0};
                                denominator <= {dcount[13:0], 2'b00};
                                quotient <= '0;
                                remainder <= '0;
                                step <= 4'd15;
                                state <= DIVIDE;
                            end
                        end

                    // restoring division, one quotient bit a cycle
                    DIVIDE: begin
                        if (shifted >= {1'b0, denominator}) begin
                            remainder <= 16'(shifted - {1'b0, denominator});
                            quotient[step] <= 1'b1;
                        end else remainder <= shifted[15:0];
                        if (step == 4'd0) state <= CLAMP;
                        else step <= step - 4'd1;
                    end

                    CLAMP: begin
                        if (quotient == 16'd0) code <= 6'd1;
                        else if (quotient > 16'd63) code <= 6'd63;
                        else code <= quotient[5:0];
                        ok <= (quotient != 16'd0) && (quotient <= 16'd63);
                        state <= FINISH;
                    end

                    FINISH: done <= 1'b1;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
