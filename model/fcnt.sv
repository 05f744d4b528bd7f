// Behavioural stand-in for the fcnt cell (cells/fcnt.sch), for the model bench's d_cosim instance
module fcnt (
    input  logic        clk,
    input  logic        en,
    input  logic        clr,
    output logic [13:0] cnt
);

    // enable retimed on the falling clk edge, so counting starts and stops on whole clk pulses
    logic en_s;
    always_ff @(negedge clk) en_s <= en;

    // clr clears all 14 bits at once and holds them while it is high
    always_ff @(posedge clk or posedge clr) begin
        if (clr) cnt <= '0;
        else if (en_s) cnt <= cnt + 14'd1;
    end

endmodule
