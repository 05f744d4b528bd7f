# logic: the calibration arithmetic took one count more than the cold-start timeline

- What failed: model/cal.py's band search counted the chosen band again over 128 cycles and then its neighbour, two counts of 148 cycles after the five bits, where the timeline has one (148 cycles for the nearest-band step).
- Run: reading model/cal.py against the timeline while writing rtl/band_search.sv; tests/test_cal.py's trace test listed seven counts.
- Cause: bit 0's 128-cycle count was thrown away, although the band it counts is always the chosen band or the next slower one.
- Fix: the search keeps bit 0's count and counts only the other band of the pair, and moves the pair once by one band when a 32-cycle count one off has left it beside the target. ctrl does the same; the loop bench's chosen band is unchanged wherever the pair brackets the target.
- Run that shows the fix: tests/test_cal.py (six counts in every case of 30 bands and four offsets; the moved pair in both directions), and the logic testbench's count-window check on every cold start.
