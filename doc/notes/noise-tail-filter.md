# noise: a low-pass on the tail mirror's gate

- What failed: on the present oscillator core (lvt pfet half, tail x26) the noise bench estimates 2.157 ps at ss_hot against the jitter row's 1.5 ps, 2.030 ps of it from the bias cell alone (`signoff sim signoff/lazor.toml noise --corner ss_hot`, build/signoff/n_ss0, tree of 9e0a669, 9.1 minutes of CPU). The same run at tt stopped on the bench's kick check (a doubled kick moved the phase 1.778 times the single one).
- Cause: the bias cell's flicker reached the tail unfiltered, as doc/notes/noise-bias-flicker-ss-hot.md found, and the new core's tail moves the frequency more (gamma_t_dc -0.249 rad/pC at ss_hot, -0.162 on the old core). The free-running oscillator read -93.8 dBc/Hz at 1 MHz from the bias cell.
- Fix: Rf (res_xhigh_po_0p35, 26 MOhm) between the mirror's diode and the tail gate, Cf1 (5.4 pF of MIM) from the tail gate to vdd, so that with the tail's own gate the pole sits near 700 Hz at ss_hot. A bypass M10 shorts Rf for 1-2 us after power-up or pd, and Cb on the diode node is gone.
- Run that shows the fix: the noise bench at ss_hot on bce6c29 (build/signoff/n_ss1, 9.7 minutes of CPU) estimates 1.373 ps, the bias cell's part 1.172 ps.

## Attempts

| attempt | circuit | run | figure |
|---|---|---|---|
| 0 | the core as merged, no filter | noise at ss_hot, build/signoff/n_ss0 | rj_ps 2.157 (bias cell 2.030, pump 0.691, core 0.216) |
| 1 | Rf 20 MOhm, Cf 10.8 pF (stacked m3_1 and m3_2 MIM), bypass pfet_01v8 with its body at vdd | startup at ss_hot, build/signoff/st_ss1 | no start within 800 ns at ss_hot and at ss, -40 C |
| 2 (kept) | Rf 26 MOhm, Cf 5.4 pF, Cb removed, bypass nfet_01v8_lvt | noise at ss_hot on bce6c29, build/signoff/n_ss1 | rj_ps 1.373 (bias cell 1.172, pump 0.690, core 0.153) |

Attempt 1 failed on its bypass. At ss_hot the diode node sits at 0.60 V, so a pfet switch with its gate at 0 V and its body at vdd had about 0.6 V of gate drive against a threshold raised by 1.1 V of back bias. The tail gate crept down through Rf alone (0.88 V at 790 ns against the diode's 0.58 V), and the core never started in a scratch copy of the startup deck. An nfet_01v8_lvt passes the low level that the mirror needs, and a long pfet (M12) now pulls the tail gate to vdd in pd, which the nfet can't.

The stacked 10.8 pF also took the bias cell about 200 ns to pull down from vdd, because only its 100 uA discharges the tail gate at start-up. Attempt 2 keeps one MIM layer and a longer Rf, and drops Cb.

## Results

Before is the core as merged (9e0a669), after is bce6c29. Every run is `signoff sim signoff/lazor.toml BENCH --corner CORNER` with other helpers' runs beside it, and CPU time is user plus system.

| bench, corner | figure (limit) | before | after | CPU after |
|---|---|---|---|---|
| noise, ss_hot | rj_ps (1.5) | 2.157 | 1.373 | 9.7 min |
| noise, ss_hot | bias cell's part, ps | 2.030 | 1.172 | |
| noise, ss_hot | free-running L at 1 MHz from the bias cell, dBc/Hz | -93.8 | -98.6 | |
| noise, tt | rj_ps | stopped on the kick check (1.778) | stopped on the kick check (1.791) | 7.7 min |
| noise, ff_cold | rj_ps | stopped on the kick check (1.718) | stopped on the kick check (1.737) | 9.3 min |
| startup, ss_hot | t_start_ns (500) | 73.3 | 112.1 | 6.8 min with ss, -40 C |
| startup, ss, -40 C | t_start_ns (500) | 76.1 | 139.5 | |
| vco_tb, ss_hot | startup_margin (2) | 2.10 | 2.106 | 0.3 min with ss, -40 C |
| vco_tb, ss, -40 C | startup_margin (2) | 3.01 | 3.011 | |
| vco_tb, tt | startup_margin, p_mw (5) | 2.950, 4.871 | 2.949, 4.908 | 0.2 min |

At tt and ff_cold the bench stops on its own kick check before and after the change, so the core as merged has no jitter figure there. vco_tb at ff_cold reads startup_margin 3.904 and p_mw 5.22 (5.17 in doc/notes/vco-startup-sscold.md, a corner the power row does not judge).

The startup and vco_tb figures before are from doc/notes/vco-startup-sscold.md (72e8943), except tt's, which was rerun here on the core of 9e0a669. Nothing was added on the tank, and the osc bench at ss_hot on bce6c29 (17.6 minutes of CPU for ss_hot and ss, -40 C) confirms it: f_low 1.965 GHz, f_high 2.510 GHz, overlap 53.7 %, duty 50.67 %, edge 52.5 ps, and at ss, -40 C 2.008 GHz, 2.600 GHz and 75.2 % (1.965, 2.511, 53.7 and 2.008, 2.603, 75.7 in doc/notes/vco-startup-sscold.md). The noise bench's tuning moved a little (K_vco at the lock point -61.34 against -61.07 MHz/V at ss_hot), as the tuning transients start from an operating point where the tail gate now holds its charge.

## What the bench can see

The noise bench reads each device's flicker at 1 kHz and carries it to every offset as 1/f, and its white part at f_osc. A filter pole between those two frequencies is therefore seen only through its gain at 1 kHz, |H(1 kHz)|^2 = 0.33 at ss_hot for attempt 2 (scratch AC of the core at ss_hot: pole 701 Hz, |H| 0.57 at 1 kHz, 0.070 at 10 kHz, 7.0e-4 at 1 MHz). Around the loop's crossover (1.6-2.3 MHz at ss_hot) the real filter takes the bias line's noise power down by 65 dB or more, and by hand Rf's own thermal noise there is about 35 dB below the unfiltered bias cell. So the bench's figure with the filter is an upper bound. A pole at tens of kHz would filter the band just as well in silicon, but the bench would not show it, which is why the pole was placed below 1 kHz.

## Start-up, power and pd

Power-up lifts `settle` with vdd through Ct, and M10 holds the tail gate on the diode while the bias cell pulls both down. `settle` then decays through Rt into pd (about 6 us), and M10 lets go 1-2 us after power-up, during the coarse band-search counts and long after the bias cell has settled. M10 fades out slowly, so the tail gate moves no more than the diode does. In pd, M11 holds `settle` at vdd, M9 pulls the diode node and M12 the tail gate to vdd, and no DC path remains. A supply ramp much slower than Rt Ct would leave the bypass off at power-up, and the tail gate would then follow the diode through Rf alone. Asserting pd once after the supply is up restores the fast start in that case.

The filtered gate holds whatever charge the oscillator's start couples through the tail's gate-drain capacitance for the filter's time constant (about 0.2 ms). In vco_tb's 40 ns transient at tt the tail gate sits 1.0 mV below the diode at 35 ns, the tail carries 20 uA more and p_mw reads 4.908 against 4.871 without the filter (same bench, same tree). In steady state the gate returns to the diode.

With Rf in series, leakage into the tail gate sets an offset: 0.48 mV below the diode at ss_hot in the operating point, about 0.3 % of the tail current. The kit's models hold no gate tunnelling, and MIM is used for Cf for that reason.
