# div_tb_speed: stopping the finished dividers saved nothing

- What failed: in the 172 ns release run, x0 finishes its four slots near 100 ns and x4 near 140 ns, so we stopped each one's clock there (its own tanh source with the phase held at a clock peak, so the clock rests high). Run 3 kept its 10,602 accepted points and took 49,135 Newton iterations against 49,320, with no gain in time.
- Run: scratch copy of the deck with bypass on (signoff's header of a tt run on 38b97db), against the same copy without the stop.
- Cause: the time step follows x7, which still runs, and a device costs nearly as much to load when its terminals rest as when they move. On the fcnt deck a fully static circuit took about 1.4 ms an iteration against about 1 ms for the running one.
- Fix: none. The bench takes its cut from bypass with a vntol of 100 uV and from 20 steps a clock period in place of 25 (2.7 GHz at 18.5 ps, 1.5 GHz at 33.3 ps, 2.4 GHz at 20.8 ps), which took the iterations of the three runs from 11,825, 13,122 and 49,320 to 10,500, 11,681 and 43,195. At 25 ps steps in the release run, t_div_ps moved by 6.5 ps, so 20.8 ps is kept.
- Run that shows it: `signoff sim signoff/lazor.toml div_tb_speed --corner tt -j 1` beside other helpers' runs, 117.3 s of CPU on 38b97db and 74 s in a scratch copy of the final deck, every count and check the same, p_div_mw 0.538197 against 0.538057 and t_div_ps 278.874 against 275.484.
