# loop and polarity benches: no operating point at ff_cold

- What failed: the loop bench at ff_cold stopped before its first time point: "Transient op failed, timestep too small ... trouble with node v.xlz.ven#branch", after dynamic gmin, true gmin and source stepping had all failed (the CI run of commit 7ba6a9d on a clean clone).
- Cause: the operating point of some 900 devices with .ic on vctrl, c1top and the tank did not converge with the KLU solver and the default gmin at the fast corner; tt and ss_hot converged.
- Fix: the transistor deck sets gmin = 1e-10 S (10 GOhm across each junction, far above every impedance of the PLL) beside KLU; with it, and also with the default sparse solver, source stepping converges at ff_cold (scratch runs of that deck, 0.05 ns).
- The polarity bench (detector, pump, filter and oscillator) met the same failure at ff_cold (the CI run of commit 09993c7: its transient operating point ran for more than 14 minutes); it sets the same gmin.
- Shown by: polarity at ff_cold, df_mhz = 2.79 in 2 m 48 s; the same ff_cold loop deck with `.option klu gmin=1e-10` reaches its first time points; the whole 2 us run at ff_cold is in the next CI run.
