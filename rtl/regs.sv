// Register block on the reference clock: writes take effect on the rising edge with reg_we high,
// reads are combinational from reg_addr. CTRL.cal_start, a DIV write and STATUS.lol_sticky's
// clear are one-cycle pulses to the sequencer. BAND and ICP hold the manual codes when written
// and read back the codes in use.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,

    output logic        enable,
    output logic        cal_start,
    output logic        manual,
    output logic        ld_en,
    output logic        auto_recal,
    output logic [2:0]  p,
    output logic        div_write,
    output logic [4:0]  band_manual,
    output logic [5:0]  icp_manual,
    output logic [7:0]  trim_k,

    input  logic        lol,
    input  logic [4:0]  band,
    input  logic [5:0]  icp,
    input  logic        lock,
    input  logic        cal_done,
    input  logic        cal_err,
    input  logic        vlo_s,
    input  logic        vhi_s,
    input  logic [13:0] count
);

    localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, BAND = 3'd2, ICP = 3'd3, STATUS = 3'd4,
                           COUNT_LO = 3'd5, COUNT_HI = 3'd6, TRIM_K = 3'd7;

    // TRIM_K from the exact crossover of model/loopmath.py at the design point (model/cal.py)
    localparam logic [7:0] TRIM_K_RESET = 8'd45;

    logic lol_sticky;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            cal_start <= 1'b0;
            manual <= 1'b0;
            ld_en <= 1'b1;
            auto_recal <= 1'b1;
            p <= 3'd4;
            div_write <= 1'b0;
            band_manual <= 5'd16;
            icp_manual <= 6'd14;
            trim_k <= TRIM_K_RESET;
            lol_sticky <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            div_write <= 1'b0;
            if (lol) lol_sticky <= 1'b1;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable <= reg_wdata[0];
                        cal_start <= reg_wdata[1];
                        manual <= reg_wdata[2];
                        ld_en <= reg_wdata[3];
                        auto_recal <= reg_wdata[4];
                    end
                    DIV: begin
                        p <= reg_wdata[2:0];
                        div_write <= 1'b1;
                    end
                    BAND: band_manual <= reg_wdata[4:0];
                    ICP: icp_manual <= reg_wdata[5:0];
                    STATUS: if (reg_wdata[3] && !lol) lol_sticky <= 1'b0;
                    TRIM_K: trim_k <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    logic [7:0] count_low, count_high;
    assign count_low = count[7:0];
    assign count_high = {2'd0, count[13:8]};

    always_comb begin
        case (reg_addr)
            CTRL:     reg_rdata = {3'd0, auto_recal, ld_en, manual, 1'b0, enable};
            DIV:      reg_rdata = {5'd0, p};
            BAND:     reg_rdata = {3'd0, band};
            ICP:      reg_rdata = {2'd0, icp};
            STATUS:   reg_rdata = {2'd0, vhi_s, vlo_s, lol_sticky, cal_err, cal_done, lock};
            COUNT_LO: reg_rdata = count_low;
            COUNT_HI: reg_rdata = count_high;
            default:  reg_rdata = trim_k;
        endcase
    end

endmodule
