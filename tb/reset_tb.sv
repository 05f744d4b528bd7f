// Reset test (Icarus): every output of ctrl must be 0 or 1 once rst_n is low, with the registers
// started unknown, with the clock stopped and with the analog inputs unknown, and stay so after
// the release while the sequencer runs. Prints reset_failures = N.
`timescale 1ns / 1ps
module reset_tb;

    logic        ref_clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic [13:0] cnt;
    logic        vlo, vhi, pe;
    logic        reg_we;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic [7:0]  reg_rdata;
    logic [4:0]  band;
    logic [5:0]  icp;
    logic        tap_en, fcnt_en, fcnt_clr, cp_en, pfd_rst, div_rstb, pd, lock, cal_done, cal_err;
    logic [1:0]  tap;
    logic [2:0]  p;
    int          failures = 0;

    always #5 if (clock_on) ref_clk = ~ref_clk;

    ctrl dut (
        .ref_clk, .rst_n, .cnt, .vlo, .vhi, .pe, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .band, .icp, .tap_en, .tap, .p, .fcnt_en, .fcnt_clr, .cp_en, .pfd_rst, .div_rstb, .pd,
        .lock, .cal_done, .cal_err
    );

    logic [46:0] outputs;
    assign outputs = {reg_rdata, band, icp, tap_en, tap, p, fcnt_en, fcnt_clr, cp_en, pfd_rst,
                      div_rstb, pd, lock, cal_done, cal_err, 11'd0};

    task automatic known(input string when);
        if ($isunknown(outputs)) begin
            failures++;
            $display("FAIL %s: outputs %b", when, outputs);
        end
    endtask

    initial begin
        // power-up: every register unknown, no clock, analog inputs unknown
        rst_n = 1'bx;
        {cnt, vlo, vhi, pe} = 'x;
        reg_we = 1'b0;
        reg_addr = 3'd0;
        reg_wdata = 8'd0;
        #2;
        rst_n = 1'b0;
        #1 known("rst_n low, clock stopped, inputs unknown");

        clock_on = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1 known("rst_n low, clock running, inputs unknown");

        // release between edges with the analog side up
        cnt = 14'd1536;
        {vlo, vhi, pe} = 3'b000;
        #2.3 rst_n = 1'b1;
        repeat (3) @(negedge ref_clk) known("after the release");

        // enable, then read every register while the sequencer runs
        reg_we = 1'b1;
        reg_wdata = 8'h19;
        @(negedge ref_clk);
        reg_we = 1'b0;
        for (int i = 0; i < 400; i++) begin
            reg_addr = 3'(i);
            @(negedge ref_clk) known($sformatf("running, cycle %0d", i));
        end

        // asserted again in mid-calibration, between edges
        #1.7 rst_n = 1'b0;
        #0.5 known("rst_n asserted in mid-calibration, before any edge");
        {cnt, vlo, vhi, pe} = 'x;
        repeat (3) @(negedge ref_clk) known("held in reset with inputs unknown");

        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
