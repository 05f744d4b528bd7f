// Binary band search by count, then the nearest band. Bits 4..0 are tried MSB first with vctrl on
// the 0.9 V tap, and a trial bit stays set while its count is at or above the target N/2 per
// reference cycle, so the search ends on the slowest band that is still fast enough. Bit 0's
// 128-cycle trial is that band or the next one; we count the other, keep the nearer of the pair,
// and move the pair by one band (once) when a short count has left it beside the target. above says
// that the chosen band's count is at or above the target, so the loop will lock above the 0.9 V
// tap; near says that the count is below the target by less than a quarter of the pair's step
// (count_low - count_high), so the loop will lock just below that tap. The trim counts at the 0.7
// and 1.1 V taps when near, else at the two taps on the lock's side (model/cal.py).
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [2:0]  p,
    input  logic        win_done,
    input  logic [13:0] win_count,
    output logic        win_req,
    output logic [1:0]  win_length,
    output logic [4:0]  band,
    output logic        done,
    output logic        found,
    output logic        above,
    output logic        near
);

    localparam logic [1:0] LEN_32 = 2'd0, LEN_128 = 2'd1;

    typedef enum logic [2:0] {IDLE, TRIAL, PAIR, CHECK, SHIFT_LO, SHIFT_HI, FINISH} state_t;
    state_t state;

    logic [4:0]  accepted;
    logic [2:0]  bit_index;
    logic [4:0]  low;
    logic [13:0] count_low, count_high;
    logic        shifted;
    logic        waiting;

    // targets: N/2 = 8 + p counts a reference cycle
    logic [13:0] goal_32, goal_128, goal;
    assign goal_32  = {5'd0, 1'b1, p, 5'd0};
    assign goal_128 = {3'd0, 1'b1, p, 7'd0};
    assign goal = (state == TRIAL && bit_index >= 3'd2) ? goal_32 : goal_128;

    logic [4:0] trial;
    assign trial = accepted | (5'd1 << bit_index);

    // the pair's slower band is the nearer (a tie keeps the faster band)
    logic slower_nearer;
    assign slower_nearer = goal_128 - count_high < count_low - goal_128;

    // below the target by less than a quarter of the pair's step: 4 (goal - count_high) < step
    // (read where count_low is at or above the target and count_high below it)
    logic [15:0] below4, pair_step;
    assign below4 = {goal_128 - count_high, 2'b00};
    assign pair_step = {2'b00, count_low - count_high};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            accepted <= '0;
            bit_index <= 3'd4;
            low <= '0;
            count_low <= '0;
            count_high <= '0;
            shifted <= 1'b0;
            waiting <= 1'b0;
            win_req <= 1'b0;
            win_length <= LEN_32;
            band <= 5'd16;
            done <= 1'b0;
            found <= 1'b0;
            above <= 1'b0;
            near <= 1'b0;
        end else begin
            win_req <= 1'b0;
            if (!run) begin
                state <= IDLE;
                waiting <= 1'b0;
                done <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        accepted <= '0;
                        bit_index <= 3'd4;
                        shifted <= 1'b0;
                        done <= 1'b0;
                        found <= 1'b0;
                        above <= 1'b0;
                        near <= 1'b0;
                        band <= 5'd16;
                        win_length <= LEN_32;
                        win_req <= 1'b1;
                        waiting <= 1'b1;
                        state <= TRIAL;
                    end

                    // trial bits, MSB first
                    TRIAL:
                        if (win_done && waiting) begin
                            if (win_count >= goal) accepted <= trial;
                            if (bit_index == 3'd0) begin
                                waiting <= 1'b0;
                                state <= PAIR;
                                if (win_count >= goal) begin
                                    low <= trial;
                                    count_low <= win_count;
                                end else begin
                                    low <= accepted;
                                    count_high <= win_count;
                                end
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                band <= (win_count >= goal ? trial : accepted) | (5'd1 << (bit_index - 3'd1));
                                win_length <= (bit_index - 3'd1 >= 3'd2) ? LEN_32 : LEN_128;
                                win_req <= 1'b1;
                            end
                        end

                    // count the other member of the pair (low, low + 1)
                    PAIR:
                        if (!waiting) begin
                            if (low == 5'd31) begin
                                band <= low;
                                state <= FINISH;
                            end else begin
                                band <= (band == low) ? low + 5'd1 : low;
                                win_length <= LEN_128;
                                win_req <= 1'b1;
                                waiting <= 1'b1;
                            end
                        end else if (win_done) begin
                            waiting <= 1'b0;
                            if (band == low) count_low <= win_count;
                            else count_high <= win_count;
                            state <= CHECK;
                        end

                    CHECK:
                        if (count_low < goal_128) begin
                            if (low == 5'd0 || shifted) begin
                                band <= low;
                                state <= FINISH;
                            end else begin
                                count_high <= count_low;
                                low <= low - 5'd1;
                                band <= low - 5'd1;
                                shifted <= 1'b1;
                                win_req <= 1'b1;
                                waiting <= 1'b1;
                                state <= SHIFT_LO;
                            end
                        end else if (count_high >= goal_128) begin
                            if (low == 5'd30 || shifted) begin
                                band <= low + 5'd1;
                                state <= FINISH;
                            end else begin
                                count_low <= count_high;
                                low <= low + 5'd1;
                                band <= low + 5'd2;
                                shifted <= 1'b1;
                                win_req <= 1'b1;
                                waiting <= 1'b1;
                                state <= SHIFT_HI;
                            end
                        end else begin
                            // the nearer of the pair; the faster one is at or above the target
                            band <= slower_nearer ? low + 5'd1 : low;
                            above <= !slower_nearer;
                            near <= slower_nearer && below4 < pair_step;
                            found <= 1'b1;
                            state <= FINISH;
                        end

                    SHIFT_LO:
                        if (win_done) begin
                            waiting <= 1'b0;
                            count_low <= win_count;
                            state <= CHECK;
                        end

                    SHIFT_HI:
                        if (win_done) begin
                            waiting <= 1'b0;
                            count_high <= win_count;
                            state <= CHECK;
                        end

                    FINISH: done <= 1'b1;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
