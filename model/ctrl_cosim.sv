// ctrl and a behavioural fcnt as one d_cosim instance for the model bench. vlnggen reorders ports,
// so the wrapper has one input vector and one output vector, and d_cosim lists each vector's nodes
// MSB first.
//
// | in_bits | signal    | out_bits | signal   |
// |---------|-----------|----------|----------|
// | 0       | ref_clk   | 4:0      | band     |
// | 1       | rst_n     | 10:5     | icp      |
// | 2       | pe        | 11       | tap_en   |
// | 3       | vlo       | 13:12    | tap      |
// | 4       | vhi       | 16:14    | p        |
// | 5       | clk2      | 17       | cp_en    |
// | 6       | reg_we    | 18       | pfd_rst  |
// | 9:7     | reg_addr  | 19       | div_rstb |
// | 17:10   | reg_wdata | 20       | pd       |
// |         |           | 21       | lock     |
// |         |           | 22       | cal_done |
// |         |           | 23       | cal_err  |
// |         |           | 24       | fcnt_en  |
module ctrl_cosim (
    input  logic [17:0] in_bits,
    output logic [24:0] out_bits
);

    logic        ref_clk, rst_n, pe, vlo, vhi, clk2, reg_we;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata;
    assign {reg_wdata, reg_addr, reg_we, clk2, vhi, vlo, pe, rst_n, ref_clk} = in_bits;

    logic [13:0] cnt;
    logic [4:0]  band;
    logic [5:0]  icp;
    logic [1:0]  tap;
    logic [2:0]  p;
    logic        tap_en, cp_en, pfd_rst, div_rstb, pd, lock, cal_done, cal_err;
    logic        fcnt_en, fcnt_clr;

    ctrl u_ctrl (
        .ref_clk, .rst_n, .cnt, .vlo, .vhi, .pe,
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata(),
        .band, .icp, .tap_en, .tap, .p, .fcnt_en, .fcnt_clr, .cp_en, .pfd_rst, .div_rstb, .pd,
        .lock, .cal_done, .cal_err
    );

    fcnt u_fcnt (.clk(clk2), .en(fcnt_en), .clr(fcnt_clr), .cnt);

    assign out_bits = {fcnt_en, cal_err, cal_done, lock, pd, div_rstb, pfd_rst, cp_en, p, tap,
                       tap_en, icp, band};

endmodule
