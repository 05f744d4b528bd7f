// Lock and loss-of-lock detection from the detector's pe alone (synchronised). Lock is declared
// after 64 consecutive reference cycles with pe clear; once locked, pe in 4 of the last 16 cycles
// drops lock and gives a one-cycle lol pulse. Nothing is held while the loop is open, and pe is
// not counted while mask is high (the loop following a band step).
module lock_det (
    input  logic clk,
    input  logic rst_n,
    input  logic active,
    input  logic pe_s,
    input  logic mask,
    output logic lock,
    output logic lol
);

    localparam logic [6:0] LOCK_CYCLES = 7'd64;
    localparam logic [4:0] LOL_COUNT = 5'd4;

    logic [6:0]  clear_run;
    logic [14:0] history;
    logic [15:0] window;
    logic [4:0]  history_ones;
    logic        lol_hit;

    assign window = {history, pe_s && !mask};

    // pe_s comes from the falling edge, half a period before it is used, so the registered
    // history is counted on its own and pe_s only tips a count of LOL_COUNT - 1
    always_comb begin
        history_ones = '0;
        for (int i = 1; i < 16; i++) history_ones = history_ones + {4'd0, window[i]};
    end
    assign lol_hit = history_ones >= LOL_COUNT || (window[0] && history_ones == LOL_COUNT - 5'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            lol <= 1'b0;
            clear_run <= '0;
            history <= '0;
        end else begin
            lol <= 1'b0;
            if (!active) begin
                lock <= 1'b0;
                clear_run <= '0;
                history <= '0;
            end else if (!lock) begin
                history <= '0;
                if (pe_s) clear_run <= '0;
                else if (clear_run == LOCK_CYCLES - 7'd1) begin
                    lock <= 1'b1;
                    clear_run <= '0;
                end else clear_run <= clear_run + 7'd1;
            end else if (lol_hit) begin
                lock <= 1'b0;
                lol <= 1'b1;
                history <= '0;
            end else history <= window[14:0];
        end
    end

endmodule
