# clk_drv: scratch runs on the kit's ngspice library read the edges 7 ps fast and failed on wide devices

- What failed: (1) scratch runs on the kit's ngspice library (sky130.lib.spice) gave edge_ps = 36.4 at tt, where signoff gives 43.5 for the same cells. (2) The same library found no model for a single device of W > 100 um, and a W=17.5 nf=4 nfet stopped the run with "Pclm = -0.084 is not positive".
- Run: benches/buf_tb.sp at tt in a scratch run on that library, compared with `signoff sim signoff/lazor.toml buf_tb --corner tt`. signoff uses the kit's combined continuous models.
- Cause: these are two model sets. The library is binned on the instance's whole W.
- Fix: the scratch decks now use signoff's own header from build/signoff/*/run.sp. Large devices are parallel units of 4.5-5.2 um (nf=1, mult), which run on both model sets.
- Run that shows the fix: the scratch and signoff runs now print the same figures, for example edge_ps = 43.51 at tt from both.
