# div_tb_speed: stopping the finished dividers saved nothing

- What failed: in the 172 ns release run, x0 finishes its four slots near 100 ns and x4 near 140 ns, so we stopped each one's clock there (its own tanh source with the phase held at a clock peak, so the clock rests high). Run 3 kept its 10,602 accepted points and took 49,135 Newton iterations against 49,320, with no gain in time.
- Run: scratch copy of the deck with bypass on (signoff's header of a tt run on 38b97db), against the same copy without the stop.
- Cause: the time step follows x7, which still runs, and a device costs nearly as much to load when its terminals rest as when they move. On the fcnt deck a fully static circuit took about 1.4 ms an iteration against about 1 ms for the running one.
- Fix: none. The bench takes its cut from bypass with a vntol of 100 uV and from 20 steps a clock period in place of 25 (2.7 GHz at 18.5 ps, 1.5 GHz at 33.3 ps, 2.4 GHz at 20.8 ps), which took the iterations of the three runs from 11,825, 13,122 and 49,320 to 10,500, 11,681 and 43,195. At 25 ps steps in the release run, t_div_ps moved by 6.5 ps, so 20.8 ps is kept.
- Run that shows it: `signoff sim signoff/lazor.toml div_tb_speed --corner X -j 1` on 38b97db and on 4aa9507, beside other helpers' runs. Every count and check is the same at each corner, including n_first_n30_1 = 31 and first_dev_max = 1 at ss_hot.

| corner | CPU before | CPU after | p_div_mw before, after | t_div_ps before, after |
|---|---|---|---|---|
| tt | 117.3 s (104.9 s side by side with the new deck) | 88.7 s (77.4 s side by side; 100.5 s in another run) | 0.538057, 0.538197 | 275.484, 278.874 |
| ss_hot | 116.8 s | 74.5 s | 0.496619, 0.496797 | 367.545, 368.396 |
| ff_cold | 172.9 s | 165.6 s | 0.58296, 0.581528 | 212.267, 213.500 |

ff_cold gains little because its fast edges need about 7.5 to 11.7 Newton iterations a point and many rejected steps (380, 744 and 1846 in the three runs). Its 1.5 GHz run took 32,050 iterations at 33.3 ps steps and 27,421 at the old 26.6 ps, while at tt the longer step saves about 9 % (11,924 against 13,122).
