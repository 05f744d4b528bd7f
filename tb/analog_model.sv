// Cycle model of LAZOR's analog side for the logic testbench: the oscillator's frequency by band
// and vctrl from the osc bench's tuning table, fcnt on the /2 clock, the taps, the window
// comparators, and the closed loop as a charge-pump PLL updated once a reference cycle, whose
// phase error sets pe. It checks the release order of the sequencer as it goes.
`timescale 1ns / 1ps
module analog_model (
    input  logic        ref_clk,
    input  logic [4:0]  band,
    input  logic [5:0]  icp,
    input  logic        tap_en,
    input  logic [1:0]  tap,
    input  logic [2:0]  p,
    input  logic        fcnt_en,
    input  logic        fcnt_clr,
    input  logic        cp_en,
    input  logic        pfd_rst,
    input  logic        div_rstb,
    input  logic        pd,
    output logic [13:0] cnt,
    output logic        vlo,
    output logic        vhi,
    output logic        pe
);

    // tuning table: 32 bands, vctrl 0.45 to 1.35 V in 50 mV steps, kHz
    localparam int POINTS = 19;
    localparam int V_FIRST_UV = 450000;
    localparam int V_STEP_UV = 50000;
    int table_khz [0:32*POINTS-1];

    // set by the testbench for each case
    real fref_hz = 100.0e6;
    real scale = 1.0;
    real drift_hz = 0.0;
    real drift_rate_hz = 0.0;        // added to drift_hz every reference cycle
    int  start_cycles = 20;          // oscillator and /2 clock start after pd falls; < 0: never
    int  bump_band = -1;             // one count window read `bump` off (fcnt's one count)
    int  bump_cycles = 0;
    int  bump = 0;
    int  force_dcount = -1;          // adjacent taps' trim counts forced to differ by this much
    int  force_pe = 0;               // 1: pe high whatever the phase error
    real pe_delay_ns = 5.3;          // pe changes this long after the rising ref edge
    real vlo_v = 0.6;
    real vhi_v = 1.2;

    // loop: the pump step and filter of model/cal.py's design point, set from expected.txt
    real icp_lsb = 0.0;
    real r_filter = 0.0;
    real c1 = 0.0;
    real c2 = 0.0;
    localparam real T_DIV = 0.65e-9;     // first fdiv edge after the release, behind its ref edge
    localparam real PE_THRESHOLD = 1.0e-9;
    localparam real TAP_SLEW = 0.05;     // V a cycle, so a tap settles well inside 20 cycles

    real vctrl = 0.9;
    real c1top = 0.9;
    real phase_error = 0.0;              // fdiv edge after ref edge, s
    int  since_on = 0;
    real acc = 0.0;
    real f_first = 0.0;
    logic f_constant = 1'b1;
    int  window_cycles = 0;
    int  failures = 0;
    int  count_now;
    logic closed;
    logic pe_now;

    function automatic real f_vco(input int b, input real v);
        int v_uv, index;
        real frac, f0, f1;
        v_uv = $rtoi(v * 1.0e6 + 0.5);
        if (v_uv < V_FIRST_UV) v_uv = V_FIRST_UV;
        if (v_uv > V_FIRST_UV + (POINTS - 1) * V_STEP_UV) v_uv = V_FIRST_UV + (POINTS - 1) * V_STEP_UV;
        index = (v_uv - V_FIRST_UV) / V_STEP_UV;
        if (index == POINTS - 1) index = POINTS - 2;
        frac = real'(v_uv - V_FIRST_UV - index * V_STEP_UV) / real'(V_STEP_UV);
        f0 = real'(table_khz[b * POINTS + index]) * 1000.0;
        f1 = real'(table_khz[b * POINTS + index + 1]) * 1000.0;
        return (f0 + (f1 - f0) * frac) * scale + drift_hz;
    endfunction

    function automatic real tap_volts(input logic [1:0] code);
        case (code)
            2'b01: return 0.7;
            2'b10: return 1.1;
            default: return 0.9;
        endcase
    endfunction

    task automatic load_table(input string path);
        int fd, b, mv, khz, n, rows;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("FAIL model: cannot open tuning table %s", path);
            failures++;
            return;
        end
        rows = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() == 0 || line.substr(0, 0) == "#") continue;
            n = $sscanf(line, "%d %d %d", b, mv, khz);
            if (n != 3 || b < 0 || b > 31 || (mv * 1000 - V_FIRST_UV) % V_STEP_UV != 0) begin
                $display("FAIL model: bad tuning line: %s", line);
                failures++;
                continue;
            end
            table_khz[b * POINTS + (mv * 1000 - V_FIRST_UV) / V_STEP_UV] = khz;
            rows++;
        end
        $fclose(fd);
        if (rows != 32 * POINTS) begin
            $display("FAIL model: tuning table has %0d rows, not %0d", rows, 32 * POINTS);
            failures++;
        end
    endtask

    function automatic int window_count(input real f, input int cycles);
        return $rtoi($floor(f / 2.0 * real'(cycles) / fref_hz));
    endfunction

    // ---- one reference cycle ----
    always @(posedge ref_clk) begin : cycle
        real f, n_div, t_ref, icp_a, tap_v;

        t_ref = 1.0 / fref_hz;
        n_div = 2.0 * (8.0 + real'(p));
        drift_hz = drift_hz + drift_rate_hz;

        // oscillator start after power-down
        if (pd) since_on = 0;
        else if (since_on < 1000000) since_on++;
        f = (!pd && start_cycles >= 0 && since_on > start_cycles) ? f_vco(band, vctrl) : 0.0;

        // fcnt: the /2 clock's edges while en was high in the cycle that just ended
        if (fcnt_clr) begin
            acc = 0.0;
            window_cycles = 0;
            f_constant = 1'b1;
        end else if (fcnt_en) begin
            if (pd) begin
                $display("FAIL release: fcnt enabled in power-down at %0t", $time);
                failures++;
            end
            if (window_cycles == 0) f_first = f;
            else if (f != f_first) f_constant = 1'b0;
            acc = acc + f / 2.0 / fref_hz;
            window_cycles++;
        end
        count_now = f_constant ? window_count(f_first, window_cycles) : $rtoi($floor(acc));
        // forced: the 1.1 V tap reads its own count, and each tap step down force_dcount more,
        // so either pair of adjacent taps differs by force_dcount and the 0.7-1.1 V pair by twice
        // that
        if (force_dcount >= 0 && tap_en && window_cycles == 512) begin
            count_now = window_count(f_vco(band, 1.1), 512);
            if (tap == 2'b01) count_now = count_now + 2 * force_dcount;
            else if (tap == 2'b00) count_now = count_now + force_dcount;
        end
        if (band == bump_band[4:0] && bump_band >= 0 && window_cycles == bump_cycles)
            count_now = count_now + bump;
        if (count_now < 0) count_now = 0;
        if (count_now > 16383) count_now = 16383;
        cnt <= #1 count_now[13:0];

        // vctrl: the tap, or the loop, or held
        closed = !pd && cp_en && !pfd_rst && div_rstb;
        icp_a = icp_lsb * real'(icp);
        if (tap_en) begin
            tap_v = tap_volts(tap);
            if (c1top < tap_v - TAP_SLEW) c1top = c1top + TAP_SLEW;
            else if (c1top > tap_v + TAP_SLEW) c1top = c1top - TAP_SLEW;
            else c1top = tap_v;
            vctrl = c1top;
            phase_error = T_DIV;
        end else if (closed) begin
            // fdiv's period is N/f; a late fdiv (oscillator slow) pumps vctrl down (K_vco < 0)
            if (f > 0.0) phase_error = phase_error + n_div / f - t_ref;
            else phase_error = phase_error + t_ref;
            if (phase_error > t_ref) phase_error = t_ref;
            if (phase_error < -t_ref) phase_error = -t_ref;
            c1top = c1top - icp_a * phase_error / (c1 + c2);
            if (c1top < 0.2) c1top = 0.2;
            if (c1top > 1.6) c1top = 1.6;
            vctrl = c1top - icp_a * r_filter * phase_error / t_ref;
            if (vctrl < 0.2) vctrl = 0.2;
            if (vctrl > 1.6) vctrl = 1.6;
        end else phase_error = T_DIV;

        pe_now = force_pe != 0 || (closed && (phase_error > PE_THRESHOLD || phase_error < -PE_THRESHOLD));
        pe <= #(pe_delay_ns) pe_now;
        vlo <= #3 vctrl < vlo_v;
        vhi <= #3 vctrl > vhi_v;
    end

    // ---- release order (R9, R12, R13) ----
    realtime last_rise = 0, last_fall = 0, div_release = 0;
    always @(posedge ref_clk) last_rise = $realtime;
    always @(negedge ref_clk) last_fall = $realtime;

    always @(posedge div_rstb) begin
        div_release = $realtime;
        if ($realtime - last_rise > 1.0) begin
            $display("FAIL release: div_rstb rose %0.3f ns after a rising ref edge", $realtime - last_rise);
            failures++;
        end
    end

    always @(negedge pfd_rst) begin
        if ($realtime - last_fall > 1.0 || !div_rstb ||
            $realtime - div_release < 0.4e9 / fref_hz || $realtime - div_release > 0.6e9 / fref_hz) begin
            $display("FAIL release: pfd_rst fell at %0t, not on the falling edge after div_rstb rose", $time);
            failures++;
        end
    end

    always @(negedge ref_clk) begin
        if (!pfd_rst && (tap_en || !div_rstb || !cp_en || pd)) begin
            $display("FAIL release: detector running with tap_en=%b div_rstb=%b cp_en=%b pd=%b at %0t",
                     tap_en, div_rstb, cp_en, pd, $time);
            failures++;
        end
    end

endmodule
