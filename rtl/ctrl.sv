// LAZOR control logic, clocked by the reference: start-up sequencer, band search, trim, lock
// detection and registers. pe, vlo and vhi come from the analog side asynchronously and pass two
// flip-flops on the falling ref edge, so the detector's pe, which changes on that edge too, is
// read away from it. rst_n is asserted asynchronously and released on a rising ref edge.
module ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [13:0] cnt,
    input  logic        vlo,
    input  logic        vhi,
    input  logic        pe,

    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,

    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic        tap_en,
    output logic [1:0]  tap,
    output logic [2:0]  p,
    output logic        fcnt_en,
    output logic        fcnt_clr,
    output logic        cp_en,
    output logic        pfd_rst,
    output logic        div_rstb,
    output logic        pd,
    output logic        lock,
    output logic        cal_done,
    output logic        cal_err
);

    // reset: asserted at once, released on a rising edge
    logic reset_meta, reset_n;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) {reset_n, reset_meta} <= 2'b00;
        else {reset_n, reset_meta} <= {reset_meta, 1'b1};
    end

    // analog flags, two flip-flops on the falling edge
    logic [2:0] flags_meta, flags_s;
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            flags_meta <= '0;
            flags_s <= '0;
        end else begin
            flags_meta <= {pe, vhi, vlo};
            flags_s <= flags_meta;
        end
    end

    logic pe_s, vhi_s, vlo_s;
    assign {pe_s, vhi_s, vlo_s} = flags_s;

    // vlo and vhi once more on the rising edge, since the sequencer's band step logic does not
    // fit in the half period after the falling edge at the slow corner
    logic vhi_r, vlo_r;
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) {vhi_r, vlo_r} <= 2'b00;
        else {vhi_r, vlo_r} <= {vhi_s, vlo_s};
    end

    // registers
    logic       enable, cal_start, manual, ld_en, auto_recal, div_write;
    logic [4:0] band_manual;
    logic [5:0] icp_manual;
    logic [7:0] trim_k;
    logic       lol;
    logic [13:0] win_count;

    regs u_regs (
        .clk(ref_clk), .rst_n(reset_n),
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .enable, .cal_start, .manual, .ld_en, .auto_recal, .p, .div_write,
        .band_manual, .icp_manual, .trim_k,
        .lol, .band, .icp, .lock, .cal_done, .cal_err, .vlo_s, .vhi_s, .count(win_count)
    );

    // count windows, shared by the search and the trim
    logic       search_run, trim_run, win_done;
    logic       search_req, trim_req;
    logic [1:0] search_length;
    fcnt_window u_window (
        .clk(ref_clk), .rst_n(reset_n),
        .run(search_run || trim_run),
        .req(search_req || trim_req),
        .length(trim_run ? 2'd2 : search_length),
        .cnt, .fcnt_en, .fcnt_clr, .done(win_done), .count(win_count)
    );

    logic       search_done, search_found, search_above, search_near;
    logic [4:0] search_band;
    band_search u_search (
        .clk(ref_clk), .rst_n(reset_n), .run(search_run), .p,
        .win_done, .win_count, .win_req(search_req), .win_length(search_length),
        .band(search_band), .done(search_done), .found(search_found), .above(search_above),
        .near(search_near)
    );

    logic       trim_done, trim_ok;
    logic [5:0] trim_code;
    logic [1:0] trim_tap;
    trim u_trim (
        .clk(ref_clk), .rst_n(reset_n), .run(trim_run), .p, .trim_k, .above(search_above),
        .near(search_near),
        .win_done, .win_count, .win_req(trim_req), .tap(trim_tap),
        .done(trim_done), .ok(trim_ok), .code(trim_code)
    );

    logic lock_active, pe_mask;
    lock_det u_lock (
        .clk(ref_clk), .rst_n(reset_n), .active(lock_active), .pe_s, .mask(pe_mask), .lock, .lol
    );

    logic hold_pfd;
    seq u_seq (
        .clk(ref_clk), .rst_n(reset_n),
        .enable, .cal_start, .div_write, .manual, .ld_en, .auto_recal, .band_manual, .icp_manual,
        .vlo_s(vlo_r), .vhi_s(vhi_r), .lock, .lol,
        .win_done, .win_count, .search_done, .search_found, .search_band,
        .trim_done, .trim_ok, .trim_code, .trim_tap,
        .search_run, .trim_run, .lock_active, .pe_mask, .pd, .cp_en, .hold_pfd, .div_rstb, .tap_en, .tap,
        .band, .icp, .cal_done, .cal_err
    );

    // The detector is held at once and released on the falling edge after div_rstb rises, so
    // its first comparison is the divider's delay after a ref edge (R9, R13).
    logic hold_pfd_fall;
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) hold_pfd_fall <= 1'b1;
        else hold_pfd_fall <= hold_pfd;
    end
    assign pfd_rst = hold_pfd || hold_pfd_fall;

endmodule
