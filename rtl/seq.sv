// Start-up sequencer and recovery. From enable it lets the bias, oscillator and divider settle on
// the 0.9 V tap, runs the band search and the trim, parks vctrl back on the 0.9 V tap with the
// 2/3 chain held, and closes the loop by releasing div_rstb on a rising ref edge (the detector
// follows on the falling edge, in ctrl). In lock, vlo or vhi steps the band by one toward the
// centre, then both are ignored for a hold-off, and pe is kept out of the loss-of-lock count for
// the same time while the loop follows the step; loss of lock, an acquisition time-out or a count
// of zero recalibrates, at most three times, before cal_err.
module seq (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       cal_start,
    input  logic       div_write,
    input  logic       manual,
    input  logic       ld_en,
    input  logic       auto_recal,
    input  logic [4:0] band_manual,
    input  logic [5:0] icp_manual,

    input  logic       vlo_s,
    input  logic       vhi_s,
    input  logic       lock,
    input  logic       lol,

    input  logic       win_done,
    input  logic [13:0] win_count,
    input  logic       search_done,
    input  logic       search_found,
    input  logic [4:0] search_band,
    input  logic       trim_done,
    input  logic       trim_ok,
    input  logic [5:0] trim_code,
    input  logic [1:0] trim_tap,

    output logic       search_run,
    output logic       trim_run,
    output logic       lock_active,
    output logic       pe_mask,
    output logic       pd,
    output logic       cp_en,
    output logic       hold_pfd,
    output logic       div_rstb,
    output logic       tap_en,
    output logic [1:0] tap,
    output logic [4:0] band,
    output logic [5:0] icp,
    output logic       cal_done,
    output logic       cal_err
);

    // cold-start timeline, in reference cycles
    localparam logic [9:0] BIAS_CYCLES = 10'd50;
    localparam logic [9:0] TAP_SETTLE = 10'd30;
    localparam logic [9:0] TAPS_OFF = 10'd2;
    localparam logic [9:0] ACQ_TIMEOUT = 10'd1000;
    localparam logic [6:0] HOLDOFF = 7'd64;
    localparam logic [9:0] STABLE_LOCK = 10'd1023;
    localparam logic [1:0] MAX_TRIES = 2'd3;
    localparam logic [1:0] TAP_MID = 2'b00;

    typedef enum logic [3:0] {OFF, BIAS, SEARCH, TRIM, PARK, TAPOFF, ACQUIRE, LOCKED, ERR} state_t;
    state_t state, state_n;

    logic [9:0] timer, timer_n;
    logic [6:0] holdoff, holdoff_n;
    logic       stepped, stepped_n;
    logic [9:0] stable, stable_n;
    logic [1:0] tries, tries_n;
    logic [4:0] band_n;
    logic [5:0] icp_n;
    logic       cal_done_n, cal_err_n;
    logic       count_zero;

    assign count_zero = win_done && win_count == 14'd0;

    always_comb begin
        state_n = state;
        timer_n = (timer != 10'd0) ? timer - 10'd1 : timer;
        holdoff_n = holdoff;
        stepped_n = stepped;
        stable_n = stable;
        tries_n = tries;
        band_n = band;
        icp_n = icp;
        cal_done_n = cal_done;
        cal_err_n = cal_err;

        if (!enable) begin
            state_n = OFF;
            cal_done_n = 1'b0;
            cal_err_n = 1'b0;
        end else if (state == OFF || cal_start || div_write) begin
            state_n = BIAS;
            timer_n = BIAS_CYCLES - 10'd1;
            tries_n = '0;
            cal_done_n = 1'b0;
            cal_err_n = 1'b0;
        end else begin
            case (state)
                BIAS:
                    if (timer == 10'd0) begin
                        if (manual) begin
                            band_n = band_manual;
                            icp_n = icp_manual;
                            state_n = PARK;
                            timer_n = TAP_SETTLE - 10'd1;
                        end else state_n = SEARCH;
                    end

                SEARCH:
                    if (count_zero) state_n = BIAS;
                    else if (search_done) begin
                        band_n = search_band;
                        if (search_found) state_n = TRIM;
                        else state_n = ERR;
                    end

                TRIM:
                    if (count_zero) state_n = BIAS;
                    else if (trim_done) begin
                        icp_n = trim_code;
                        if (trim_ok) begin
                            cal_done_n = 1'b1;
                            state_n = PARK;
                            timer_n = TAP_SETTLE - 10'd1;
                        end else state_n = ERR;
                    end

                // 0.9 V tap with the 2/3 chain held, then the taps off, then the release
                PARK:
                    if (timer == 10'd0) begin
                        state_n = TAPOFF;
                        timer_n = TAPS_OFF - 10'd1;
                    end

                TAPOFF:
                    if (timer == 10'd0) begin
                        state_n = ACQUIRE;
                        timer_n = ACQ_TIMEOUT - 10'd1;
                    end

                ACQUIRE:
                    if (lock) begin
                        state_n = LOCKED;
                        holdoff_n = HOLDOFF - 7'd1;
                        stable_n = '0;
                    end else if (ld_en && timer == 10'd0) begin
                        if (auto_recal) state_n = BIAS;
                        else state_n = ERR;
                    end

                LOCKED:
                    if (lol) begin
                        if (auto_recal) state_n = BIAS;
                        else begin
                            state_n = ACQUIRE;
                            timer_n = ACQ_TIMEOUT - 10'd1;
                        end
                    end else begin
                        if (holdoff != 7'd0) holdoff_n = holdoff - 7'd1;
                        else if (vlo_s && band != 5'd0) begin
                            band_n = band - 5'd1;
                            holdoff_n = HOLDOFF - 7'd1;
                            stepped_n = 1'b1;
                        end else if (vhi_s && band != 5'd31) begin
                            band_n = band + 5'd1;
                            holdoff_n = HOLDOFF - 7'd1;
                            stepped_n = 1'b1;
                        end
                        if (stable != STABLE_LOCK) stable_n = stable + 10'd1;
                        else tries_n = '0;
                    end

                ERR: ;

                default: state_n = ERR;
            endcase

            // a recalibration: counted, and the fourth in a row ends in cal_err
            if (state_n == BIAS && state != BIAS) begin
                if (tries == MAX_TRIES) begin
                    state_n = ERR;
                end else begin
                    tries_n = tries + 2'd1;
                    timer_n = BIAS_CYCLES - 10'd1;
                    cal_done_n = 1'b0;
                end
            end
            if (state_n == ERR) cal_err_n = 1'b1;
        end

        // A band step is a frequency step of about 0.8 %, and pe can be set for several cycles
        // while the loop follows it, so pe is masked from loss of lock until the hold-off ends.
        if (state_n != LOCKED || holdoff_n == 7'd0) stepped_n = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            holdoff <= '0;
            stepped <= 1'b0;
            stable <= '0;
            tries <= '0;
            band <= 5'd16;
            icp <= 6'd14;
            cal_done <= 1'b0;
            cal_err <= 1'b0;
            search_run <= 1'b0;
            trim_run <= 1'b0;
            lock_active <= 1'b0;
            pe_mask <= 1'b0;
            pd <= 1'b1;
            cp_en <= 1'b0;
            hold_pfd <= 1'b1;
            div_rstb <= 1'b0;
            tap_en <= 1'b0;
            tap <= TAP_MID;
        end else begin
            state <= state_n;
            timer <= timer_n;
            holdoff <= holdoff_n;
            stepped <= stepped_n;
            stable <= stable_n;
            tries <= tries_n;
            icp <= icp_n;
            cal_done <= cal_done_n;
            cal_err <= cal_err_n;

            // outputs registered from the next state, so none glitches
            band <= (state_n == SEARCH) ? search_band : band_n;
            search_run <= state_n == SEARCH;
            trim_run <= state_n == TRIM;
            lock_active <= ld_en && (state_n == ACQUIRE || state_n == LOCKED);
            pe_mask <= stepped_n;
            pd <= state_n == OFF;
            cp_en <= state_n != OFF;
            hold_pfd <= !(state_n == ACQUIRE || state_n == LOCKED);
            div_rstb <= state_n == BIAS || state_n == SEARCH || state_n == TRIM ||
                        state_n == ACQUIRE || state_n == LOCKED;
            tap_en <= state_n == BIAS || state_n == SEARCH || state_n == TRIM ||
                      state_n == PARK || state_n == ERR;
            tap <= (state_n == TRIM) ? trim_tap : TAP_MID;
        end
    end

endmodule
