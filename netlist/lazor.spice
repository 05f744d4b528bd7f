* LAZOR top level: the pll with its codes. Until the control logic (ctrl) exists, the band, pump
* and divider codes are fixed levels given as parameters (the loop bench computes them with the
* calibration arithmetic of model/cal.py), the taps and the counter are off: the state in which
* calibration leaves the loop. The sequencer's outputs (pfd_rst, div_rstb, cp_en) are ports, so a
* bench can release the loop as ctrl will. The ctrl's Verilator co-simulation replaces the levels.
* Parameters: band (0..31), icp (1..63, I_cp = icp * 32 uA), p (0..7, N = 2*(8+p)), vdd.
.subckt lazor vdd vdd_vco vdd_buf vdd_drv vdd_div vss ref pfd_rst div_rstb cp_en clk_p clk_n
+ vctrl c1top fdiv pe vlo vhi band=15 icp=14 p=4
* bit k of a code as a level: vdd * (floor(code/2^k) - 2*floor(code/2^(k+1)))
Vb4 band4 vss {vdd*(floor(band/16)-2*floor(band/32))}
Vb3 band3 vss {vdd*(floor(band/8)-2*floor(band/16))}
Vb2 band2 vss {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 band1 vss {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 band0 vss {vdd*(band-2*floor(band/2))}
Vi5 icp5 vss {vdd*(floor(icp/32)-2*floor(icp/64))}
Vi4 icp4 vss {vdd*(floor(icp/16)-2*floor(icp/32))}
Vi3 icp3 vss {vdd*(floor(icp/8)-2*floor(icp/16))}
Vi2 icp2 vss {vdd*(floor(icp/4)-2*floor(icp/8))}
Vi1 icp1 vss {vdd*(floor(icp/2)-2*floor(icp/4))}
Vi0 icp0 vss {vdd*(icp-2*floor(icp/2))}
Vp2 p2 vss {vdd*(floor(p/4)-2*floor(p/8))}
Vp1 p1 vss {vdd*(floor(p/2)-2*floor(p/4))}
Vp0 p0 vss {vdd*(p-2*floor(p/2))}
* powered up, taps off, counter cleared and gated off
Vpd pd vss 0
Vte tap_en vss 0
Vt1 tap1 vss 0
Vt0 tap0 vss 0
Vfe fcnt_en vss 0
Vfc fcnt_clr vss {vdd}
xpll vdd vdd_vco vdd_buf vdd_drv vdd_div vss ref pd pfd_rst div_rstb cp_en
+ band4 band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 tap_en tap1 tap0 p2 p1 p0
+ fcnt_en fcnt_clr clk_p clk_n vctrl c1top fdiv pe vlo vhi
+ cnt13 cnt12 cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 pll
.ends lazor
