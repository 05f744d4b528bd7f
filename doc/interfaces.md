# LAZOR block interfaces (first cut)

The leaf cells of the plan, with the port order of each `.subckt` (the order of the pins in the
xschem schematic) and the conventions that join them. Buses are flat names, most significant bit
first (`band4 band3 band2 band1 band0`). Supplies are `vdd` and `vss`; a bench feeds `{vdd}`.

| cell | .subckt ports, in order | notes |
|---|---|---|
| bias | vdd vss pd iref_cp ibias_vco ibias_buf ibias_div | every output **sinks** its current (an nfet mirror drain in bias); the block fed places a diode-connected pfet from vdd at that pin. iref_cp = 20 uA at typical, made as k·vdd/R through a res_high_po copy of the filter resistor; ibias_vco = 100 uA, ibias_buf = 50 uA, ibias_div = 20 uA (feeds vtap's comparators), all from the constant-gm core. pd = 1 powers down. |
| pfd | vdd vss ref fb rst up upb dn dnb pe | up high while ref leads fb, dn while fb leads ref; reset path delayed 150-250 ps (no dead zone). rst = 1 holds both flip-flops clear (up = dn = 0) whatever the operating point left; released on a falling ref edge, the first pulse is the real phase error (R9). pe: a pulse longer than about 1 ns (or one still running) is flagged; pe changes only on the falling ref edge, so it is stable around the rising edge (R4) and a stalled fb still raises it (second review, case 4). |
| cp | vdd vss up upb dn dnb en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl | up sources I_cp into vctrl, dn sinks it. I_cp = code · 32 uA (code 1..63), referenced to iref (20 uA sunk by bias). en = 0 turns the pump off. Steered differential switches, unity-gain buffer holding the dummy branch at vctrl. |
| lpf | vctrl c1top vss | R (res_high_po, 10 kOhm) vctrl to c1top, C1 (cap_mim_m3_1, 45 pF) c1top to vss and C2 (cap_mim_m3_1, 0.8 pF) vctrl to vss. The loop's C2 is the whole vctrl node, about 2 pF: this C2, the pump and the taps, and the oscillator's port behind the tank's port resistor. |
| vtap | vdd vss tap_en tap1 tap0 ibias vctrl c1top vlo vhi | tap1 tap0 = 00: 0.9 V, 01: 0.7 V, 10: 1.1 V (fractions of vdd: 0.5, 0.389, 0.611); tap_en = 1 drives vctrl and c1top from ≤ 12 kOhm; tap_en = 0: ladder off, leakage ≤ 10 nA. vlo = vctrl < 0.6 V, vhi = vctrl > 1.2 V (vdd/3 and 2 vdd/3). ibias: 20 uA sunk by bias (ibias_div). |
| vco_core | vdd vss outp outn ibias pd | complementary cross-coupled pair, pfet tail from vdd mirrored from ibias (100 uA sunk by bias). |
| tank_caps | outp outn vctrl band4 band3 band2 band1 band0 vb vdd vss | AC-coupled inversion-mode pfet_01v8 varactor pair (source, drain and well on vvar, fed from vctrl through a 1.5 kOhm res_high_po_0p69 that keeps the varactors' ripple at twice the oscillation frequency in the cell; the main group's gates to the tank through MIM and biased at vss, the staggered group's at vb, through res_high_po; vb is vdd less two pfet_01v8 diodes and a resistor drop, so it follows the pfet threshold: 0.175 V at tt, 0.254 V at ss_hot, 0.156 V at ff_cold and 0.017 V at ss, 1.71 V, -40 °C, operating point of the extracted cell) and the binary cap_mim_m3_1 bank; band = 1 switches a unit in (frequency down). K_vco < 0: frequency falls as vctrl rises. |
| coil (netlist/coil.spice) | outp outn ct | pi model, Q = 11 at 2.4 GHz, centre tap ct. Not a leaf cell. |
| cml_buf | vdd vss inp inn ibias outp outn | CML pair isolating the tank, then CML-to-CMOS; CMOS rail-to-rail outputs. ibias: 50 uA sunk by bias. |
| clk_drv | vdd vss inp inn clk_p clk_n div_clk | tapered inverters into 0.5 pF on each of clk_p, clk_n; div_clk a small CMOS tap for the divider, in phase with clk_p. |
| div2 | vdd vss clk q | TSPC divide-by-2, never held: fcnt counts its output during calibration (R12). |
| drst | vdd vss clk rstb q | static flip-flop on clk2 between the divider's rstb and the three div23 cells: q = 0 at once while rstb is low, and q rises two stages after the first clk2 rise that sees rstb high, most of a clk2 period away from where the chain decides its start (R18; doc/notes/drst-falling-edge.md says why not the falling edge). The clear gives it a known state in every run (R19). |
| div23 | vdd vss clk p modin modout q rstb | Vaucher 2/3 cell in TSPC; rstb = 0 holds the chain at its full count, so the first fdiv edge after a release comes about N input cycles later (R13). |
| fcnt | vdd vss clk en clr cnt13 ... cnt0 | static ripple counter on the /2 clock; en retimed inside; clr = 1 clears; counts held while en = 0. |

Levels above (hand-written, netlist/): `vco` (vco_core, tank_caps, coil), `divider` (div2, drst and
three div23: N = 2·(8 + p), fdiv out; its rstb holds only the 2/3 chain, through drst), `pll` (every analog block; the
detector is crossed into the pump, R2; ports pfd_rst and div_rstb), `lazor` (pll with the codes
as fixed levels until ctrl is co-simulated in it; the sequencer's pfd_rst, div_rstb and cp_en are
its ports). The control logic, ctrl (rtl/), has its ports and registers in doc/ctrl.md; its
outputs drive these ports by the same names (band, icp, tap_en, tap, p, fcnt_en, fcnt_clr,
cp_en, pfd_rst, div_rstb, pd), and it reads cnt, vlo, vhi and pe.

Release (R9, R12, R13): the 2/3 chain (div_rstb = 0) and the detector (pfd_rst = 1) are held
while the loop is open; div_rstb is released on a rising ref edge and pfd_rst on the falling edge
after it. The pump stays enabled (cp_en = 1) and idle while the detector is held: its
current-matching loop takes microseconds to settle after cp_en rises
(doc/notes/loop-cp-enable.md), so cp_en is low only in power-down.

Sense of the loop (R2): K_vco is negative. When ref leads fdiv the output is too slow; the pfd
raises `up`, which `pll` routes to the pump's `dn`, so vctrl falls and the frequency rises.
