* counts_tb: one fcnt window on the transistor oscillator, taps, buffers and div2 together
* benches/counts.py puts the title, the corner's header and cells, and these parameters ahead:
* band (0-31), tap1 tap0 (00 0.9 V, 01 0.7 V, 10 1.1 V), vstart (vctrl and c1top where the last
* count left them), and the window's times on ref edges as ctrl makes them: tclr (clr falls),
* ton and toff (en), tread (the count is read) and tstop.
.param tedge=30p

Vdd vdd 0 {vdd}
Vpd pd 0 0

* bias cell; the pump's reference is not in the bench, so its output is held where the pump holds it
xbias vdd 0 pd iref_cp ibias_vco ibias_buf ibias_div bias
Vir iref_cp 0 1.0

* filter and taps, as in the pll
xlpf vctrl c1top 0 lpf
Vte tap_en 0 {vdd}
Vt1 tap1 0 {vdd*tap1}
Vt0 tap0 0 {vdd*tap0}
xtap vdd 0 tap_en tap1 tap0 ibias_div vctrl c1top vlo vhi vtap

* oscillator and output chain into the converter's load
Vb4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 band0 0 {vdd*(band-2*floor(band/2))}
xvco vdd 0 outp outn vctrl band4 band3 band2 band1 band0 ibias_vco pd vco
xbuf vdd 0 outp outn ibias_buf bufp bufn cml_buf
xdrv vdd 0 bufp bufn clk_p clk_n div_clk clk_drv
Cp clk_p 0 0.5p
Cn clk_n 0 0.5p

* /2 and the counter
xd2 vdd 0 div_clk clk2 div2
xcnt vdd 0 clk2 en clr cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ fcnt

* ctrl's en and clr through an hd inv_1's devices
* The sources are smooth steps, because pulse breakpoints beside the oscillator stopped ngspice.
.subckt kitinv vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
.ends kitinv
Bclrb clrb 0 v = {vdd}*0.5*(1 + tanh((time - {tclr})/{tedge}))
Benb enb 0 v = {vdd}*(1 - 0.5*(1 + tanh((time - {ton})/{tedge})) + 0.5*(1 + tanh((time - {toff})/{tedge})))
xiclr vdd 0 clrb clr kitinv
xien vdd 0 enb en kitinv
Cclr clr 0 5f
Cen en 0 5f

* ctrl's flip-flop inputs on the count lines
C13 cnt13 0 2f
C12 cnt12 0 2f
C11 cnt11 0 2f
C10 cnt10 0 2f
C9 cnt9 0 2f
C8 cnt8 0 2f
C7 cnt7 0 2f
C6 cnt6 0 2f
C5 cnt5 0 2f
C4 cnt4 0 2f
C3 cnt3 0 2f
C2 cnt2 0 2f
C1 cnt1 0 2f
C0 cnt0 0 2f

* the tap change: vctrl and c1top start where the last count left them
.ic v(vctrl)={vstart} v(c1top)={vstart} v(outp)=1.0 v(outn)=0.8
.option method=trap klu gmin=1e-10

* 50 steps a 2.4 GHz cycle. The count is read from the saved bits by benches/counts.py: a B-source
* summing them through u() doubled the run's CPU time.
.tran 8.333p {tstop} 0 8.333p
.save v(outp) v(outn) v(clk2) v(en) v(clr) v(vctrl) v(c1top) i(vdd)
.save v(cnt13) v(cnt12) v(cnt11) v(cnt10) v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3)
+ v(cnt2) v(cnt1) v(cnt0)

.control
set num_threads=1
set filetype=binary
run
write counts.raw
.endc
.end
