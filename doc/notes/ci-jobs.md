# CI runs six benches at a time on eight cores

CI is budgeted in CPU time, and on this machine an ngspice run takes more CPU time when every
core is busy. The same deck (a 150 ns cut of fcnt_tb at tt, one thread) took 24.8 s of user time
with about three other runs on the machine, 25.2-26.1 s each as three side by side (six busy in
all), and 32.1-33.3 s each as five side by side (eight busy): a third more once the last two
cores fill. The eight cores are virtual, and the machine does not say which of them share a
physical core.

So `make test` runs `signoff run -j N` with N two below the core count on machines with more than
four cores (six here), and every core on smaller ones. The wall time grows by at most 8/6; the
CI run of this round records both.
