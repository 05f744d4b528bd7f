# counts: at ss_hot the oscillator counts 3 below what the osc bench's tuning gives

- What failed: the joint counter bench's 128-cycle band count at ss_hot (band 7, 0.851 V tap) read 1530 where cal.count on the osc bench's tuning gives 1533. fcnt counted its clock right (1529 /2 edges in the window), but the oscillator ran 2635 ppm slow (2.389405 against 2.395719 GHz), about a third of a band step. At tt the same count is exact (1534, -245 ppm).
- Run: `python3 benches/counts.py window DIR band` and `report` at tt and ss_hot, commit 849d214 (doc/notes/counts-joint-bench.md).
- Cause: the bias cell. The loop bench's calibration oscillator deck (loop.py osc_freqs: bias cell, cml_buf, clk_drv, f over 100-150 ns) at band 7 and 0.8511 V reads 2.388818 GHz at ss_hot, and 2.394658 GHz with the osc bench's ideal 100 uA and 50 uA sinks in place of the bias cell: -2439 ppm. At tt the two read 2.397151 and 2.397264 GHz (-47 ppm). The bias cell gives the core 108.7 uA and cml_buf 54.9 uA at ss_hot (100.2 and 50.6 uA at tt); with those currents the oscillator runs slower (why, through swing or varactor bias, was not run). Scratch runs of those two decks on the same headers and cells, commit 849d214.
- Fix, not made: the osc bench feeds the oscillator and cml_buf from ideal sinks, so the model bench's table, and the band and code that it predicts, miss the constant-gm cell's current at the hot corner. The chip counts its real oscillator, so its calibration is not harmed; the model's lock point at ss_hot is. Biasing the osc bench's oscillator from the bias cell, as the loop bench's calibration does, would remove the offset. The osc bench and the model are not this bench's files.
- Run that shows the fix: none yet.
