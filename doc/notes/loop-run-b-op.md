# loop: run b's operating point failed at ff_cold with KLU

- What failed: run b of the loop bench at ff_cold stopped before its first time point: "Transient op failed, timestep too small"; dynamic and true gmin stepping and source stepping all failed (singular matrix at the tap ladder's switch node xtap.xrx2.x0.t1).
- Run: `signoff sim signoff/lazor.toml loop --corner ff_cold` on a clone of f26a497 (KLU, gmin 1e-10, .ic vctrl 0.928 V and c1top 0.928 V from run a).
- Cause: the operating point of the whole PLL with the held detector and divider is hard to find, and with KLU it depended on the .ic values (the same deck converged with KLU at 0.9 V). The default sparse solver found it at 0.928 V after source stepping.
- Fix: run b and the 2 us run use the default sparse solver with gmin 1e-10; KLU gave about 1.2 times the speed, a minute of run b.
- Run that shows the fix: operating point alone of the run b deck without KLU at tt (gmin stepping), ss_hot (gmin stepping) and ff_cold (source stepping), all converged; then the loop bench at every corner (doc/notes/loop-lock-attempt2.md).
