// LAZOR behavioural oscillator, divide-by-2 clock and 2/3 chain, for OpenVAF (continuous time only)
//
//   f(band, vctrl) = f_b + ka_b dv + kb_b dv^2 + kc_b dv^3,  dv = vctrl - v0       (Hz, per band b)
//                    inside [vmin, vmax]; outside, the end's value and slope
//   f             += drift (t - tdrift) from tdrift to tdrift_end, then held        (a slow drift)
//   d phi / dt     = 2 pi f / 2 while en is high, else held                          (the /2 clock)
//   d theta / dt   = 2 pi f / n while rstb is high, else theta -> theta0             (the 2/3 chain)
//   I(vctrl)       = cin d vctrl / dt                                                (varactor port)
//
// The band table holds one cubic a band, fitted to the oscillator's measured tuning at this corner.
// The oscillator runs tstart after pd falls (the measured start-up of bias, core and divider) and
// stops while pd is high. clk2 only runs while fcnt's enable is high: fcnt counts its rising edges,
// and a 1.2 GHz clock kept running through the whole cold start would only cost time steps. The
// chain is held at its full count while rstb is low, so that after the release its first fdiv
// edge comes tfirst later (by default n oscillator cycles plus tdiv), as with the transistor chain;
// fdiv stays low until theta has passed pi, which masks the edge that x = 0 would otherwise give
// just after the release.
//
// No step passes a rising edge of fdiv by more than tedge, so a digital bridge reads each edge
// tedge late, a fixed delay; while clk2 runs, a step is at most a sixth of its period. With a
// step allowed past the edge, the detector saw the phase error in bins of the time grid, up to
// 14 ps wide, and the loop wandered in a limit cycle of 15 ppm.
//
// Ports: vctrl, b4..b0 (band, MSB first), pd, rstb, en, fdiv, clk2, vss.
// Build: openvaf model/vco.va -o build/model/vco.osdi

`include "constants.vams"
`include "disciplines.vams"

module lazor_vco(vctrl, b4, b3, b2, b1, b0, pd, rstb, en, fdiv, clk2, vss);
    inout vctrl, b4, b3, b2, b1, b0, pd, rstb, en, fdiv, clk2, vss;
    electrical vctrl, b4, b3, b2, b1, b0, pd, rstb, en, fdiv, clk2, vss;
    electrical theta;                       // the chain's phase, 1 V = 1 rad
    electrical phi;                         // the /2 clock's phase, 1 V = 1 rad
    electrical age;                         // time since pd fell, 1 V = 1 ns

    parameter real v0     = 0.9     from (0:inf);   // V, centre of each band's cubic
    parameter real vmin   = 0.6;                    // V, the table's range
    parameter real vmax   = 1.2;                    // V
    parameter real cin    = 0.0     from [0:inf);   // F, the varactor control port
    parameter real vdd    = 1.8     from (0:inf);   // V, output swing and input threshold (vdd/2)
    parameter real n      = 24.0    from (1:inf);   // divide ratio of the 2/3 chain with div2
    parameter real tdiv   = 0.0     from [0:inf);   // s, oscillator edge to fdiv edge
    parameter real tfirst = 0.0     from [0:inf);   // s, release to the first fdiv edge (0: n/f + tdiv)
    parameter real tstart = 0.0     from [0:inf);   // s, pd falling to a steady oscillation
    parameter real drift  = 0.0;                    // Hz/s, after tdrift
    parameter real tdrift = 1.0     from [0:inf);   // s
    parameter real tdrift_end = 2.0 from [0:inf);   // s
    parameter real duty   = 0.25    from (0:0.5];   // share of the period that fdiv is high
    parameter real ksq    = 40.0    from (0:inf);   // edge sharpness
    parameter real fmin   = 1e6     from (0:inf);   // Hz, the frequency never falls below this
    parameter real tedge  = 0.1e-12 from [0:inf);   // s, a step ends this far past an fdiv edge
    parameter real ghold  = 1e10    from (0:inf);   // 1/s, how fast a held phase returns

    // band table: f_b at v0 (Hz), then ka_b, kb_b, kc_b (Hz/V, Hz/V^2, Hz/V^3)
    parameter real f_00 = 2.4e9, ka_00 = -50e6, kb_00 = 0.0, kc_00 = 0.0;
    parameter real f_01 = 2.4e9, ka_01 = -50e6, kb_01 = 0.0, kc_01 = 0.0;
    parameter real f_02 = 2.4e9, ka_02 = -50e6, kb_02 = 0.0, kc_02 = 0.0;
    parameter real f_03 = 2.4e9, ka_03 = -50e6, kb_03 = 0.0, kc_03 = 0.0;
    parameter real f_04 = 2.4e9, ka_04 = -50e6, kb_04 = 0.0, kc_04 = 0.0;
    parameter real f_05 = 2.4e9, ka_05 = -50e6, kb_05 = 0.0, kc_05 = 0.0;
    parameter real f_06 = 2.4e9, ka_06 = -50e6, kb_06 = 0.0, kc_06 = 0.0;
    parameter real f_07 = 2.4e9, ka_07 = -50e6, kb_07 = 0.0, kc_07 = 0.0;
    parameter real f_08 = 2.4e9, ka_08 = -50e6, kb_08 = 0.0, kc_08 = 0.0;
    parameter real f_09 = 2.4e9, ka_09 = -50e6, kb_09 = 0.0, kc_09 = 0.0;
    parameter real f_10 = 2.4e9, ka_10 = -50e6, kb_10 = 0.0, kc_10 = 0.0;
    parameter real f_11 = 2.4e9, ka_11 = -50e6, kb_11 = 0.0, kc_11 = 0.0;
    parameter real f_12 = 2.4e9, ka_12 = -50e6, kb_12 = 0.0, kc_12 = 0.0;
    parameter real f_13 = 2.4e9, ka_13 = -50e6, kb_13 = 0.0, kc_13 = 0.0;
    parameter real f_14 = 2.4e9, ka_14 = -50e6, kb_14 = 0.0, kc_14 = 0.0;
    parameter real f_15 = 2.4e9, ka_15 = -50e6, kb_15 = 0.0, kc_15 = 0.0;
    parameter real f_16 = 2.4e9, ka_16 = -50e6, kb_16 = 0.0, kc_16 = 0.0;
    parameter real f_17 = 2.4e9, ka_17 = -50e6, kb_17 = 0.0, kc_17 = 0.0;
    parameter real f_18 = 2.4e9, ka_18 = -50e6, kb_18 = 0.0, kc_18 = 0.0;
    parameter real f_19 = 2.4e9, ka_19 = -50e6, kb_19 = 0.0, kc_19 = 0.0;
    parameter real f_20 = 2.4e9, ka_20 = -50e6, kb_20 = 0.0, kc_20 = 0.0;
    parameter real f_21 = 2.4e9, ka_21 = -50e6, kb_21 = 0.0, kc_21 = 0.0;
    parameter real f_22 = 2.4e9, ka_22 = -50e6, kb_22 = 0.0, kc_22 = 0.0;
    parameter real f_23 = 2.4e9, ka_23 = -50e6, kb_23 = 0.0, kc_23 = 0.0;
    parameter real f_24 = 2.4e9, ka_24 = -50e6, kb_24 = 0.0, kc_24 = 0.0;
    parameter real f_25 = 2.4e9, ka_25 = -50e6, kb_25 = 0.0, kc_25 = 0.0;
    parameter real f_26 = 2.4e9, ka_26 = -50e6, kb_26 = 0.0, kc_26 = 0.0;
    parameter real f_27 = 2.4e9, ka_27 = -50e6, kb_27 = 0.0, kc_27 = 0.0;
    parameter real f_28 = 2.4e9, ka_28 = -50e6, kb_28 = 0.0, kc_28 = 0.0;
    parameter real f_29 = 2.4e9, ka_29 = -50e6, kb_29 = 0.0, kc_29 = 0.0;
    parameter real f_30 = 2.4e9, ka_30 = -50e6, kb_30 = 0.0, kc_30 = 0.0;
    parameter real f_31 = 2.4e9, ka_31 = -50e6, kb_31 = 0.0, kc_31 = 0.0;

    integer band;
    real f_at, k1, k2, k3, v, dv, f, at_op, on, alive, run, count, theta0, armed, x, cyc, t_edge, bound;

    analog begin
        band = 0;
        if (V(b0, vss) > 0.5 * vdd) band = band + 1;
        if (V(b1, vss) > 0.5 * vdd) band = band + 2;
        if (V(b2, vss) > 0.5 * vdd) band = band + 4;
        if (V(b3, vss) > 0.5 * vdd) band = band + 8;
        if (V(b4, vss) > 0.5 * vdd) band = band + 16;
        case (band)
             0: begin f_at = f_00; k1 = ka_00; k2 = kb_00; k3 = kc_00; end
             1: begin f_at = f_01; k1 = ka_01; k2 = kb_01; k3 = kc_01; end
             2: begin f_at = f_02; k1 = ka_02; k2 = kb_02; k3 = kc_02; end
             3: begin f_at = f_03; k1 = ka_03; k2 = kb_03; k3 = kc_03; end
             4: begin f_at = f_04; k1 = ka_04; k2 = kb_04; k3 = kc_04; end
             5: begin f_at = f_05; k1 = ka_05; k2 = kb_05; k3 = kc_05; end
             6: begin f_at = f_06; k1 = ka_06; k2 = kb_06; k3 = kc_06; end
             7: begin f_at = f_07; k1 = ka_07; k2 = kb_07; k3 = kc_07; end
             8: begin f_at = f_08; k1 = ka_08; k2 = kb_08; k3 = kc_08; end
             9: begin f_at = f_09; k1 = ka_09; k2 = kb_09; k3 = kc_09; end
            10: begin f_at = f_10; k1 = ka_10; k2 = kb_10; k3 = kc_10; end
            11: begin f_at = f_11; k1 = ka_11; k2 = kb_11; k3 = kc_11; end
            12: begin f_at = f_12; k1 = ka_12; k2 = kb_12; k3 = kc_12; end
            13: begin f_at = f_13; k1 = ka_13; k2 = kb_13; k3 = kc_13; end
            14: begin f_at = f_14; k1 = ka_14; k2 = kb_14; k3 = kc_14; end
            15: begin f_at = f_15; k1 = ka_15; k2 = kb_15; k3 = kc_15; end
            16: begin f_at = f_16; k1 = ka_16; k2 = kb_16; k3 = kc_16; end
            17: begin f_at = f_17; k1 = ka_17; k2 = kb_17; k3 = kc_17; end
            18: begin f_at = f_18; k1 = ka_18; k2 = kb_18; k3 = kc_18; end
            19: begin f_at = f_19; k1 = ka_19; k2 = kb_19; k3 = kc_19; end
            20: begin f_at = f_20; k1 = ka_20; k2 = kb_20; k3 = kc_20; end
            21: begin f_at = f_21; k1 = ka_21; k2 = kb_21; k3 = kc_21; end
            22: begin f_at = f_22; k1 = ka_22; k2 = kb_22; k3 = kc_22; end
            23: begin f_at = f_23; k1 = ka_23; k2 = kb_23; k3 = kc_23; end
            24: begin f_at = f_24; k1 = ka_24; k2 = kb_24; k3 = kc_24; end
            25: begin f_at = f_25; k1 = ka_25; k2 = kb_25; k3 = kc_25; end
            26: begin f_at = f_26; k1 = ka_26; k2 = kb_26; k3 = kc_26; end
            27: begin f_at = f_27; k1 = ka_27; k2 = kb_27; k3 = kc_27; end
            28: begin f_at = f_28; k1 = ka_28; k2 = kb_28; k3 = kc_28; end
            29: begin f_at = f_29; k1 = ka_29; k2 = kb_29; k3 = kc_29; end
            30: begin f_at = f_30; k1 = ka_30; k2 = kb_30; k3 = kc_30; end
            31: begin f_at = f_31; k1 = ka_31; k2 = kb_31; k3 = kc_31; end
            default: begin f_at = f_00; k1 = ka_00; k2 = kb_00; k3 = kc_00; end
        endcase

        // the cubic inside the table's range, its tangent outside
        v = min(max(V(vctrl, vss), vmin), vmax);
        dv = v - v0;
        f = f_at + k1 * dv + k2 * dv * dv + k3 * dv * dv * dv
            + (k1 + 2.0 * k2 * dv + 3.0 * k3 * dv * dv) * (V(vctrl, vss) - v);
        if ($abstime > tdrift)
            f = f + drift * (min($abstime, tdrift_end) - tdrift);
        f = max(f, fmin);

        // start-up: age counts the time since pd fell
        at_op = ($abstime > 0.0) ? 0.0 : 1.0;
        on = (V(pd, vss) < 0.5 * vdd) ? 1.0 : 0.0;
        I(age) <+ ddt(V(age)) - on * 1e9 + (1.0 - on) * ghold * V(age);
        alive = (V(age) > tstart * 1e9) ? 1.0 : 0.0;

        // the 2/3 chain; a pure integrator has no operating point, so theta is tied to theta0 there
        run = alive * 0.5 * (1.0 + tanh((V(rstb, vss) - 0.5 * vdd) / (0.02 * vdd)));
        theta0 = (tfirst > 0.0) ? `M_TWO_PI * (1.0 + f * (tdiv - tfirst) / n) : 0.0;
        I(theta) <+ ddt(V(theta)) - (1.0 - at_op) * run * `M_TWO_PI * f / n
            + ((1.0 - run) * ghold * (1.0 - at_op) + at_op) * (V(theta) - theta0);
        armed = 0.5 * (1.0 + tanh(4.0 * (V(theta) - `M_PI)));
        x = V(theta) - `M_TWO_PI * f * tdiv / n;
        V(fdiv, vss) <+ vdd * alive * armed * 0.5
            * (1.0 + tanh(ksq * (cos(x - `M_PI * duty) - cos(`M_PI * duty))));

        // the /2 clock, stopped while fcnt's enable is low; pulling phi back to 0 there would
        // sweep it through every cycle it had run
        count = alive * ((V(en, vss) > 0.5 * vdd) ? 1.0 : 0.0);
        I(phi) <+ ddt(V(phi)) - (1.0 - at_op) * count * `M_PI * f + at_op * V(phi);
        V(clk2, vss) <+ vdd * 0.5 * (1.0 + tanh(ksq * 0.5 * (-cos(V(phi)))));

        I(vctrl, vss) <+ cin * ddt(V(vctrl, vss));

        // step bounds, one call with the least (a later $bound_step replaces an earlier one)
        bound = 1.0;
        if (count > 0.5 && at_op == 0.0)
            bound = 1.0 / (3.0 * f);
        cyc = x / `M_TWO_PI;
        t_edge = (1.0 - (cyc - floor(cyc))) * n / f;
        if (tedge > 0.0 && at_op == 0.0 && run > 0.5 && armed > 0.5)
            bound = min(bound, t_edge + tedge);
        $bound_step(bound);
    end
endmodule
