#!/usr/bin/env python3
"""LAZOR model bench: this corner's block benches, then the behavioural loop's cold starts.

    python3 benches/model.py        signoff command bench `model` (every leaf cell)

Blocks, measured at this corner through the header and netlist that signoff gives, each run anew:
 taps     vtap's tap voltages, output resistance and window comparator trips (vtap_tb.sp's
          circuits, at operating points and on short ramps)
 tuning   every band at the middle tap, then the bands that the search ends on at the three
          references and the band after the 100 MHz one ramped over the vctrl window, with the
          osc bench's deck and schedule (benches/osc.py); the other bands take the nearest
          ramped band's slope through their frequency at the tap
 pfd      the detector's reset width
 pump     I_cp for every code, up and down, and its charge per unit phase error into the real
          vctrl node at the nominal code, at each tap (benches/loop.py)
 node     R, C1 and the rest of the vctrl node (benches/loop.py)
 divider  the delay from the oscillator to fdiv, the first edge after a release and the
          oscillator's vctrl port (benches/loop.py)
 fcnt     a 32-period count of a 1.2 GHz clock
 startup  bias, oscillator and div2 from 0 V (benches/startup.py)

Model (model/vco.va through OpenVAF, ctrl and a counter through Verilator and d_cosim): a cold
start at f_ref of 97.5, 100 and 102.5 MHz, from the enable write through the band search, the
trim, the release and lock; the 100 MHz run goes on with the oscillator drifting up until vctrl
crosses vhi, which ctrl must answer with one band step, keeping lock.

Prints (name = number): lock_us (the slowest of the three cold starts, from the enable write to
lock), f_err_ppm (the largest mean frequency error over the last microsecond of a lock run),
bw_mhz and pm_deg (model/loopmath.py at the local slope of the tuning where each run locked, and
where a band-search error of 0.6 step either side of the 0.9 V tap would leave it, each with the
trim's codes on its pair of taps (the run's own and those of each trim count one higher; at a
search error's point, that side's pair) and the pump's gain at that vctrl; then every f_ref over
the range in F_SWEEP steps the same way: bw_mhz is the one farthest from 2 MHz, pm_deg the
least), drift_steps and drift_lock_kept, and the block figures.
"""
import contextlib
import importlib.util
import io
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from spice import ROOT, BenchError, finite, corner_env, run, values  # noqa: E402
import osc  # noqa: E402  (benches/osc.py: the oscillator deck and its windows)

import loop as bench  # noqa: E402  (benches/loop.py)

sys.path.insert(0, os.path.join(ROOT, "model"))
import cal  # noqa: E402  (model/cal.py)
import loopmath  # noqa: E402  (model/loopmath.py)
import beh  # noqa: E402  (model/beh.py: compile_va)

P_DIV = 4
N_DIV = 2 * (8 + P_DIV)
F_REFS = (97.5e6, 100e6, 102.5e6)
F_SWEEP = 5e3                  # the reference's steps over its range for bw_mhz and pm_deg: a
                               # step moves each 512-cycle count by about 0.3 and the lock point
                               # by about 2 mV, so every count, band and code is read
PUMP_EARLY = (2, 12)           # reference cycles of the pump gain's windows: the first ten,
PUMP_LATE = (20, 30)           # and the steady state, once what the node gives back has returned
                               # (with an off slice's switches held open, cycles 2-12 already read
                               # within 1 % of cycles 40-60 at tt, ss_hot, ss cold and ff_cold; at
                               # ff, 1.89 V, 125 C cycles 20-30 read 0.872 against 0.905, so the
                               # model's gain there is 4 % low)
CODE_NOM = 14
FC_TARGET = 2e6
SEARCH_ERR = 0.6               # band steps either side of the 0.9 V tap
CTRL_START = 0x19              # CTRL: enable, ld_en, auto_recal

T0 = 3e-9                      # first rising ref edge
K_RST = 2                      # rst_n released before this ref edge
K_WRITE = 5                    # the enable write is taken on this ref edge
T_LOCKRUN = 26e-6              # a cold start's run; f_err over its last microsecond
T_DRIFT = 8e-6                 # the drift after it (100 MHz run)
T_AFTER = 6e-6                 # and the watch after the drift stops
T_PE = 1e-9                    # pe: a detector pulse longer than this (the pfd's RC delay)


def print_fig(name, value, fmt="%.6g"):
    print(("%s = " + fmt) % (name, value))


def sub_env(env, name):
    """signoff's environment with a run folder of its own, for a bench run as a child."""
    d = os.path.join(env["dir"], name)
    os.makedirs(d, exist_ok=True)
    e = dict(os.environ, SIGNOFF_DIR=d)
    return e, d


# ---- blocks ----

def held_tuning(env, v09):
    """Every band's frequency with vctrl held at the middle tap (osc.py's oscillator deck):
    {band: Hz}. The band search reads nothing else of the bands that the loop never runs in."""
    _, d = sub_env(env, "osc")
    vc, bits, win, tstop = osc.held_schedule(v09)
    wave, _ = osc.simulate(env["header"], env["netlist"], d, env["vdd"], vc, bits, tstop, "held")
    r = osc.measure(wave, win, env["vdd"], False)
    if r["errors"] or len(r["held"]) != cal.BANDS:
        raise BenchError("held tuning: %s" % "; ".join(r["errors"] or ["a band is missing"]))
    return r["held"]


def ramped_tuning(env, bands):
    """The osc bench's ramps up and down on each of bands (ascending), with its settling after each
    band switch: {band: (vctrl, f in Hz)}, the static ends and the cycles between them."""
    _, d = sub_env(env, "osc")
    order = sorted(bands)
    vc, bits, win, tstop = osc.schedule(order, port=False)
    wave, _ = osc.simulate(env["header"], env["netlist"], d, env["vdd"], vc, bits, tstop, "ramps")
    r = osc.measure(wave, win, env["vdd"], False)
    if r["errors"]:
        raise BenchError("ramped tuning: %s" % "; ".join(r["errors"]))
    curves = {}
    for b, pts in osc.tuning_points(r, order).items():
        v, f = np.array(pts).T
        finite("tuning of band %d" % b, v, f)
        if len(v) < 8:
            raise BenchError("band %d has %d tuning points" % (b, len(v)))
        curves[b] = (v, f)
    return curves


def search_bands(f_at, n=None):
    """The band that the search ends on at each reference, from each band's frequency at the
    middle tap ({band: Hz}), and the bands that the model runs in: every band from the one
    below the slowest reference's to the one above the fastest's (the references between them
    end in those, and ctrl's counts can end one band from the arithmetic's where a target sits near
    a band edge), and the code after the 100 MHz band, where the drift through vhi steps it."""
    n = N_DIV if n is None else n
    found = {}
    for fref in F_REFS:
        band, ok, _ = cal.band_search(lambda b, cyc: cal.count(f_at[b], fref, cyc), n)
        if not ok:
            raise BenchError("the band search finds no band at %.4g MHz" % (fref / 1e6))
        found[fref] = band
    mid = found[100e6]
    ramped = set(range(min(found.values()) - 1, max(found.values()) + 2)) | {mid + 1, mid + 2}
    ramped = {b for b in ramped if 0 <= b < cal.BANDS}
    return found, sorted(ramped)


def fill_table(table, f_held, v_tap, v0):
    """Bands without a ramp take the nearest ramped band's slope terms (the lower one on a tie),
    moved so that the cubic gives the band's held frequency at the tap."""
    if not table:
        raise BenchError("no ramped band to take a slope from")
    out = dict(table)
    x = v_tap - v0
    for b in range(cal.BANDS):
        if b in table:
            continue
        near = min(table, key=lambda c: (abs(c - b), c))
        _, c1, c2, c3 = table[near]
        out[b] = (float(f_held[b] - (c1 * x + c2 * x * x + c3 * x ** 3)), c1, c2, c3)
    return out


def fit_table(curves, v0):
    """One cubic a band about v0 (Hz, Hz/V, Hz/V^2, Hz/V^3) and its worst error (ppm)."""
    table, worst = {}, 0.0
    for b, (v, f) in curves.items():
        c3, c2, c1, c0 = np.polyfit(v - v0, f, 3)
        worst = max(worst, float(np.max(np.abs(np.polyval([c3, c2, c1, c0], v - v0) / f - 1))))
        table[b] = (float(c0), float(c1), float(c2), float(c3))
    return table, worst * 1e6


def table_f(coef, v, v0, vmin, vmax):
    """The band's frequency at v as model/vco.va computes it: the cubic, its tangent outside."""
    c0, c1, c2, c3 = coef
    x = min(max(v, vmin), vmax) - v0
    f = c0 + c1 * x + c2 * x * x + c3 * x ** 3
    return f + (c1 + 2 * c2 * x + 3 * c3 * x * x) * (v - (x + v0))


def table_k(coef, v, v0, vmin, vmax):
    """df/dv (Hz/V) of the band at v, the tangent's outside the range."""
    c0, c1, c2, c3 = coef
    x = min(max(v, vmin), vmax) - v0
    return c1 + 2 * c2 * x + 3 * c3 * x * x


def solve_v(coef, f_target, v0, vmin, vmax, lo=0.0, hi=1.8):
    """vctrl where the band gives f_target (the tuning falls as vctrl rises), by bisection."""
    g = lambda v: table_f(coef, v, v0, vmin, vmax) - f_target  # noqa: E731
    if g(lo) < 0 or g(hi) > 0:
        raise BenchError("the band does not reach %.4f GHz between %.1f and %.1f V"
                         % (f_target / 1e9, lo, hi))
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if g(mid) > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def pump_codes(env, vctrl):
    """DC pump current (A) of every code, into vctrl (up) and out of it (dn), in one run."""
    vdd = env["vdd"]
    lines = [bench.head(env, "model bench: pump current of every code"),
             "Vdd vdd 0 {vdd}\nVpd pd 0 0\nVen en 0 {vdd}\n", bench.bits(0, 6, "icp", vdd),
             "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
             "xbias vdd 0 pd iref ibv ibb ibd bias\nVbv ibv 0 1.0\nVbb ibb 0 1.0\nVbd ibd 0 1.0\n"
             "xcp vdd 0 up upb dn dnb en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl cp\n"
             "Vc vctrl 0 %g\n.control\nset num_threads=1\n" % vctrl]
    codes = range(cal.CODE_MIN, cal.CODE_MAX + 1)
    for code in codes:
        for k in range(6):
            lines.append("alter vicp%d dc = %g\n" % (k, vdd if (code >> k) & 1 else 0.0))
        for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            lines.append("alter vup dc = %g\nalter vupb dc = %g\nalter vdn dc = %g\n"
                         "alter vdnb dc = %g\nop\nlet i = i(vc)*1e6\necho \"i%s%02d_ua = $&i\"\n"
                         % (vdd * up, vdd * (1 - up), vdd * dn, vdd * (1 - dn), name, code))
    lines.append(".endc\n.end\n")
    names = ["i%s%02d_ua" % (n, c) for c in codes for n in ("up", "dn")]
    v = values(run("".join(lines), "pump_codes", env["dir"]), names)
    # i(Vc) > 0: current delivered into vctrl (up); dn gives < 0
    i_up = {c: v["iup%02d_ua" % c] * 1e-6 for c in codes}
    i_dn = {c: -v["idn%02d_ua" % c] * 1e-6 for c in codes}
    return i_up, i_dn


PFD_DECK = """
* ref and fb in phase, each through its own input buffer; the outputs loaded as in pll (the
* pump's nfet steering gates on up, its pfet ones on dn)
Vdd vdd 0 {vdd}
Bck cks 0 v = {vdd/2}*(1 + tanh(44*sin(2*pi*100e6*(time - 3n))))
xr vdd 0 cks ref refbuf
xf vdd 0 cks fb refbuf
X1 vdd 0 ref fb 0 up upb dn dnb pe pfd
Cu up 0 60f
Cub upb 0 60f
Cd dn 0 120f
Cdb dnb 0 120f
.ic v(x1.qu)=0 v(x1.qd)=0
.control
set num_threads=1
tran 2p 26n 0 5p
meas tran wup TRIG v(up) VAL=VHALF RISE=1 TD=20n TARG v(up) VAL=VHALF FALL=1 TD=20n
let reset_ps = wup*1e12
echo "pfd_reset_ps = $&reset_ps"
.endc
.end
"""


def pfd_reset(env):
    """The detector's up pulse (s) with ref and fb in phase: its reset path."""
    deck = bench.head(env, "model bench: pfd reset width") + \
        PFD_DECK.replace("VHALF", "%g" % (env["vdd"] / 2))
    return values(run(deck, "pfd", env["dir"]), ["pfd_reset_ps"])["pfd_reset_ps"] * 1e-12


# The taps and trips as vtap_tb.sp measures them, in two short decks: the tap voltages and output
# resistances need only operating points and a small-signal run, and the comparators see the same
# 70 mV/us ramp as there, over 0.45 V around each trip instead of 1.4 V.
VTAP_DC_DECK = """
* tap codes 01 (0.7 V), 00 (0.9 V) and 10 (1.1 V) into the filter load, 20 uA sinks at ibias
Vs7 s7 0 {vdd}
X7 s7 0 s7 0 s7 ib7 vc7 c17 vlo7 vhi7 vtap
Ib7 ib7 0 20u
XR7 vc7 c17 0 sky130_fd_pr__res_high_po_0p35 L=29.2 mult=1 m=1
Vs9 s9 0 {vdd}
X9 s9 0 s9 0 0 ib9 vc9 c19 vlo9 vhi9 vtap
Ib9 ib9 0 20u
XR9 vc9 c19 0 sky130_fd_pr__res_high_po_0p35 L=29.2 mult=1 m=1
Vs11 s11 0 {vdd}
X11 s11 0 s11 s11 0 ib11 vc11 c111 vlo11 vhi11 vtap
Ib11 ib11 0 20u
XR11 vc11 c111 0 sky130_fd_pr__res_high_po_0p35 L=29.2 mult=1 m=1

* source impedance of each output at the 0.9 V tap, the other output open
VsF sf 0 {vdd}
XF sf 0 sf 0 0 ibF vcF c1F vloF vhiF vtap
IbF ibF 0 20u
VvF vcF 0 DC {vdd/2} AC 1
VsG sg 0 {vdd}
XG sg 0 sg 0 0 ibG vcG c1G vloG vhiG vtap
IbG ibG 0 20u
VvG c1G 0 DC {vdd/2} AC 1

.control
set num_threads=1
op
let v_tap_0p7 = v(c17)
let v_tap_0p9 = v(c19)
let v_tap_1p1 = v(c111)
echo "v_tap_0p7 = $&v_tap_0p7"
echo "v_tap_0p9 = $&v_tap_0p9"
echo "v_tap_1p1 = $&v_tap_1p1"
ac lin 1 10k 10k
let r_vctrl_kohm = 1 / abs(i(vvF)) / 1e3
let r_c1top_kohm = 1 / abs(i(vvG)) / 1e3
echo "r_vctrl_kohm = $&r_vctrl_kohm"
echo "r_c1top_kohm = $&r_c1top_kohm"
.endc
.end
"""

VTAP_TRIP_DECK = """
* taps off, vctrl = c1top ramped at 70 mV/us: up through vhi (2 vdd/3), then down through vlo
* (vdd/3)
VsD sd 0 {vdd}
XD sd 0 0 0 0 ibD vcD vcD vloD vhiD vtap
IbD ibD 0 20u
.param a={2*vdd/3 - 0.25} b={vdd/3 + 0.25}
VrD vcD 0 PWL(0 {a} 1u {a} 7.4286u {a + 0.45} 8.4286u {b} 9.4286u {b} 15.857u {b - 0.45})
.option method=trap xmu=0.49
.control
set num_threads=1
tran 1n 15.857u 0 5n
let vs = v(sd)
let vh = vs[0]/2
let up = (time gt 1u) * (time lt 7.4286u)
let dn = (time gt 9.4286u) * (time lt 15.857u)
let lo = v(vloD) gt vh
let hi = v(vhiD) gt vh
let vlo_trip_v = vecmax(dn * lo * v(vcD))
let vhi_trip_v = vecmin(v(vcD) + 10 * (1 - up * hi))
echo "vlo_trip_v = $&vlo_trip_v"
echo "vhi_trip_v = $&vhi_trip_v"
.endc
.end
"""


def vtap_taps(env):
    """vtap's tap voltages (V) and output resistances (kOhm): {v_tap_0p7, v_tap_0p9, v_tap_1p1,
    r_vctrl_kohm, r_c1top_kohm}."""
    return values(run(bench.head(env, "model bench: vtap taps") + VTAP_DC_DECK, "vtap_dc",
                      env["dir"]),
                  ["v_tap_0p7", "v_tap_0p9", "v_tap_1p1", "r_vctrl_kohm", "r_c1top_kohm"])


def taps_and_trips(env):
    """vtap's tap voltages (V), its output resistances (kOhm) and the comparators' trips (V)."""
    t = vtap_taps(env)
    t.update(values(run(bench.head(env, "model bench: vtap trips") + VTAP_TRIP_DECK, "vtap_trip",
                        env["dir"]), ["vlo_trip_v", "vhi_trip_v"]))
    return t


FCNT_PERIODS = 32

FCNT_DECK = """
.param fclk=1.2e9 ncyc=NCYC tr=40p
.param ton={5n + 20/fclk + 1/(3*fclk)} toff={ton + ncyc/fclk}
Vdd  vdd 0 pwl(0 0 0.5n {vdd})
Vck  ck 0 pulse(0 {vdd} 1n {tr} {tr} {0.5/fclk-tr} {1/fclk})
xck vdd 0 ck clk refbuf
Ven  en  0 pwl(0 0 {ton} 0 {ton+tr} {vdd} {toff} {vdd} {toff+tr} 0)
Vclr clr 0 pwl(0 0 0.5n {vdd} 3n {vdd} 3.1n 0)
xcnt vdd 0 clk en clr c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 fcnt
Bread nread 0 V = u(v(c0)-{vdd/2}) + 2*u(v(c1)-{vdd/2}) + 4*u(v(c2)-{vdd/2})
+ + 8*u(v(c3)-{vdd/2}) + 16*u(v(c4)-{vdd/2}) + 32*u(v(c5)-{vdd/2}) + 64*u(v(c6)-{vdd/2})
+ + 128*u(v(c7)-{vdd/2}) + 256*u(v(c8)-{vdd/2}) + 512*u(v(c9)-{vdd/2})
+ + 1024*u(v(c10)-{vdd/2}) + 2048*u(v(c11)-{vdd/2}) + 4096*u(v(c12)-{vdd/2})
+ + 8192*u(v(c13)-{vdd/2})
.control
set num_threads=1
save nread
tran 16.6p TSTOP
meas tran count find v(nread) at=TREAD
let count_err = count - NCYC
echo "fcnt_count_err = $&count_err"
.endc
.end
"""


def fcnt_deck(periods=FCNT_PERIODS, fclk=1.2e9):
    """fcnt counting `periods` cycles of fclk, read 5.4 ns after its enable falls."""
    t_off = 5e-9 + 20 / fclk + 1 / (3 * fclk) + periods / fclk
    return (FCNT_DECK.replace("NCYC", "%d" % periods)
            .replace("TREAD", "%.4gn" % ((t_off + 5.4e-9) * 1e9))
            .replace("TSTOP", "%.4gn" % ((t_off + 6.4e-9) * 1e9)))


def fcnt_count(env):
    """fcnt's count of FCNT_PERIODS periods of a 1.2 GHz clock (through refbuf), less that."""
    deck = bench.head(env, "model bench: fcnt counts %d periods" % FCNT_PERIODS) + fcnt_deck()
    return values(run(deck, "fcnt", env["dir"]), ["fcnt_count_err"])["fcnt_count_err"]


def startup_time(env):
    """The startup bench's decks, run here in the model bench's own folder: t_start (s)."""
    e, d = sub_env(env, "startup")
    spec = importlib.util.spec_from_file_location("startup_bench", os.path.join(HERE, "startup.py"))
    startup = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(startup)
    saved = os.environ.get("SIGNOFF_DIR")
    out = io.StringIO()
    try:
        os.environ["SIGNOFF_DIR"] = d
        with contextlib.redirect_stdout(out):
            startup.main()
    finally:
        os.environ["SIGNOFF_DIR"] = saved
    with open(os.path.join(d, "startup.txt"), "w") as f:
        f.write(out.getvalue())
    return values(out.getvalue(), ["t_start_ns"])["t_start_ns"] * 1e-9


# ---- the behavioural loop ----

def ternary(var, table):
    """A B-source expression giving table[k] where var is near the integer k (k = 1, 2, ...), and
    0 below 0.5."""
    codes = sorted(table)
    expr = "%.6e" % table[codes[-1]]
    for k in reversed(codes[:-1]):
        expr = "(%s < %.1f) ? %.6e : (%s)" % (var, k + 0.5, table[k], expr)
    return "(%s < 0.5) ? 0 : (%s)" % (var, expr)


def model_deck(m, fref, osdi, lib, drift=0.0, t_drift=1.0, t_stop=T_LOCKRUN):
    """The cold start at fref: ctrl (lib, d_cosim), model/vco.va (osdi) with this corner's band
    table, the detector and pe in XSPICE gates, the measured pump, filter, taps and comparators."""
    vdd = m["vdd"]
    t_rst = T0 + (K_RST - 0.5) / fref
    t_we = T0 + (K_WRITE - 0.5) / fref
    i_dn = {c: m["i_dn"][c] * m["pump_ratio"] for c in m["i_dn"]}
    i_up = {c: m["i_up"][c] * m["pump_ratio"] for c in m["i_up"]}
    table = "".join(" f_%02d=%.9e ka_%02d=%.6e kb_%02d=%.6e kc_%02d=%.6e\n+" % (
        b, c[0], b, c[1], b, c[2], b, c[3]) for b, c in sorted(m["table"].items()))
    wdata = ["one" if (CTRL_START >> k) & 1 else "zero" for k in range(8)]
    return "\n".join([
        "model bench: LAZOR cold start at f_ref = %.4g MHz" % (fref / 1e6),
        ".param vdd=%g" % vdd,
        "",
        "* reference (exact edges; first rising edge at T0), reset and the enable write",
        "Vcn cn 0 0",
        "Aref cn ref osc_ref",
        ".model osc_ref d_osc(cntl_array=[-1 1] freq_array=[%.9e %.9e] duty_cycle=0.5" % (fref, fref),
        "+ init_phase=%.6f rise_delay=1e-12 fall_delay=1e-12)" % (180 - 360 * T0 * fref),
        "Vrst vrst 0 pwl(0 0 %.6e 0 %.6e %g)" % (t_rst, t_rst + 1e-11, vdd),
        "Vwe vwe 0 pwl(0 0 %.6e 0 %.6e %g %.6e %g %.6e 0)" % (
            t_we, t_we + 1e-11, vdd, t_we + 1 / fref, vdd, t_we + 1 / fref + 1e-11),
        "Ain [vrst vwe] [rst_n we] adc_mid",
        ".model adc_mid adc_bridge(in_low=%g in_high=%g rise_delay=1e-12 fall_delay=1e-12)"
        % (vdd / 2, vdd / 2),
        "Aone one pull1",
        ".model pull1 d_pullup(load=1e-15)",
        "Azero zero pull0",
        ".model pull0 d_pulldown(load=1e-15)",
        "",
        "* ctrl and the model's fcnt (model/ctrl_cosim.sv through Verilator); each vector MSB",
        "* first; 100 ps from a ref edge to ctrl's outputs",
        "Actrl [%s zero zero zero we clk2 vhi vlo pe rst_n ref]" % " ".join(reversed(wdata)),
        "+ [fcnt_en cal_err cal_done lock pd div_rstb pfd_rst cp_en p2 p1 p0 tap1 tap0 tap_en",
        "+ icp5 icp4 icp3 icp2 icp1 icp0 band4 band3 band2 band1 band0] ctrl_m",
        ".model ctrl_m d_cosim(simulation=\"%s\" delay=100e-12)" % lib,
        "Aan [band0 band1 band2 band3 band4 pd div_rstb fcnt_en] [b0a b1a b2a b3a b4a pda rstba ena]"
        " dac_vdd",
        ".model dac_vdd dac_bridge(out_low=0 out_high=%g out_undef=%g input_load=1e-15"
        " t_rise=10e-12 t_fall=10e-12)" % (vdd, vdd / 2),
        "Aan1 [icp0 icp1 icp2 icp3 icp4 icp5 tap_en tap0 tap1 cp_en]",
        "+ [i0a i1a i2a i3a i4a i5a tena t0a t1a cpena] dac_one",
        ".model dac_one dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15"
        " t_rise=10e-12 t_fall=10e-12)",
        "",
        "* oscillator, /2 clock and 2/3 chain (model/vco.va), behind the tank's port resistor",
        port_resistor_line(m, "vctrl", "vvar"),
        "Nvco vvar b4a b3a b2a b1a b0a pda rstba ena fdiva clk2a 0 vco_m",
        ".model vco_m lazor_vco v0=%.6g vmin=%.6g vmax=%.6g cin=%.6e vdd=%g n=%d tdiv=%.6e"
        % (m["v0"], m["vmin"], m["vmax"], m["cport"], vdd, N_DIV, m["tdiv"]),
        "+ tfirst=%.6e tstart=%.6e drift=%.6e tdrift=%.6e tdrift_end=%.6e" % (
            m["tfirst"], m["tstart"], drift, t_drift, t_drift + T_DRIFT),
        "+" + table.rstrip("+").rstrip("\n"),
        "Aout [fdiva clk2a] [fdiv clk2] adc_mid",
        "",
        "* detector: two flip-flops on 1, reset by their AND through the measured reset path or",
        "* by pfd_rst",
        "Aup one ref null rstp up upb dff",
        "Adn one fdiv null rstp dn dnb dff",
        ".model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0"
        " rise_delay=1e-12 fall_delay=1e-12)",
        "Aboth [up dn] both and_rst",
        ".model and_rst d_and(rise_delay=%.6e fall_delay=20e-12 input_load=1e-15)" % m["trst"],
        "Arst [both pfd_rst] rstp or1",
        ".model or1 d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)",
        ".model and1 d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)",
        ".model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)",
        "",
        "* pe: a pulse longer than T_PE sets a flag, cleared while ref is low unless still set;",
        "* a flip-flop on the falling ref edge samples it",
        "Aany [up dn] anyp or1",
        "Adly anyp anyd dly_pe",
        ".model dly_pe d_buffer(rise_delay=%.6e fall_delay=%.6e input_load=1e-15)" % (T_PE, T_PE),
        "Along [anyp anyd] long and1",
        "Arefb ref refb inv1",
        "Alongb long longb inv1",
        "Aclr [refb longb] flag_clr and1",
        "Aflag zero zero long flag_clr flag flagb dff",
        "Ape flag refb null null pe peb dff",
        "",
        "* pump, crossed (up discharges vctrl): the measured current of each code, scaled by the",
        "* measured charge per unit phase error into the node; it fades within 0.2 V of a rail",
        "Aupd [up dn] [upa dna] dac_one",
        "Bcode code 0 v = v(i0a) + 2*v(i1a) + 4*v(i2a) + 8*v(i3a) + 16*v(i4a) + 32*v(i5a)",
        "Bidn idn 0 v = %s" % ternary("v(code)", i_dn),
        "Biup iup 0 v = %s" % ternary("v(code)", i_up),
        "Bcp vctrl 0 i = v(cpena)*(v(upa)*v(idn)*0.5*(1 + tanh((v(vctrl) - 0.2)/0.05))",
        "+ - v(dna)*v(iup)*0.5*(1 + tanh((%g - 0.2 - v(vctrl))/0.05)))" % vdd,
        "",
        "* filter and the rest of the vctrl node (the oscillator's port is in vco.va)",
        "Rf vctrl c1top %.6e" % m["r"],
        "Cf1 c1top 0 %.6e" % m["c1"],
        "Cf2 vctrl 0 %.6e" % m["c2"],
        "",
        "* taps: 00 the middle tap, 01 the low, 10 the high; measured values and resistances",
        "Bsel vsel 0 v = (v(t0a) > 0.5 && v(t1a) < 0.5) ? %.6f : ((v(t1a) > 0.5 && v(t0a) < 0.5)"
        " ? %.6f : %.6f)" % (m["v07"], m["v11"], m["v09"]),
        "Btv vctrl 0 i = v(tena)*(v(vctrl) - v(vsel))/%.6e" % m["r_tap"],
        "Btc c1top 0 i = v(tena)*(v(c1top) - v(vsel))/%.6e" % m["r_tap_c1"],
        "",
        "* window comparators at the measured trips",
        "Avhi [vctrl] [vhi] adc_vhi",
        ".model adc_vhi adc_bridge(in_low=%.6f in_high=%.6f rise_delay=1e-12 fall_delay=1e-12)"
        % (m["vhi_trip"], m["vhi_trip"]),
        "Avlo [vctrl] [vlob] adc_vlo",
        ".model adc_vlo adc_bridge(in_low=%.6f in_high=%.6f rise_delay=1e-12 fall_delay=1e-12)"
        % (m["vlo_trip"], m["vlo_trip"]),
        "Avlo2 vlob vlo inv1",
        "",
        "* power-up: vctrl and c1top from 0 V",
        ".ic v(vctrl)=0 v(c1top)=0",
        ".options method=trap",
        ".control",
        "pre_osdi %s" % osdi,
        "set num_threads=1",
        "tran 0.5n %.6e 0 0.5n" % t_stop,
        "set filetype=binary",
        "write model.raw v(vctrl) v(c1top)",
    ] + ["eprint %s > ev_%s.txt" % (n, n) for n in EVENT_NODES] + [
        "let t_end_us = vecmax(time) * 1e6",
        "echo \"t_end_us = $&t_end_us\"",
        ".endc",
        ".end",
        ""])


def port_resistor_line(m, node, var):
    """The tank's series resistor at its vctrl port between node and the varactors' var, or a
    0 V source where the tank has none."""
    if m["r3"] > 0:
        return "R3 %s %s %.6e" % (node, var, m["r3"])
    return "V3 %s %s 0" % (node, var)


EVENT_NODES = ("ref", "fdiv", "lock", "cal_done", "cal_err", "pe", "vlo", "vhi", "band0", "band1",
               "band2", "band3", "band4", "icp0", "icp1", "icp2", "icp3", "icp4", "icp5",
               "div_rstb",
               "pfd_rst", "pd")


def read_events(path):
    """An eprint listing of one digital node as [(time, state)], state 0, 1 or None (unknown).
    A line that is neither a header nor `time state` raises BenchError."""
    if not os.path.isfile(path):
        raise BenchError("no event listing %s" % path)
    out = []
    for line in open(path):
        m = re.match(r"^\s*(\d\.\d+e[-+]\d+)\s+([01UZ])\w*\s*$", line)
        if m:
            out.append((float(m.group(1)), {"0": 0, "1": 1}.get(m.group(2))))
        elif line.strip() and re.match(r"^\s*[-+.\d]", line):
            raise BenchError("unreadable event line in %s: %r" % (path, line.strip()))
    if not out:
        raise BenchError("no events in %s" % path)
    return out


def state_at(events, t):
    """The node's state at time t (its last event at or before t)."""
    s = None
    for te, st in events:
        if te > t:
            break
        s = st
    return s


def edges_of(events, rising=True):
    """Times at which the node rose (or fell)."""
    want, other = (1, 0) if rising else (0, 1)
    return [t for (t, s), (_, p) in zip(events[1:], events[:-1]) if s == want and p == other]


def word_at(bits, t):
    """A bus (list of event listings, LSB first) as an integer at t; None if a bit is unknown."""
    v = 0
    for k, ev in enumerate(bits):
        s = state_at(ev, t)
        if s is None:
            return None
        v |= s << k
    return v


def word_changes(bits, t_from):
    """(time, value) each time the bus changes after t_from."""
    times = sorted({t for ev in bits for t, _ in ev if t > t_from})
    out, last = [], word_at(bits, t_from)
    for t in times:
        v = word_at(bits, t)
        if v != last:
            out.append((t, v))
            last = v
    return out


def mean_frequency(edges):
    """Mean frequency of a run of rising edges: the slope of a line through edge time against
    edge count, so that the jitter of the two end edges does not set it."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise BenchError("fewer than three edges for a mean frequency")
    finite("edges", edges)
    k = np.arange(len(edges), dtype=float)
    period = np.polyfit(k, edges - edges[0], 1)[0]
    return 1.0 / period


def cold_start(m, fref, osdi, lib, workdir, drift=0.0):
    """One cold start (and, with drift, the drift after it); returns its figures."""
    os.makedirs(workdir, exist_ok=True)
    t_stop = T_LOCKRUN + (T_DRIFT + T_AFTER if drift else 0.0)
    deck = model_deck(m, fref, osdi, lib, drift, T_LOCKRUN, t_stop)
    out = run(deck, "model", workdir)
    t_end = values(out, ["t_end_us"])["t_end_us"] * 1e-6
    if t_end < t_stop * (1 - 1e-9):
        raise BenchError("the model run stopped at %.3f us" % (t_end * 1e6))
    ev = {n: read_events(os.path.join(workdir, "ev_%s.txt" % n)) for n in EVENT_NODES}
    band_bits = [ev["band%d" % k] for k in range(5)]
    icp_bits = [ev["icp%d" % k] for k in range(6)]

    t_enable = T0 + K_WRITE / fref
    locks = [t for t in edges_of(ev["lock"]) if t > t_enable]
    errs = edges_of(ev["cal_err"])
    r = {"fref": fref, "t_lock": locks[0] if locks else None, "cal_err": bool(errs),
         "band": word_at(band_bits, T_LOCKRUN), "code": word_at(icp_bits, T_LOCKRUN),
         "lock_at_end": state_at(ev["lock"], T_LOCKRUN) == 1}
    r["lock_us"] = (r["t_lock"] - t_enable) * 1e6 if r["t_lock"] else None

    w = bench.read_raw(os.path.join(workdir, "model.raw"))
    r["vctrl"] = float(np.interp(T_LOCKRUN, w["time"], w["v(vctrl)"]))
    fdiv = np.array(edges_of(ev["fdiv"]))
    win = fdiv[(fdiv >= T_LOCKRUN - 1e-6) & (fdiv <= T_LOCKRUN)]
    if r["cal_err"]:
        # ctrl keeps the loop open and the chain held: no lock, and no frequency to read
        r["f_err_ppm"] = None
        return r
    if len(win) < 50:
        raise BenchError("%d fdiv edges in the last microsecond of the lock run" % len(win))
    r["f_err_ppm"] = (mean_frequency(win) / fref - 1.0) * 1e6

    if drift:
        steps = word_changes(band_bits, T_LOCKRUN)
        r["drift_steps"] = steps
        lost = [t for t in edges_of(ev["lock"], rising=False) if t > T_LOCKRUN]
        r["drift_lock_kept"] = r["lock_at_end"] and not lost and \
            state_at(ev["lock"], t_stop) == 1
        r["drift_vctrl_max"] = float(np.max(w["v(vctrl)"][w["time"] > T_LOCKRUN]))
        ref = np.array(edges_of(ev["ref"]))
        ref = ref[(ref > T_LOCKRUN) & (ref < t_stop - 1e-8)]
        nearest = fdiv[np.clip(np.searchsorted(fdiv, ref), 1, len(fdiv) - 1)]
        earlier = fdiv[np.clip(np.searchsorted(fdiv, ref) - 1, 0, len(fdiv) - 1)]
        err = np.where(np.abs(nearest - ref) < np.abs(earlier - ref), nearest - ref, earlier - ref)
        r["drift_peak_err_ns"] = float(np.max(np.abs(err))) * 1e9
        r["vctrl_end"] = float(w["v(vctrl)"][-1])
    return r


# ---- bandwidth and margin where calibration can leave the loop ----

def band_step(m, band, v):
    """The band step (Hz) at vctrl v: half the distance between the neighbours, or the one
    neighbour at either end of the bank."""
    f = lambda b: table_f(m["table"][b], v, m["v0"], m["vmin"], m["vmax"])  # noqa: E731
    if band == 0:
        return f(0) - f(1)
    if band == cal.BANDS - 1:
        return f(band - 1) - f(band)
    return 0.5 * (f(band - 1) - f(band + 1))


def lock_points(m, band, v_lock):
    """vctrl where the loop locks (from the run) and where a search error of SEARCH_ERR step
    either side of the middle tap would put it."""
    coef = m["table"][band]
    f_tap = table_f(coef, m["v09"], m["v0"], m["vmin"], m["vmax"])
    step = band_step(m, band, m["v09"])
    pts = [("lock", v_lock)]
    for name, sign in (("faster", 1), ("slower", -1)):
        pts.append((name, solve_v(coef, f_tap + sign * SEARCH_ERR * step, m["v0"], m["vmin"],
                                  m["vmax"])))
    return pts


def pump_ratio_at(m, v):
    """The pump's steady charge per unit phase error at vctrl v, as a share of its DC current at
    the middle tap: straight lines between the taps where it was measured (m["pump_ratio_at"],
    (vctrl, share) in rising vctrl), carried on beyond the end taps."""
    pts = m["pump_ratio_at"]
    vs = [p[0] for p in pts]
    if len(pts) < 2 or any(b <= a for a, b in zip(vs, vs[1:])):
        raise BenchError("the pump's gain needs two or more taps in rising vctrl, not %r" % (pts,))
    k = min(max(int(np.searchsorted(vs, v)) - 1, 0), len(pts) - 2)
    (va, ra), (vb, rb) = pts[k], pts[k + 1]
    return ra + (rb - ra) * (v - va) / (vb - va)


def loop_figures(m, band, code, v, fref):
    """Crossover (Hz) and margin (deg) of model/loopmath.py at the band's local slope at v.

    The pump's gain here is its steady charge per unit phase error into the real node at v
    (pump_ratio_at of its DC current): what the pump takes back as vctrl swings returns over
    about a hundred nanoseconds, inside the loop's response, and the whole transistor loop's
    step response fits this gain (doc/notes/model-pump-gain.md). It falls as vctrl rises, so it
    is read at each tap. The cold starts' pump keeps pump_ratio, the share in the node over the
    first ten cycles at the middle tap."""
    k = table_k(m["table"][band], v, m["v0"], m["vmin"], m["vmax"])
    if k >= 0:
        raise BenchError("band %d's tuning does not fall at %.3f V (K = %.3g Hz/V)" % (band, v, k))
    icp = 0.5 * (m["i_up"][code] + m["i_dn"][code]) * pump_ratio_at(m, v)
    tau = loopmath.sampling_delay(fref, m["tdiv"])
    fc, pm = loopmath.margin(icp, k, N_DIV, m["r"], m["c1"], m["c2"], tau, m["r3"], m["cport"])
    return fc, pm, k


def worst_bw(values_hz, target=FC_TARGET):
    """The crossover farthest from the target, as a ratio either way."""
    return max(values_hz, key=lambda f: abs(np.log(f / target)))


def search(m, fref):
    """model/cal.py's band search on the model's table at fref: (band, found, trace)."""
    f_at = lambda b: table_f(m["table"][b], m["v09"], m["v0"], m["vmin"], m["vmax"])  # noqa: E731
    return cal.band_search(lambda b, cyc: cal.count(f_at(b), fref, cyc), N_DIV)


def predict(m, fref):
    """Band, code, whether both were found, lock point and pair of taps that model/cal.py's
    arithmetic gives on the model's table at fref."""
    band, found, trace = search(m, fref)
    pair = cal.trim_pair(band, trace, N_DIV) if found else None
    code, _, ok = side_codes(m, band, fref)[pair] if found else (cal.CODE_MAX, 0, False)
    v_lock = solve_v(m["table"][band], N_DIV * fref, m["v0"], m["vmin"], m["vmax"])
    return band, code, found and ok, v_lock, pair


def side_codes(m, band, fref):
    """model/cal.py's trim on each pair of taps (each side of the middle tap and both steps), on
    band's row of the model's table."""
    f_at = lambda v: table_f(m["table"][band], v, m["v0"], m["vmin"], m["vmax"])  # noqa: E731
    return cal.side_codes(f_at, (m["v07"], m["v09"], m["v11"]), fref, N_DIV)


def point_codes(m, band, fref, name, code, pair):
    """The codes at a lock point of lock_points, with each trim count at its floor or one more
    (the counter's phase): on the lock's own pair at "lock", with its own code, and at a search
    error's point on that point's side (cal.SEARCH_ERROR_SIDE)."""
    if name != "lock":
        pair = cal.SEARCH_ERROR_SIDE[name]
    f_at = lambda v: table_f(m["table"][band], v, m["v0"], m["vmin"], m["vmax"])  # noqa: E731
    codes, ok = cal.phase_codes(f_at, (m["v07"], m["v09"], m["v11"]), pair, fref, N_DIV)
    if not ok:
        raise BenchError("at %.4f MHz, band %d, the %s pair's codes %s leave 1..%d at some counter "
                         "phase" % (fref / 1e6, band, pair, codes, cal.CODE_MAX))
    return sorted(set(codes + ([code] if name == "lock" else [])))


def measure_blocks(env):
    vdd = env["vdd"]
    m = {"vdd": vdd}
    clock = time.time()

    def lap(name):
        nonlocal clock
        print_fig("wall_%s_s" % name, time.time() - clock, "%.0f")
        clock = time.time()

    t = taps_and_trips(env)
    m.update(v07=t["v_tap_0p7"], v09=t["v_tap_0p9"], v11=t["v_tap_1p1"],
             vlo_trip=t["vlo_trip_v"], vhi_trip=t["vhi_trip_v"],
             r_tap=t["r_vctrl_kohm"] * 1e3, r_tap_c1=t["r_c1top_kohm"] * 1e3)
    for k in ("v07", "v09", "v11", "vlo_trip", "vhi_trip"):
        print_fig("tap_%s_v" % k, m[k], "%.4f")
    lap("taps")

    # the band search reads every band at the tap; the loop runs only in the bands that it finds
    # and in the one that the drift steps to, which are ramped as the osc bench ramps them
    f_held = held_tuning(env, m["v09"])
    lap("tuning_held")
    _, ramped = search_bands(f_held)
    m["ramped"] = ramped
    print("tuning_ramped_bands = %s" % " ".join("%d" % b for b in ramped), file=sys.stderr)
    curves = ramped_tuning(env, ramped)
    v_all = np.concatenate([v for v, _ in curves.values()])
    m["vmin"], m["vmax"] = float(v_all.min()), float(v_all.max())
    m["v0"] = cal.TAP_MID * vdd
    ramped_table, fit_ppm = fit_table(curves, m["v0"])
    m["table"] = fill_table(ramped_table, f_held, m["v09"], m["v0"])
    print_fig("table_fit_ppm", fit_ppm, "%.1f")
    held_vs_ramp = max(abs(table_f(ramped_table[b], m["v09"], m["v0"], m["vmin"], m["vmax"])
                           / f_held[b] - 1) for b in ramped) * 1e6
    print_fig("held_vs_ramp_ppm", held_vs_ramp, "%.1f")
    lap("tuning_ramped")

    m["trst"] = pfd_reset(env)
    print_fig("pfd_reset_ps", m["trst"] * 1e12, "%.1f")
    lap("pfd")

    m["i_up"], m["i_dn"] = pump_codes(env, m["v09"])
    for c in (cal.CODE_MIN, CODE_NOM, cal.CODE_MAX):
        print_fig("icp%02d_up_ua" % c, m["i_up"][c] * 1e6, "%.3f")
        print_fig("icp%02d_dn_ua" % c, m["i_dn"][c] * 1e6, "%.3f")
    mism = max(abs(m["i_up"][c] / m["i_dn"][c] - 1) for c in m["i_up"]) * 100
    print_fig("icp_mismatch_pct", mism, "%.2f")
    lap("pump")

    m["r"], m["c1"], m["c2"] = bench.measure_node(env, CODE_NOM)
    print_fig("r_kohm", m["r"] / 1e3, "%.3f")
    print_fig("c1_pf", m["c1"] * 1e12, "%.4f")
    print_fig("c2_rest_pf", m["c2"] * 1e12, "%.4f")
    lap("node")

    # the divider and the oscillator's port where the 100 MHz cold start should lock
    band, _, _, v_lock, _ = predict(m, 100e6)
    m["tdiv"], m["tfirst"], hops, m["cport"] = bench.chain_deck(env, band, v_lock)
    print_fig("tdiv_ps", m["tdiv"] * 1e12, "%.1f")
    print_fig("tfirst_ns", m["tfirst"] * 1e9, "%.4f")
    print_fig("cport_pf", m["cport"] * 1e12, "%.4f")
    m["r3"] = bench.port_resistance(env)
    print_fig("r3_kohm", m["r3"] / 1e3, "%.4f")
    lap("divider")

    i_eff, i_ss = bench.measure_pump_gain(env, CODE_NOM, m["v09"], m["cport"], r3=m["r3"],
                                          windows=(PUMP_EARLY, PUMP_LATE))
    i_dc = 0.5 * (m["i_up"][CODE_NOM] + m["i_dn"][CODE_NOM])
    m["pump_ratio"] = i_eff / i_dc
    m["pump_ratio_ss"] = i_ss / i_dc
    print_fig("icp%02d_eff_ua" % CODE_NOM, i_eff * 1e6, "%.3f")
    print_fig("icp%02d_ss_ua" % CODE_NOM, i_ss * 1e6, "%.3f")
    print_fig("pump_ratio", m["pump_ratio"], "%.4f")
    print_fig("pump_ratio_ss", m["pump_ratio_ss"], "%.4f")

    # the steady share at the outer taps too, against the same DC current, since it falls as
    # vctrl rises and the loop locks anywhere in 0.6-1.2 V
    m["pump_ratio_at"] = []
    for name, v in (("0p7", m["v07"]), ("0p9", m["v09"]), ("1p1", m["v11"])):
        if name == "0p9":
            ratio = m["pump_ratio_ss"]
        else:
            i_v = bench.measure_pump_gain(env, CODE_NOM, v, m["cport"], r3=m["r3"],
                                          windows=(PUMP_LATE,), name="pump_gain_" + name)
            ratio = i_v / i_dc
            print_fig("pump_ratio_ss_%s" % name, ratio, "%.4f")
        if not 0.3 < ratio < 1.5:
            raise BenchError("the pump keeps %.3f of its DC current at %.3f V" % (ratio, v))
        m["pump_ratio_at"].append((v, ratio))
    lap("pump_gain")

    err = fcnt_count(env)
    print_fig("fcnt_count_err", err, "%d")
    if abs(err) > 1:
        raise BenchError("fcnt counted %d off 128 periods (+-1 allowed)" % err)
    lap("fcnt")

    m["tstart"] = startup_time(env)
    print_fig("t_start_ns", m["tstart"] * 1e9, "%.2f")
    lap("startup")
    return m


def main():
    env = corner_env()
    m = measure_blocks(env)
    osdi = beh.compile_va(env["dir"], os.path.join(ROOT, "model", "vco.va"))
    import cosim  # model/cosim.py: ctrl and the model's fcnt through Verilator
    lib = cosim.build(env["dir"])

    runs = []
    for fref in F_REFS:
        band, code, ok, v_lock, pair = predict(m, fref)
        tag = "%.1f" % (fref / 1e6)
        print("cal_%s_band = %d" % (tag.replace(".", "p"), band))
        print("cal_%s_code = %d" % (tag.replace(".", "p"), code))
        drift = 0.0
        if fref == 100e6:
            # up far enough to cross vhi, then half a band step more: one step answers it
            coef = m["table"][band]
            f_lock = table_f(coef, v_lock, m["v0"], m["vmin"], m["vmax"])
            f_vhi = table_f(coef, m["vhi_trip"], m["v0"], m["vmin"], m["vmax"])
            drift = (f_lock - f_vhi + 0.5 * band_step(m, band, m["vhi_trip"])) / T_DRIFT
            print_fig("drift_mhz_per_us", drift / 1e12, "%.3f")
        clock = time.time()
        r = cold_start(m, fref, osdi, lib, os.path.join(env["dir"], "run_" + tag), drift)
        r.update(pred_band=band, pred_code=code, pair=pair)
        visited = [r["band"]] + [b for _, b in r.get("drift_steps", [])]
        unramped = [b for b in visited if b is not None and b not in m["ramped"]]
        if unramped:
            raise BenchError("the %s MHz run locked in band %s, whose tuning was read at the tap "
                             "alone" % (tag, ", ".join("%s" % b for b in unramped)))
        runs.append(r)
        tag = tag.replace(".", "p")
        print_fig("wall_run_%s_s" % tag, time.time() - clock, "%.0f")
        for k in ("band", "code"):
            if r[k] is not None:
                print_fig("run_%s_%s" % (tag, k), r[k], "%d")
        print_fig("run_%s_cal_err" % tag, int(r["cal_err"]), "%d")
        print_fig("run_%s_vctrl" % tag, r["vctrl"], "%.4f")
        if r["f_err_ppm"] is not None:
            print_fig("run_%s_f_err_ppm" % tag, r["f_err_ppm"], "%.3f")
        if r["lock_us"] is not None:
            print_fig("run_%s_lock_us" % tag, r["lock_us"], "%.3f")
        print_fig("run_%s_matches_cal" % tag, int(r["band"] == band and r["code"] == code), "%d")
        if drift and not r["cal_err"]:
            steps = r["drift_steps"]
            print_fig("drift_steps", len(steps), "%d")
            if steps:
                print_fig("drift_band_after", steps[-1][1], "%d")
            print_fig("drift_lock_kept", int(r["drift_lock_kept"]), "%d")
            print_fig("drift_vctrl_max", r["drift_vctrl_max"], "%.4f")
            print_fig("drift_vctrl_end", r["vctrl_end"], "%.4f")
            print_fig("drift_peak_err_ns", r["drift_peak_err_ns"], "%.3f")

    # rows: each over the three cold starts
    if all(r["lock_us"] is not None and not r["cal_err"] for r in runs):
        print_fig("lock_us", max(r["lock_us"] for r in runs), "%.3f")
    else:
        print("model bench: a cold start did not lock (or set cal_err): lock_us not given",
              file=sys.stderr)
    errs = [r["f_err_ppm"] for r in runs if r["f_err_ppm"] is not None]
    if len(errs) == len(runs):
        print_fig("f_err_ppm", max(errs, key=abs), "%.3f")
    else:
        print("model bench: a cold start ended in cal_err: f_err_ppm not given", file=sys.stderr)

    bws, pms = [], []
    for r in runs:
        if r["band"] is None or r["code"] is None or r["cal_err"]:
            continue
        tag = ("%.1f" % (r["fref"] / 1e6)).replace(".", "p")
        # the run's own pair where it ended in the arithmetic's band, else the side it locked on
        pair = r["pair"] if r["band"] == r["pred_band"] else \
            ("high" if r["vctrl"] > m["v09"] else "low")
        for name, v in lock_points(m, r["band"], r["vctrl"]):
            figs = [loop_figures(m, r["band"], c, v, r["fref"])
                    for c in point_codes(m, r["band"], r["fref"], name, r["code"], pair)]
            fc = worst_bw([f[0] for f in figs])
            print_fig("bw_%s_%s_mhz" % (tag, name), fc / 1e6, "%.4f")
            print_fig("pm_%s_%s_deg" % (tag, name), min(f[1] for f in figs), "%.2f")
            print_fig("k_%s_%s_mhzv" % (tag, name), figs[0][2] / 1e6, "%.3f")
            print_fig("v_%s_%s" % (tag, name), v, "%.4f")
            bws.append(fc)
            pms.append(min(f[1] for f in figs))
    if len(bws) != 3 * len(runs):
        print("model bench: a cold start gave no band or code: bw_mhz and pm_deg not given",
              file=sys.stderr)
        return 1
    # every reference in the range, F_SWEEP apart: the band and codes that the arithmetic gives
    # (each trim count at its floor or one more) and the lock points that a search error of 0.6
    # step either side of the tap would leave
    sweep = []
    for fref in np.arange(F_REFS[0], F_REFS[-1] + 1e3, F_SWEEP):
        band, code, ok, v_lock, pair = predict(m, fref)
        if not ok:
            raise BenchError("the arithmetic finds no band or code at %.4g MHz" % (fref / 1e6))
        for name, v in lock_points(m, band, v_lock):
            for point in point_codes(m, band, fref, name, code, pair):
                fc, pm, _ = loop_figures(m, band, point, v, fref)
                sweep.append((fc, pm, fref, band, point, v))
    lo, hi = min(sweep), max(sweep)
    low_pm = min(sweep, key=lambda x: x[1])
    for end, x in (("min", lo), ("max", hi)):
        print_fig("sweep_bw_%s_mhz" % end, x[0] / 1e6, "%.4f")
        print_fig("sweep_bw_%s_fref_mhz" % end, x[2] / 1e6, "%.2f")
        print_fig("sweep_bw_%s_band" % end, x[3], "%d")
        print_fig("sweep_bw_%s_code" % end, x[4], "%d")
        print_fig("sweep_bw_%s_vctrl" % end, x[5], "%.4f")
    print_fig("sweep_pm_min_deg", low_pm[1], "%.2f")
    print_fig("sweep_pm_min_fref_mhz", low_pm[2] / 1e6, "%.2f")
    bws += [x[0] for x in sweep]
    pms += [x[1] for x in sweep]

    print_fig("bw_mhz", worst_bw(bws) / 1e6, "%.4f")
    print_fig("bw_min_mhz", min(bws) / 1e6, "%.4f")
    print_fig("bw_max_mhz", max(bws) / 1e6, "%.4f")
    print_fig("pm_deg", min(pms), "%.2f")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as e:  # BenchError or a bug: the bench fails
        import traceback
        traceback.print_exc()
        print("model bench: %s" % e, file=sys.stderr)
        sys.exit(1)
