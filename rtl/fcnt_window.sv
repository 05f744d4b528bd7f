// One frequency count through fcnt: clear, let the band or tap settle, count the /2 clock for a
// window of reference cycles, wait for the ripple counter to come to rest, then take its value.
// The search uses 32- and 128-cycle windows after 20 cycles of settling; the trim uses 512-cycle
// windows after 30, the time a tap needs to bring vctrl and c1top within 1 mV.
module fcnt_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        req,
    input  logic [1:0]  length,
    input  logic [13:0] cnt,
    output logic        fcnt_en,
    output logic        fcnt_clr,
    output logic        done,
    output logic [13:0] count
);

    localparam logic [1:0] LEN_32 = 2'd0, LEN_128 = 2'd1;

    typedef enum logic [2:0] {IDLE, CLEAR, SETTLE, COUNT, HOLD} state_t;
    state_t state;
    logic [9:0] timer;
    logic [9:0] window;
    logic [9:0] settle;

    always_comb begin
        case (length)
            LEN_32:  window = 10'd32;
            LEN_128: window = 10'd128;
            default: window = 10'd512;
        endcase
        settle = (length == LEN_32 || length == LEN_128) ? 10'd16 : 10'd26;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            fcnt_en <= 1'b0;
            fcnt_clr <= 1'b1;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                state <= IDLE;
                fcnt_en <= 1'b0;
                fcnt_clr <= 1'b1;
            end else begin
                case (state)
                    IDLE:
                        if (req) begin
                            state <= CLEAR;
                            timer <= 10'd1;
                            fcnt_clr <= 1'b1;
                        end
                    CLEAR:
                        if (timer == 10'd0) begin
                            state <= SETTLE;
                            timer <= settle - 10'd1;
                            fcnt_clr <= 1'b0;
                        end else timer <= timer - 10'd1;
                    SETTLE:
                        if (timer == 10'd0) begin
                            state <= COUNT;
                            timer <= window - 10'd1;
                            fcnt_en <= 1'b1;
                        end else timer <= timer - 10'd1;
                    COUNT:
                        if (timer == 10'd0) begin
                            state <= HOLD;
                            timer <= 10'd1;
                            fcnt_en <= 1'b0;
                        end else timer <= timer - 10'd1;
                    HOLD:
                        // the ripple counter settles within a cycle; read it on the second
                        if (timer == 10'd0) begin
                            state <= IDLE;
                            count <= cnt;
                            done <= 1'b1;
                        end else timer <= timer - 10'd1;
                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
