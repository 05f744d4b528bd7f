* LAZOR pll: every analog and mixed-signal block of the PLL, hand-written.
* Levels: detpump (pfd crossed into cp, lpf) and pll (bias, detpump, vtap, vco, cml_buf, clk_drv,
* divider, fcnt). Leaf cells are in cells/*.spice (netlisted by xschem); vco and divider are in
* netlist/vco.spice and netlist/divider.spice, coil in netlist/coil.spice; a bench includes them.

* ---- detector, pump and filter ----
* The detector is crossed into the pump (the design review, R2): K_vco is negative, so when ref
* leads fdiv (the oscillator is slow) the pfd's up must DISCHARGE vctrl to raise the frequency.
* pfd up -> cp dn, pfd dn -> cp up.
.subckt detpump vdd vss ref fdiv pfd_rst en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl c1top pe
xpfd vdd vss ref fdiv pfd_rst up upb dn dnb pe pfd
xcp  vdd vss dn dnb up upb en icp5 icp4 icp3 icp2 icp1 icp0 iref vctrl cp
xlpf vctrl c1top vss lpf
.ends detpump

* ---- the whole PLL ----
* Supplies are split by block so that a bench can read each block's power: vdd_vco (vco_core and
* tank_caps), vdd_buf (cml_buf), vdd_drv (clk_drv), vdd_div (divider and fcnt), vdd (bias, pfd, cp,
* vtap). All are at the same potential on the chip.
* Codes (band, icp, tap, p) and controls are ports: the ctrl drives them once it exists; until then
* a bench or netlist/lazor.spice ties them to fixed levels.
* pfd_rst = 1 holds both detector flip-flops clear; div_rstb = 0 holds the 2/3 chain at its full
* count while div2 and fcnt run on. The sequencer releases div_rstb on a rising ref edge and
* pfd_rst on the falling edge after it, so the first comparison sees the divider's delay and the
* oscillator's residual error, never a state left by the operating point (the design review, R9,
* R12 and R13).
.subckt pll vdd vdd_vco vdd_buf vdd_drv vdd_div vss ref pd pfd_rst div_rstb cp_en
+ band4 band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 tap_en tap1 tap0 p2 p1 p0
+ fcnt_en fcnt_clr clk_p clk_n vctrl c1top fdiv pe vlo vhi
+ cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
* bias: every output sinks its current from a diode-connected pfet in the block it feeds
xbias vdd vss pd iref_cp ibias_vco ibias_buf ibias_div bias
xdp   vdd vss ref fdiv pfd_rst cp_en icp5 icp4 icp3 icp2 icp1 icp0 iref_cp vctrl c1top pe detpump
* calibration taps onto vctrl and c1top, and the vlo/vhi window comparators
xtap  vdd vss tap_en tap1 tap0 ibias_div vctrl c1top vlo vhi vtap
* oscillator: vco_core, tank_caps and coil
xvco  vdd_vco vss outp outn vctrl band4 band3 band2 band1 band0 ibias_vco pd vco
* output chain: CML buffer isolating the tank, then the drivers into the converter's clock load
xbuf  vdd_buf vss outp outn ibias_buf bufp bufn cml_buf
xdrv  vdd_drv vss bufp bufn clk_p clk_n div_clk clk_drv
* feedback divider N = 2*(8+p) and the calibration counter on its /2 output
xdiv  vdd_div vss div_clk div_rstb p2 p1 p0 fdiv clk2 divider
xcnt  vdd_div vss clk2 fcnt_en fcnt_clr cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4
+ cnt3 cnt2 cnt1 cnt0 fcnt
.ends pll
