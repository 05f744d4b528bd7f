// Self-checking testbench of ctrl around the cycle model of the analog side. Cold starts come
// from expected.txt (tb/expect.py: the same counts through model/cal.py); the cases after them
// exercise registers, lock detection, recovery and reset. Prints failures = N.
`timescale 1ns / 1ps
module logic_tb;

    localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, BAND = 3'd2, ICP = 3'd3, STATUS = 3'd4,
                           COUNT_LO = 3'd5, COUNT_HI = 3'd6, TRIM_K = 3'd7;
    // CTRL bits: enable, cal_start, manual, ld_en, auto_recal
    localparam logic [7:0] RUN = 8'h19, RUN_NO_RECAL = 8'h09, RUN_MANUAL = 8'h1d, RESTART = 8'h1b;

    logic ref_clk = 1'b0;
    real  half_ns = 5.0;
    always #(half_ns) ref_clk = ~ref_clk;

    logic        rst_n = 1'b0;
    logic        reg_we = 1'b0;
    logic [2:0]  reg_addr = 3'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic [7:0]  reg_rdata;
    logic [13:0] cnt;
    logic        vlo, vhi, pe;
    logic [4:0]  band;
    logic [5:0]  icp;
    logic        tap_en, fcnt_en, fcnt_clr, cp_en, pfd_rst, div_rstb, pd, lock, cal_done, cal_err;
    logic [1:0]  tap;
    logic [2:0]  p;

    ctrl dut (
        .ref_clk, .rst_n, .cnt, .vlo, .vhi, .pe, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .band, .icp, .tap_en, .tap, .p, .fcnt_en, .fcnt_clr, .cp_en, .pfd_rst, .div_rstb, .pd,
        .lock, .cal_done, .cal_err
    );

    analog_model model (
        .ref_clk, .band, .icp, .tap_en, .tap, .p, .fcnt_en, .fcnt_clr, .cp_en, .pfd_rst,
        .div_rstb, .pd, .cnt, .vlo, .vhi, .pe
    );

    // ---- bookkeeping ----
    int    failures = 0;
    string case_name = "setup";
    int    cycle = 0;
    int    windows = 0;
    int    lock_rises = 0;
    int    steps_up = 0, steps_down = 0;
    int    last_step = -1000;
    int    band_before = 16;
    always @(posedge ref_clk) cycle++;

    // a case that never ends fails the bench instead of hanging it
    localparam int WATCHDOG = 400000;
    always @(posedge ref_clk)
        if (cycle == WATCHDOG) begin
            $display("FAIL %s: watchdog, %0d cycles", case_name, WATCHDOG);
            $display("failures = %0d", failures + 1 + model.failures);
            $finish;
        end
    always @(posedge fcnt_en) windows++;
    always @(posedge lock) lock_rises++;

    // band steps with the loop closed: one at a time, a hold-off apart (second review, case 1)
    always @(band) begin
        if (!pfd_rst && rst_n) begin
            if (cycle - last_step < 64) begin
                failures++;
                $display("FAIL %s: band stepped %0d cycles after the last step", case_name, cycle - last_step);
            end
            if (band > band_before[4:0]) steps_up++;
            else steps_down++;
            last_step = cycle;
        end
        band_before = band;
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic tick(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    task automatic reg_write(input logic [2:0] addr, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = addr;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [2:0] addr, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        #1;
        data = reg_rdata;
    endtask

    task automatic wait_for(input int limit, output int cycles);
        int start;
        // read between edges, where every output has settled
        @(negedge ref_clk);
        start = cycle;
        while (!lock && !cal_err && cycle - start < limit) @(negedge ref_clk);
        cycles = cycle - start;
    endtask

    function automatic bit outputs_at_reset();
        return pd === 1'b1 && pfd_rst === 1'b1 && div_rstb === 1'b0 && cp_en === 1'b0 &&
               tap_en === 1'b0 && fcnt_en === 1'b0 && lock === 1'b0 && cal_done === 1'b0 &&
               cal_err === 1'b0 && p === 3'd4;
    endfunction

    // rst_n asserted between edges; the outputs must reset without a clock edge
    task automatic reset_ctrl();
        @(posedge ref_clk);
        #3.3 rst_n = 1'b0;
        #0.5 check(outputs_at_reset(), "outputs not at their reset values without a clock edge");
        tick(3);
        #2.1 rst_n = 1'b1;
        tick(3);
    endtask

    // ---- the analog model's settings ----
    task automatic set_model(input int fref, input real scale, input int start, input int bump_band,
                             input int bump_cycles, input int bump, input int force_dcount);
        half_ns = 0.5e9 / real'(fref);
        model.fref_hz = real'(fref);
        model.scale = scale;
        model.start_cycles = start;
        model.bump_band = bump_band;
        model.bump_cycles = bump_cycles;
        model.bump = bump;
        model.force_dcount = force_dcount;
        model.force_pe = 0;
        model.pe_delay_ns = 0.53 * 2.0 * half_ns;
        model.drift_hz = 0.0;
        model.drift_rate_hz = 0.0;
        model.vctrl = 0.9;
        model.c1top = 0.9;
    endtask

    // ---- cold starts from expected.txt ----
    // one entry a case, index i in every array
    localparam int MAX_CASES = 64;
    string c_name [MAX_CASES];
    int    c_fref [MAX_CASES], c_n [MAX_CASES], c_start [MAX_CASES];
    int    c_bump_band [MAX_CASES], c_bump_cycles [MAX_CASES], c_bump [MAX_CASES];
    int    c_force_dcount [MAX_CASES];
    real   c_scale [MAX_CASES];
    int    c_found [MAX_CASES], c_band [MAX_CASES], c_code [MAX_CASES], c_ok [MAX_CASES];
    int    c_counts [MAX_CASES];
    int    n_cases = 0;
    int    trim_k_expected = -1;

    task automatic read_cases(input string path);
        int fd, fields, i;
        string line, word, name;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            failures++;
            $display("FAIL setup: cannot open %s", path);
            return;
        end
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() < 2) continue;
            fields = $sscanf(line, "%s", word);
            if (word == "trim_k") begin
                fields = $sscanf(line, "%s %d", word, trim_k_expected);
            end else if (word == "design") begin
                fields = $sscanf(line, "%s %f %f %f %f", word, model.icp_lsb, model.r_filter,
                                 model.c1, model.c2);
                if (fields != 5) begin
                    failures++;
                    $display("FAIL setup: bad design line in %s: %s", path, line);
                end
            end else if (n_cases == MAX_CASES) begin
                failures++;
                $display("FAIL setup: more than %0d cases in %s", MAX_CASES, path);
            end else begin
                i = n_cases;
                fields = $sscanf(line, "%s %s %d %d %f %d %d %d %d %d %d %d %d %d %d", word, name,
                                 c_fref[i], c_n[i], c_scale[i], c_start[i], c_bump_band[i],
                                 c_bump_cycles[i], c_bump[i], c_force_dcount[i], c_found[i],
                                 c_band[i], c_code[i], c_ok[i], c_counts[i]);
                if (word != "case" || fields != 15) begin
                    failures++;
                    $display("FAIL setup: bad line in %s: %s", path, line);
                end else begin
                    c_name[i] = name;
                    n_cases++;
                end
            end
        end
        $fclose(fd);
        if (n_cases == 0 || trim_k_expected < 0 || model.c1 <= 0.0 || model.r_filter <= 0.0) begin
            failures++;
            $display("FAIL setup: %s holds no cases, no trim_k or no design line", path);
        end
    endtask

    function automatic int find_case(input string name);
        for (int i = 0; i < n_cases; i++) if (c_name[i] == name) return i;
        $display("FAIL setup: no case %s in expected.txt", name);
        return 0;
    endfunction

    task automatic setup_case(input int i);
        set_model(c_fref[i], c_scale[i], c_start[i], c_bump_band[i], c_bump_cycles[i], c_bump[i],
                  c_force_dcount[i]);
        reset_ctrl();
        reg_write(DIV, 8'(c_n[i] / 2 - 8));
    endtask

    task automatic cold_start(input int i);
        int cycles, rises, first_window, limit;
        case_name = c_name[i];
        setup_case(i);
        rises = lock_rises;
        first_window = windows;
        reg_write(CTRL, RUN);
        wait_for(20000, cycles);
        limit = int'(25.0e-6 * real'(c_fref[i]));
        if (c_found[i] != 0 && c_ok[i] != 0) begin
            check(lock === 1'b1, "no lock");
            check(band == c_band[i][4:0], $sformatf("band %0d, cal.py gives %0d", band, c_band[i]));
            check(icp == c_code[i][5:0], $sformatf("pump code %0d, cal.py gives %0d", icp, c_code[i]));
            check(cal_done && !cal_err, "cal_done or cal_err wrong at lock");
            check(cycles <= limit, $sformatf("lock after %0d cycles, over %0d (25 us)", cycles, limit));
            if (c_start[i] <= 20)
                check(windows - first_window == c_counts[i] + 2,
                      $sformatf("%0d count windows, cal.py takes %0d", windows - first_window, c_counts[i] + 2));
            $display("lock_cycles_%s = %0d", c_name[i], cycles);
            tick(500);
            check(lock === 1'b1, "lock not held for 500 cycles");
        end else begin
            tick(500);
            check(cal_err === 1'b1, "cal_err not set");
            check(lock_rises == rises && lock === 1'b0, "lock claimed");
            if (c_found[i] != 0)
                check(icp == c_code[i][5:0], $sformatf("clamped code %0d, cal.py gives %0d", icp, c_code[i]));
            // a count of zero ends an attempt at once: four attempts of one window each
            if (c_start[i] < 0)
                check(windows - first_window == 4, $sformatf("%0d count windows without a clock, not 4", windows - first_window));
        end
    endtask

    task automatic lock_nominal(input logic [7:0] control, output int cycles);
        case_name = "setup_nominal";
        setup_case(find_case("fref_100"));
        reg_write(CTRL, control);
        wait_for(5000, cycles);
    endtask

    // ---- the cases ----
    initial begin : run
        string tuning, expected;
        logic [7:0] value;
        int cycles, rises, start, nominal, n26;
        real upper_v;
        int goal_128, count_band, pair_step, off;
        real delays [6];

        delays = '{0.1, 2.5, 4.9, 5.1, 7.5, 9.9};
        if (!$value$plusargs("tuning=%s", tuning)) tuning = "tests/cases/tuning_tt.txt";
        if (!$value$plusargs("expected=%s", expected)) expected = "build/logic/expected.txt";
        model.load_table(tuning);
        read_cases(expected);
        nominal = find_case("fref_100");
        n26 = find_case("n26");

        // registers at reset, started unknown
        case_name = "registers_at_reset";
        set_model(100000000, 1.0, 20, -1, 0, 0, -1);
        reset_ctrl();
        reg_read(CTRL, value);     check(value == 8'h18, $sformatf("CTRL %h", value));
        reg_read(DIV, value);      check(value == 8'd4, $sformatf("DIV %h", value));
        reg_read(BAND, value);     check(value == 8'd16, $sformatf("BAND %h", value));
        reg_read(ICP, value);      check(value == 8'd14, $sformatf("ICP %h", value));
        reg_read(STATUS, value);   check(value == 8'd0, $sformatf("STATUS %h", value));
        reg_read(COUNT_LO, value); check(value == 8'd0, $sformatf("COUNT_LO %h", value));
        reg_read(COUNT_HI, value); check(value == 8'd0, $sformatf("COUNT_HI %h", value));
        reg_read(TRIM_K, value);
        check(value == 8'(trim_k_expected), $sformatf("TRIM_K %0d, model/cal.py has %0d", value, trim_k_expected));

        case_name = "registers_write";
        reg_write(DIV, 8'd6);      reg_read(DIV, value);    check(value == 8'd6, "DIV write");
        check(p == 3'd6 && pd, "p follows DIV, and a DIV write while disabled starts nothing");
        reg_write(TRIM_K, 8'd40);  reg_read(TRIM_K, value); check(value == 8'd40, "TRIM_K write");
        reg_write(CTRL, 8'h0c);    reg_read(CTRL, value);   check(value == 8'h0c, "CTRL write");
        check(pd === 1'b1, "powered up with enable low");

        // cold starts: every case of expected.txt
        for (int i = 0; i < n_cases; i++) cold_start(i);

        // last count read back: the trim's count at the upper tap of its pair, 1.1 V when the
        // band's 128-cycle count at 0.9 V is at or above the target (the loop locks above the
        // middle tap) or short of it by less than a quarter of the pair's step (just below the
        // tap: 0.7-1.1 V), else 0.9 V
        case_name = "count_register";
        lock_nominal(RUN, cycles);
        reg_read(COUNT_LO, value);
        start = int'(value);
        reg_read(COUNT_HI, value);
        start = start + 256 * int'(value);
        goal_128 = c_n[nominal] / 2 * 128;
        count_band = model.window_count(model.f_vco(band, 0.9), 128);
        pair_step = model.window_count(model.f_vco(band - 1, 0.9), 128) - count_band;
        off = goal_128 - count_band;
        upper_v = (count_band >= goal_128 || 4 * off < pair_step) ? 1.1 : 0.9;
        check(start == model.window_count(model.f_vco(band, upper_v), 512),
              $sformatf("COUNT %0d is not the last (%.1f V) count", start, upper_v));

        // manual codes: no search or trim
        case_name = "manual";
        setup_case(nominal);
        reg_write(BAND, 8'(c_band[nominal]));
        reg_write(ICP, 8'(c_code[nominal]));
        start = windows;
        reg_write(CTRL, RUN_MANUAL);
        wait_for(2000, cycles);
        check(lock === 1'b1 && band == c_band[nominal][4:0] && icp == c_code[nominal][5:0],
              "manual codes not used, or no lock");
        check(windows == start && !cal_done, "counted in manual mode");
        $display("lock_cycles_manual = %0d", cycles);

        // pe one cycle in three, arriving anywhere in the cycle, drops lock (R4)
        foreach (delays[k]) begin
            lock_nominal(RUN_NO_RECAL, cycles);
            case_name = $sformatf("pe_at_%0d_ps", int'(delays[k] * 1000.0));
            model.pe_delay_ns = delays[k];
            tick(100);
            check(lock === 1'b1, "not locked before the pe pulses");
            repeat (5) begin
                model.force_pe = 1;
                tick(1);
                model.force_pe = 0;
                tick(2);
            end
            tick(3);
            check(lock === 1'b0, "lock held through pe in 5 of 15 cycles");
            reg_read(STATUS, value);
            check(value[3] === 1'b1, "lol_sticky not set");
            reg_write(STATUS, 8'h08);
            reg_read(STATUS, value);
            check(value[3] === 1'b0, "lol_sticky not cleared");
            wait_for(500, cycles);
            check(lock === 1'b1, "no relock with the loop left closed");
        end

        // loss of lock and relock: pe held for 20 cycles with vctrl inside the window
        lock_nominal(RUN, cycles);
        case_name = "lol_relock";
        tick(100);
        start = band;
        model.force_pe = 1;
        tick(20);
        model.force_pe = 0;
        reg_read(STATUS, value);
        check(value[3] === 1'b1, "loss of lock not seen");
        wait_for(5000, cycles);
        check(lock === 1'b1 && cal_done, "no relock after recalibration");
        check(band == start, $sformatf("relocked on band %0d from %0d", band, start));

        // the oscillator jumps three bands faster: band steps (pe masked after each) or a
        // recalibration, and in the end lock on a band near the new centre
        lock_nominal(RUN, cycles);
        case_name = "jump_three_bands";
        tick(100);
        start = band;
        model.drift_hz = 3.0 * (model.f_vco(band - 1, 0.9) - model.f_vco(band, 0.9));
        tick(3000);
        wait_for(5000, cycles);
        check(lock === 1'b1, "no lock after the jump");
        check(band >= 5'(start + 2) && band <= 5'(start + 4), $sformatf("locked on band %0d from %0d", band, start));
        model.drift_hz = 0.0;

        // DIV write while locked: recalibrates at the new N
        lock_nominal(RUN, cycles);
        case_name = "div_write_locked";
        reg_write(DIV, 8'd5);
        tick(3);
        check(lock === 1'b0 && pfd_rst === 1'b1, "loop not opened by a DIV write");
        wait_for(5000, cycles);
        check(lock === 1'b1, "no lock at N = 26");
        check(band == c_band[n26][4:0] && icp == c_code[n26][5:0],
              $sformatf("band %0d code %0d at N = 26, cal.py gives %0d %0d", band, icp, c_band[n26], c_code[n26]));

        // cal_start while locked
        case_name = "cal_start_locked";
        reg_write(CTRL, RESTART);
        tick(3);
        check(lock === 1'b0 && cal_done === 1'b0, "cal_start did not restart");
        wait_for(5000, cycles);
        check(lock === 1'b1, "no lock after cal_start");

        // rst_n in the middle of the search
        case_name = "reset_mid_search";
        setup_case(nominal);
        reg_write(CTRL, RUN);
        tick(400);
        check(fcnt_en === 1'b1 || fcnt_clr === 1'b1 || tap_en === 1'b1, "not calibrating at cycle 400");
        reset_ctrl();
        check(outputs_at_reset(), "outputs not reset after the release");
        reg_write(CTRL, RUN);
        wait_for(5000, cycles);
        check(lock === 1'b1 && band == c_band[nominal][4:0], "no lock, or wrong band, after the reset");

        // vhi while locked: one band step toward the centre, lock kept
        lock_nominal(RUN, cycles);
        case_name = "vhi_locked";
        tick(100);
        steps_up = 0;
        steps_down = 0;
        start = band;
        rises = lock_rises;
        model.drift_rate_hz = 1.0e4;
        cycles = cycle;
        while (!vhi && steps_up == 0 && cycle - cycles < 5000) tick(1);
        check(vhi === 1'b1 || steps_up != 0, "vctrl never reached vhi in 5000 cycles");
        tick(40);
        model.drift_rate_hz = 0.0;
        tick(1000);
        check(steps_up == 1 && steps_down == 0, $sformatf("%0d steps up, %0d down", steps_up, steps_down));
        check(lock === 1'b1 && lock_rises == rises && band == 5'(start + 1), "lock lost or band wrong");
        check(model.vctrl > 0.6 && model.vctrl < 1.2, "vctrl outside the window after the step");

        // pe right after a band step is masked from loss of lock; after the hold-off it counts
        lock_nominal(RUN_NO_RECAL, cycles);
        case_name = "pe_after_step";
        tick(100);
        steps_up = 0;
        model.drift_rate_hz = 1.0e4;
        cycles = cycle;
        while (steps_up == 0 && cycle - cycles < 5000) tick(1);
        model.drift_rate_hz = 0.0;
        check(steps_up == 1, "no band step in 5000 cycles");
        repeat (5) begin
            model.force_pe = 1;
            tick(1);
            model.force_pe = 0;
            tick(2);
        end
        tick(3);
        check(lock === 1'b1, "pe just after a band step dropped lock");
        tick(60);
        repeat (5) begin
            model.force_pe = 1;
            tick(1);
            model.force_pe = 0;
            tick(2);
        end
        tick(3);
        check(lock === 1'b0, "pe after the hold-off did not drop lock");

        // slow drift through vhi, then back through vlo: a step for each crossing
        lock_nominal(RUN, cycles);
        case_name = "slow_drift";
        steps_up = 0;
        steps_down = 0;
        model.drift_rate_hz = 1.0e4;
        tick(8000);
        model.drift_rate_hz = -1.0e4;
        tick(16000);
        model.drift_rate_hz = 0.0;
        tick(1000);
        check(steps_up >= 2 && steps_down >= 4, $sformatf("%0d steps up, %0d down", steps_up, steps_down));
        check(lock === 1'b1, "lock lost in the drift");
        $display("drift_steps_up = %0d", steps_up);
        $display("drift_steps_down = %0d", steps_down);

        // pe never clears: acquisition times out, three recalibrations, then cal_err
        case_name = "acquisition_timeout";
        setup_case(nominal);
        model.force_pe = 1;
        rises = lock_rises;
        reg_write(CTRL, RUN);
        wait_for(20000, cycles);
        check(cal_err === 1'b1 && lock_rises == rises, "no cal_err, or lock claimed");
        $display("timeout_cycles = %0d", cycles);
        model.force_pe = 0;

        failures = failures + model.failures;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
