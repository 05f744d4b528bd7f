# loop: the settling run's phase wandered with the time step

- What failed: run a of the loop bench at tt never held 10 ppm: after 0.5 us the phase error between ref and fdiv wandered between 6 and 44 ps over microseconds, and the mean frequency over the last 0.5 us was 41-57 ppm off, although the behavioural loop from the same start settled to 0.1 ps.
- Run: the loop bench at tt (`signoff sim signoff/lazor.toml loop --corner tt`, uncommitted tree after 09993c7), and scratch copies of its run a deck with other step controls.
- Cause: numerical. With steps of up to 100 ps and the default truncation tolerance, the charge that the transistor pump delivers in a cycle depended on where the time points fell around its 30 ps edges; the loop integrated that as noise. Steps of at most 20 ps gave a steady 17.6 ps static phase error and -0.1 ppm, but took 150,000 points.
- Fix: run a keeps 100 ps steps and sets trtol = 1, so the step shrinks only at the pump's edges: 17.2 ps static error, -0.2 ppm over the last 0.5 us, 59,000 points, 257 s at tt.
- Run that shows the fix: the same scratch deck with trtol = 1 (errors at 0.5 ... 3 us: 4.9, 12.1, 14.3, 15.7, 16.4, 16.8, 16.9, 17.1, 17.2, 17.3, 17.2 ps).
