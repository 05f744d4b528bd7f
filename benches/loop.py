#!/usr/bin/env python3
"""LAZOR loop bench: the behavioural loop and the whole transistor loop at this corner.

    python3 benches/loop.py loop     (signoff command bench `loop`, every leaf cell)

At the corner that signoff sets (its header and the leaf cells' netlist), it
 1. measures the blocks that the behavioural loop needs, with the same cells: the oscillator's
    tuning at the fixed band (frequency at vctrl 0.7, 0.9 and 1.1 V), the pump current at the fixed
    code from the bias cell's reference, the filter's R, C1 and C2 and the oscillator's vctrl port;
 2. runs the behavioural loop (model/loop_beh.sp through model/beh.py) with those values, from
    vctrl = c1top = 0.9 V (the middle tap, where calibration leaves the loop);
 3. runs the whole transistor PLL (netlist/pll.spice) from the same start (the same codes, vctrl and
    c1top by .ic) for TSTOP, and measures both runs the same way from their fdiv edges.
It prints, as `name = number`:
    locked        1 when the transistor loop's mean frequency over the last 0.5 us is within 10 ppm
                  of N*f_ref and pe stays low over that window, else 0
    settle_ratio  the transistor loop's settling time over the behavioural loop's (fdiv periods
                  within SETTLE_PPM of 1/f_ref from then on)
    power_mw      supply power of the locked transistor PLL with both 0.5 pF loads (last 0.5 us)
and beside them the measured block values, each block's power and both settling times.

Until the control logic exists (next issue), the band and pump codes are fixed levels read from
the osc bench at each corner (CODES below); the bench does not search for them.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import ROOT, BenchError, corner_env, run, values, read_raw, rising_edges, \
    settle_time, mean_freq  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model"))

F_REF = 100e6          # reference, Hz (the specification's nominal 100 MHz)
P_DIV = 4              # divider setting: N = 2*(8+p) = 24
N_DIV = 2 * (8 + P_DIV)
TSTOP = 2e-6           # transistor run, s (the design review, R8: at most 2 us)
WINDOW = 0.5e-6        # the lock window at the end of the run, s
SETTLE_PPM = 100.0     # settling: every fdiv period within this of 1/f_ref from then on
LOCK_PPM = 10.0        # locked: mean frequency error over WINDOW at most this
V_START = 0.9          # vctrl and c1top at the start (the middle tap)
STEPS = 50             # time steps a cycle of the oscillator

# Fixed codes, one set a corner: the band whose frequency at vctrl = 0.9 V is nearest N*f_ref in
# the osc bench at that corner (tt: band 13, 2.398 GHz; ss_hot: band 7; ff_cold: band 20), and the
# pump code that puts the crossover near 2 MHz with that band's K_vco and the filter (model/loop.py,
# icp_for_crossover). The control logic's band search and trim replace this table (next issue).
CODES = {
    "tt": {"band": 13, "icp": 12},
    "ss_hot": {"band": 7, "icp": 15},
    "ff_cold": {"band": 20, "icp": 12},
}

SUPPLIES = ["vdd", "vdd_vco", "vdd_buf", "vdd_drv", "vdd_div"]
INCLUDES = ["netlist/coil.spice", "netlist/vco.spice", "netlist/divider.spice", "netlist/pll.spice",
            "netlist/lazor.spice"]


def bits(value, width, prefix, vdd):
    """Voltage sources that tie a code's bits to fixed levels, MSB first."""
    return "".join("V%s%d %s%d 0 %g\n" % (prefix, i, prefix, i, vdd if (value >> i) & 1 else 0.0)
                   for i in reversed(range(width)))


def head(env, title):
    inc = "".join(".include %s\n" % os.path.join(ROOT, p) for p in INCLUDES)
    return ("%s\n.include %s\n.include %s\n%s.param vdd=%g\n.option method=trap\n"
            % (title, env["header"], env["netlist"], inc, env["vdd"]))


def measure_vco(env, band):
    """Oscillator frequency at the fixed band for vctrl = 0.7, 0.9, 1.1 V (tank loaded by cml_buf)."""
    vdd = env["vdd"]
    tstep = 1.0 / (2.4e9 * STEPS)
    deck = head(env, "loop bench: oscillator tuning at the fixed band") + (
        "Vdd vdd 0 {vdd}\n" + bits(band, 5, "b", vdd) +
        "Vpd pdn 0 0\nIvco ibv 0 100u\nIbuf ibb 0 50u\n"
        "Vc vctrl 0 pwl(0 0.7 30n 0.7 30.1n 0.9 60n 0.9 60.1n 1.1 90n 1.1)\n"
        "xvco vdd 0 outp outn vctrl b4 b3 b2 b1 b0 ibv pdn vco\n"
        "xbuf vdd 0 outp outn ibb bp bn cml_buf\n"
        ".ic v(outp)=1.0 v(outn)=0.8\n"
        ".control\nset num_threads=1\nset filetype=binary\n"
        "tran %g 90n 0 %g\nwrite vco.raw v(outp) v(outn)\n.endc\n.end\n" % (tstep, tstep))
    run(deck, "vco", env["dir"])
    r = read_raw(os.path.join(env["dir"], "vco.raw"))
    edges = rising_edges(r["time"], r["v(outp)"] - r["v(outn)"], 0.0)
    f = [mean_freq(edges, t0 + 15e-9, t0 + 29.5e-9) for t0 in (0.0, 30e-9, 60e-9)]
    return np.array([0.7, 0.9, 1.1]), np.array(f)


def measure_pump(env, code, vctrl):
    """Pump current at the fixed code from the bias cell's reference, up and down, at vctrl."""
    vdd = env["vdd"]
    out = []
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        deck = head(env, "loop bench: pump current %s" % name) + (
            "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVen en 0 {vdd}\n" + bits(code, 5, "icp", vdd) +
            "Vup up 0 %g\nVupb upb 0 %g\nVdn dn 0 %g\nVdnb dnb 0 %g\n"
            % (vdd * up, vdd * (1 - up), vdd * dn, vdd * (1 - dn)) +
            "xbias vdd 0 pd iref ibv ibb ibd bias\n"
            "Vbv ibv 0 1.0\nVbb ibb 0 1.0\nVbd ibd 0 1.0\n"
            "xcp vdd 0 up upb dn dnb en icp4 icp3 icp2 icp1 icp0 iref vctrl cp\n"
            "Vc vctrl 0 %g\n.control\nset num_threads=1\nop\nlet i = i(Vc)*1e6\n"
            "echo \"i_ua = $&i\"\n.endc\n.end\n" % vctrl)
        v = values(run(deck, "pump_" + name, env["dir"]), ["i_ua"])
        out.append(v["i_ua"])
    i_up, i_dn = out[0], -out[1]   # i(Vc) > 0: current delivered into vctrl (up); dn gives < 0
    return i_up * 1e-6, i_dn * 1e-6


def measure_filter(env):
    """R, C1 and C2 of the filter cell, from its impedance at vctrl at three frequencies."""
    deck = head(env, "loop bench: filter impedance") + (
        "Iac 0 vctrl dc 0 ac 1\nxlpf vctrl c1top 0 lpf\nRdc vctrl 0 1e12\n"
        ".control\nset num_threads=1\n"
        "ac lin 1 1k 1k\nlet c12 = -1/(2*pi*1e3*imag(v(vctrl)))\necho \"c12_f = $&c12\"\n"
        "ac lin 1 1g 1g\nlet c2 = -1/(2*pi*1e9*imag(v(vctrl)))\necho \"c2_f = $&c2\"\n"
        "ac lin 1 2meg 2meg\nlet re = real(v(vctrl))\nlet im = imag(v(vctrl))\n"
        "echo \"zre = $&re\"\necho \"zim = $&im\"\n.endc\n.end\n")
    v = values(run(deck, "filter", env["dir"]), ["c12_f", "c2_f", "zre", "zim"])
    c2 = v["c2_f"]
    c1 = v["c12_f"] - c2
    # Z = 1/(jw C2) || (R + 1/(jw C1)): solve for R at 2 MHz from the admittance
    w = 2 * np.pi * 2e6
    y = 1.0 / complex(v["zre"], v["zim"]) - 1j * w * c2
    r = (1.0 / y).real
    return r, c1, c2


def measure_port(env, band):
    """Small-signal capacitance of the oscillator's vctrl port at 0.9 V (oscillator powered down)."""
    vdd = env["vdd"]
    deck = head(env, "loop bench: vctrl port") + (
        "Vdd vdd 0 {vdd}\n" + bits(band, 5, "b", vdd) +
        "Vpd pdn 0 {vdd}\nIvco ibv 0 0\n"
        "Vc vctrl 0 dc 0.9 ac 1\nxvco vdd 0 outp outn vctrl b4 b3 b2 b1 b0 ibv pdn vco\n"
        ".control\nset num_threads=1\nac lin 1 10meg 10meg\nlet c = -imag(i(Vc))/(2*pi*1e7)\n"
        "echo \"cport_f = $&c\"\n.endc\n.end\n")
    return values(run(deck, "port", env["dir"]), ["cport_f"])["cport_f"]


# fcnt is gated off in lock (en = 0, its clock stopped at the gate), so the lock deck holds it as
# the load that its clock pin puts on the divider's /2 output; its 306 idle devices were 40 % of
# the deck's run time (doc/notes/run-times.md). fcnt_tb measures the counter itself at every corner.
FCNT_IDLE = """* fcnt, gated off in lock: its clock-gate and retiming inputs (about 10 fF) and 10 fF of wire
.subckt fcnt vdd vss clk en clr cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
Cclk clk vss 20f
.ends fcnt
"""


def transistor_loop(env, band, icp):
    """The whole transistor PLL, fcnt held as its idle load, from vctrl = c1top = V_START;
    returns its waveforms."""
    vdd = env["vdd"]
    tstep = 1.0 / (2.4e9 * STEPS)
    sup = "".join("V%s %s 0 {vdd}\n" % (n, n) for n in SUPPLIES)
    deck = head(env, "loop bench: the whole transistor PLL, codes fixed (band %d, icp %d)"
                % (band, icp)) + FCNT_IDLE + sup + (
        "* ref: a smooth square (tanh of a sine, 20-80 %% edges near 50 ps), first rising edge at\n"
        "* 2 ns; a pulse source's breakpoints stopped ngspice beside the oscillator\n"
        "* (doc/notes/polarity-breakpoints.md)\n"
        "Bref ref 0 v = {vdd/2} * (1 + tanh(44 * sin(2*pi*%g*(time - 2n))))\n" % F_REF +
        "xlz vdd vdd_vco vdd_buf vdd_drv vdd_div 0 ref clk_p clk_n vctrl c1top fdiv pe vlo vhi lazor"
        " band=%d icp=%d p=%d\n" % (band, icp, P_DIV) +
        "* the converter's clock load\nCp clk_p 0 0.5p\nCn clk_n 0 0.5p\n"
        "* KLU: about 1.2 times faster on this deck of some 900 devices; gmin 1e-10 S (10 GOhm):\n"
        "* with KLU and the default gmin the operating point failed at ff_cold\n"
        "* (doc/notes/loop-op-ff-cold.md)\n.option klu gmin=1e-10\n"
        ".ic v(vctrl)=%g v(c1top)=%g v(xlz.xpll.outp)=1.0 v(xlz.xpll.outn)=0.8\n" % (V_START, V_START) +
        ".control\nset num_threads=1\nset filetype=binary\n"
        "tran %g %g 0 %g\n" % (tstep, TSTOP, tstep) +
        "write pll.raw v(ref) v(fdiv) v(vctrl) v(pe) v(clk_p) %s\n.endc\n.end\n"
        % " ".join("i(V%s)" % n for n in SUPPLIES))
    run(deck, "pll", env["dir"])
    return read_raw(os.path.join(env["dir"], "pll.raw"))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop",):
        raise SystemExit("usage: loop.py loop")
    env = corner_env()
    if env["corner"] not in CODES:
        raise BenchError("no fixed codes for corner %s" % env["corner"])
    band, icp = CODES[env["corner"]]["band"], CODES[env["corner"]]["icp"]
    vdd = env["vdd"]
    f_out = N_DIV * F_REF

    # 1. blocks
    vc, fv = measure_vco(env, band)
    a2, a1, a0 = np.polyfit(vc, fv, 2)
    roots = np.roots([a2, a1, a0 - f_out])
    roots = [x.real for x in roots if abs(x.imag) < 1e-9 and 0.3 <= x.real <= 1.5]
    if not roots:
        raise BenchError("band %d does not reach %.4g GHz within 0.3-1.5 V (f = %s)"
                         % (band, f_out / 1e9, ", ".join("%.4f" % (x / 1e9) for x in fv)))
    v_lock = min(roots, key=lambda x: abs(x - 0.9))
    k_lock = 2 * a2 * v_lock + a1
    i_up, i_dn = measure_pump(env, icp, v_lock)
    r, c1, c2 = measure_filter(env)
    cport = measure_port(env, band)
    print("f_v0p9_ghz = %.6f" % (fv[1] / 1e9))
    print("kvco_mhzv = %.3f" % (k_lock / 1e6))
    print("v_lock_est = %.4f" % v_lock)
    print("icp_up_ua = %.3f" % (i_up * 1e6))
    print("icp_dn_ua = %.3f" % (i_dn * 1e6))
    print("r_kohm = %.3f" % (r / 1e3))
    print("c1_pf = %.4f" % (c1 * 1e12))
    print("c2_pf = %.4f" % (c2 * 1e12))
    print("cport_pf = %.4f" % (cport * 1e12))

    # 2. the whole transistor loop from vctrl = c1top = V_START
    wall0 = time.time()
    w = transistor_loop(env, band, icp)
    wall = time.time() - wall0
    t = w["time"]
    edges = rising_edges(t, w["v(fdiv)"], vdd / 2)
    ref_edges = rising_edges(t, w["v(ref)"], vdd / 2)
    if len(edges) < 3 or len(ref_edges) < 3:
        raise BenchError("the transistor loop gave %d fdiv and %d ref edges" % (len(edges), len(ref_edges)))
    t_tr = settle_time(edges, F_REF, SETTLE_PPM)
    f_mean = mean_freq(edges, TSTOP - WINDOW, TSTOP)
    f_err_ppm = (f_mean / F_REF - 1.0) * 1e6
    last = t >= TSTOP - WINDOW
    pe_max = float(np.max(w["v(pe)"][last]))
    locked = int(abs(f_err_ppm) <= LOCK_PPM and pe_max < vdd / 2)

    # 3. the behavioural loop with the measured values, from the same start: the same vctrl and
    # c1top, and its first reference edge placed at the transistor run's offset from fdiv's first edge
    import beh  # model/beh.py
    bdir = os.path.join(env["dir"], "beh")
    os.makedirs(bdir, exist_ok=True)
    t_div = 1e-9
    f0 = fv[1]
    t_fd1_model = t_div + (N_DIV - N_DIV // 2 - 1) / f0
    offset = edges[0] - ref_edges[0]          # fdiv's first edge after ref's, transistor run
    tdref = (t_fd1_model - offset - 2e-9) % (1.0 / F_REF) + 2e-9
    params = {"fref": F_REF, "icp": 0.5 * (i_up + i_dn), "kvco": 2 * a2 * vc[1] + a1, "v0": vc[1],
              "f0": f0, "k2": a2, "cin": cport, "r": r, "c1": c1, "c2": c2, "n": N_DIV,
              "tdiv": t_div, "tdref": tdref, "vctrl0": V_START, "c1top0": V_START, "tstop": TSTOP,
              "settle_ppm": SETTLE_PPM}
    b = beh.run(params, bdir)
    t_beh = b["t_settle_fdiv_us"]

    def power(src):
        return float(-np.trapezoid(w["i(v%s)" % src][last], t[last]) / WINDOW * vdd * 1e3)
    p = {k: power(s) for k, s in (("bias_pfd_cp_vtap", "vdd"), ("vco", "vdd_vco"),
                                  ("cml_buf", "vdd_buf"), ("clk_drv", "vdd_drv"),
                                  ("divider_fcnt", "vdd_div"))}
    if t_beh is not None:
        print("t_settle_beh_us = %.4f" % t_beh)
    print("f_err_ppm_beh = %.3f" % b["f_err_fdiv_ppm"])
    if t_tr is not None:
        print("t_settle_tr_us = %.4f" % (t_tr * 1e6))
    print("f_err_ppm_tr = %.3f" % f_err_ppm)
    print("vctrl_final_tr = %.4f" % float(np.mean(w["v(vctrl)"][last])))
    for k, v in p.items():
        print("p_%s_mw = %.3f" % (k, v))
    print("pll_points = %d" % len(t))
    print("pll_wall_s = %.0f" % wall)
    print("locked = %d" % locked)
    print("power_mw = %.3f" % sum(p.values()))
    if t_tr is None or t_beh is None:
        # not a failed simulation: a loop did not settle, so the ratio has no value (the row fails)
        print("loop bench: a loop did not settle within %g us (transistor %s, model %s); "
              "settle_ratio unmeasured" % (TSTOP * 1e6, t_tr, t_beh), file=sys.stderr)
    else:
        print("settle_ratio = %.3f" % (t_tr / (t_beh * 1e-6)))


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # BenchError, the model's BehError, or a bug: the bench fails
        import traceback
        traceback.print_exc()
        print("loop bench: %s" % e, file=sys.stderr)
        sys.exit(1)
