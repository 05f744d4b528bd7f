// LAZOR behavioural oscillator and feedback divider in one, for OpenVAF (continuous time only).
//
//   f(vctrl)     = f0 + kvco (vctrl - v0) + k2 (vctrl - v0)^2          (Hz, kvco < 0)
//   d theta / dt = 2 pi f(vctrl) / n * run(rstb)                         (theta: the divider's phase)
//   x            = theta - 2 pi f tdiv / n                               (the divider's delay)
//   fdiv         = vdd pulse(x) once theta > pi, high for x in (0, 2 pi duty) mod 2 pi
//   I(vctrl)     = cin d vctrl / dt                                      (the varactor control port)
//
// The divider's phase stands still while rstb is low and starts from the full count: after the
// release the first rising edge of fdiv comes tfirst later (by default n oscillator cycles plus
// tdiv), as with the transistor chain held by div_rstb. fdiv stays low until theta has passed
// pi, which masks the edge that x = 0 would otherwise give just after the release (theta0 must
// lie within +-pi). Held again later, the divider keeps the phase it had (one release per run is
// all that the loop bench uses).
//
// Only fdiv comes out, so the time step follows the 100 MHz divider and the circuit around it,
// not the 2.4 GHz oscillator. Near a rising edge the step is bounded to end tedge past it, so a
// digital bridge reads each edge tedge late, a fixed delay; tedge = 0 turns this off.
//
// Ports: vctrl, rstb, fdiv, vss. Build: openvaf model/vcodiv.va -o build/model/vcodiv.osdi

`include "constants.vams"
`include "disciplines.vams"

module lazor_vcodiv(vctrl, rstb, fdiv, vss);
    inout vctrl, rstb, fdiv, vss;
    electrical vctrl, rstb, fdiv, vss;
    electrical theta;                       // internal: the divider's phase, 1 V = 1 rad

    parameter real f0   = 2.4e9   from (0:inf);   // Hz at vctrl = v0
    parameter real kvco = -48e6;                  // Hz/V at v0
    parameter real v0   = 0.9;                    // V
    parameter real k2   = 0.0;                    // Hz/V^2
    parameter real cin  = 0.0     from [0:inf);   // F, the varactor control port
    parameter real vdd  = 1.8     from (0:inf);   // V, output swing and rstb threshold (vdd/2)
    parameter real n    = 24.0    from (1:inf);   // divide ratio
    parameter real tdiv = 0.0     from [0:inf);   // s, oscillator edge to fdiv edge
    parameter real tfirst = 0.0   from [0:inf);   // s, release to the first fdiv edge (0: n/f0 + tdiv)
    parameter real duty = 0.25    from (0:0.5];   // share of the period that fdiv is high
    parameter real ksq  = 40.0    from (0:inf);   // edge sharpness: 10-90 % in about 1/(6 ksq) of a period
    parameter real fmin = 1e6     from (0:inf);   // Hz, the frequency never falls below this
    parameter real tedge = 0.1e-12 from [0:inf);  // s, a step ends this far past a rising edge
    parameter real nedge = 200.0  from (1:inf);   // edges nearer than 1/nedge of a period bound the step

    real dv, f, at_op, run, armed, x, cyc, t_edge, theta0;

    analog begin
        dv = V(vctrl, vss) - v0;
        f = max(f0 + kvco * dv + k2 * dv * dv, fmin);
        at_op = ($abstime > 0.0) ? 0.0 : 1.0;
        run = 0.5 * (1.0 + tanh((V(rstb, vss) - 0.5 * vdd) / (0.02 * vdd)));

        // a pure integrator has no operating point: there theta is tied to theta0 instead, the
        // phase from which the first rising edge (x = 2 pi) comes tfirst after the release
        theta0 = (tfirst > 0.0) ? `M_TWO_PI * (1.0 + f * (tdiv - tfirst) / n) : 0.0;
        I(theta) <+ ddt(V(theta)) - (1.0 - at_op) * `M_TWO_PI * f / n * run
            + at_op * (V(theta) - theta0);

        armed = 0.5 * (1.0 + tanh(4.0 * (V(theta) - `M_PI)));
        x = V(theta) - `M_TWO_PI * f * tdiv / n;
        V(fdiv, vss) <+ vdd * armed * 0.5
            * (1.0 + tanh(ksq * (cos(x - `M_PI * duty) - cos(`M_PI * duty))));

        I(vctrl, vss) <+ cin * ddt(V(vctrl, vss));

        // time to the next rising edge of fdiv at the present frequency; bounds the step only
        cyc = x / `M_TWO_PI;
        t_edge = (1.0 - (cyc - floor(cyc))) * n / f;
        if (tedge > 0.0 && at_op == 0.0 && armed > 0.5 && t_edge + tedge < n / (nedge * f))
            $bound_step(t_edge + tedge);
    end
endmodule
