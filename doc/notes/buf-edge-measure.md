# buf_tb: 20-80 % edge measure paired crossings of different edges

- What failed: the first buf_tb timed each edge as TRIG at 20 % and TARG at 80 %, both with the same TD. At tt some pairs came out negative (trp down to -373 ps), and max() dropped them without any error.
- Run: `signoff sim signoff/lazor.toml buf_tb --corner tt` (the range of trp in its summary).
- Cause: when the window starts inside an edge, the k-th 20 % crossing and the k-th 80 % crossing after TD belong to different edges.
- Fix: each edge is timed from its own 20 % (or 80 %) crossing: `meas ... WHEN v=80 % RISE=1 TD=<that crossing>`. Sentinels 1 s apart make a failed measure fail the row.
- Run that shows the fix: the same command prints edge_ps = 43.51 with every pair positive.
