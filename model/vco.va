// LAZOR behavioural oscillator, for OpenVAF (continuous time only: no idt, idtmod, timer,
// cross, transition or absdelay, which compile under OpenVAF and give wrong results here).
//
//   f(vctrl)   = f0 + kvco (vctrl - v0) + k2 (vctrl - v0)^2        (Hz; kvco < 0 for LAZOR)
//   d phi / dt = 2 pi f(vctrl)                                     (phi: rad, the state node)
//   outp       = vdd/2 (1 + tanh(ksq sin phi)),  outn its complement (smooth square)
//   I(vctrl)   = cin d vctrl / dt                                  (the varactor control port)
//
// The phase is the voltage of an internal node whose only element is a unit capacitor charged
// by 2 pi f. A pure integrator has no operating point, so at the operating point (t = 0) the
// node is tied to 0 by a unit conductance instead and the transient integrates from phi = 0.
// The phase grows without bound (3e4 rad in 2 us): double precision holds it to 1e-11 rad, the
// node's equation is linear (Newton solves it at once), and its tolerance check loosens as it
// grows, so its accuracy is the integration rule's and the step is the deck's (50 a cycle).
//
// Rising edges land on a time point: a digital bridge after outp (the deck's divider) reads a
// crossing at the first time point past it, up to one step (8 ps) late, a jitter the loop
// would track. While the next rising edge of outp (phi = 2 pi k) is nearer than 1/nedge of a
// cycle (more than the deck's step of 1/50), the step
// is bounded to end tedge past it ($bound_step, a bound on the next step, not an event), so
// the bridge sees each edge tedge late, a fixed delay. tedge = 0 turns this off.
//
// Ports: vctrl, outp, outn, vss. Build: openvaf model/vco.va -o build/model/vco.osdi

`include "constants.vams"
`include "disciplines.vams"

module lazor_vco(vctrl, outp, outn, vss);
    inout vctrl, outp, outn, vss;
    electrical vctrl, outp, outn, vss;
    electrical phi;                         // internal: the phase, 1 V = 1 rad

    parameter real f0   = 2.4e9   from (0:inf);   // Hz at vctrl = v0
    parameter real kvco = -48e6;                  // Hz/V at v0, negative for LAZOR (R2)
    parameter real v0   = 0.9;                    // V, where f = f0 and the slope is kvco
    parameter real k2   = 0.0;                    // Hz/V^2, curvature fitted to a tuning table
    parameter real cin  = 0.0     from [0:inf);   // F, the varactor control port on vctrl
    parameter real vdd  = 1.8     from (0:inf);   // V, output swing
    parameter real ksq  = 8.0     from (0:inf);   // squareness: edges take ~1/(pi ksq) a cycle
    parameter real fmin = 1e6     from (0:inf);   // Hz, the frequency never falls below this
    parameter real tedge = 0.1e-12 from [0:inf);  // s, a step ends this far past a rising edge
    parameter real nedge = 40.0   from (1:inf);   // edges nearer than 1/nedge cycle bound the step

    real dv, f, at_op, cyc, t_edge;

    analog begin
        dv = V(vctrl, vss) - v0;
        f = max(f0 + kvco * dv + k2 * dv * dv, fmin);
        at_op = ($abstime > 0.0) ? 0.0 : 1.0;     // 1 only at the operating point

        I(phi) <+ ddt(V(phi)) - (1.0 - at_op) * `M_TWO_PI * f + at_op * V(phi);

        V(outp, vss) <+ 0.5 * vdd * (1.0 + tanh(ksq * sin(V(phi))));
        V(outn, vss) <+ 0.5 * vdd * (1.0 - tanh(ksq * sin(V(phi))));

        I(vctrl, vss) <+ cin * ddt(V(vctrl, vss));

        // time to the next rising edge at the present frequency; bounds the step only
        cyc = V(phi) / `M_TWO_PI;
        t_edge = (1.0 - (cyc - floor(cyc))) / f;
        if (tedge > 0.0 && at_op == 0.0 && t_edge + tedge < 1.0 / (nedge * f))
            $bound_step(t_edge + tedge);
    end
endmodule
