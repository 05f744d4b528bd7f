# fcnt bench: where its time went, and the cuts that moved the idle power

The bench spends its time in Newton iterations, not in time points. On a 128-period cut of the
deck (tt, signoff's header of a run on 38b97db) the original settings took 4875 time points and
22,977 iterations, about 4.7 a point, at about 1.5 ms of one core each, four fifths of it in the
device models. With the counter held idle and the clock running it still took 4.5 iterations a
point, and with the clock stopped as well 2.05, so the clock path sets the count.

| run (128-period cut, tt) | points (accepted + rejected) | iterations | p_idle_uw | verdict |
|---|---|---|---|---|
| original: trap, 40 ps steps, B-source for the count | 4544 + 331 | 22,977 | 14.07 | reference |
| count read from the bits after the run | 4545 + 333 | 22,968 | 13.85 | kept, 14 % less time |
| KLU and bypass as well | 4551 + 334 | 22,998 | 13.86 | kept, 24 % less time again |
| 60, 80 and 200 ps steps | 3431-2991 + 815-1243 | 21,161-22,152 | 13.60, 12.67, 14.94 | dead end |
| Gear, order 2 | 5859 + 1770 | 34,147 | 12.96 | dead end |
| breakpoints before every clock edge, 200 ps steps | 5056 + 1231 | 29,119 | 11.60 | dead end |
| clock edges of tanh(2 sin) and tanh(8 sin) | about 4550 | 22,746 and 23,407 | 13.68, 13.48 | no gain |
| abstol 1e-10 and vntol 10 uV | 4544 + 324 | 22,550 | 13.84 | no gain |
| trtol 20, 80 ps steps | 2220 + 1 | 13,516 | 13.99 | kept for the count |
| trtol 10, 80 ps steps | 2345 + 259 | 14,982 | 18.84 | idle power moved |
| trtol 20, 100 and 200 ps steps | 1783 + 1 and 1081 + 271 | 11,731 and 10,524 | 10.99 and 10.67 | count_err -1 at 200 ps |
| trtol 20, 80 ps steps, vntol 100 uV | 2220 + 1 | 12,918 | 13.80 | kept for the count, 24 % less time |

Longer steps alone did not help because the trapezoidal truncation error rejected a step at
nearly every clock edge. With trtol at 20 the rejections stopped, and 80 ps steps took 41 % fewer
iterations. The idle power, however, follows the clock path's edges: it read from 10.7 to 18.8 uW
at steps of 60 ps and more against 13.9 at 40 ps. So the count runs at 80 ps, trtol 20 and vntol
100 uV, and the idle power is measured in a second, short run (23 ns at 40 ps steps and the
default tolerances) with en never raised. The counter holds 0 there in place of 1536, which moved
p_idle_uw from 13.8614 to 13.7947 at tt. 100 ps steps would save another 13 % of iterations, but
200 ps already miscounted, so 80 ps is kept.

Whole bench, `bash -c 'time signoff sim signoff/lazor.toml fcnt_tb --corner tt -j 1'`, beside
other helpers' runs (load 6-8 on 8 cores):

| tree | time points | CPU (user plus system) | count_err, held_err, p_idle_uw |
|---|---|---|---|
| 38b97db | 34,772 | 275.5 s | 0, 0, 13.8614 |
| bits read after the run, KLU, bypass, 6 periods before en, 25 ns after | 33,962 | 190.2 s | 0, 0, 13.6799 |
| count at 80 ps steps and trtol 20, idle power in its own run | 16,487 + 656 | 108.3 s | 0, 0, 13.7947 |
| 1f4e72f (vntol 100 uV in the count run as well) | 16,487 + 656 | 87.3 s | 0, 0, 13.7947 |
| 38b97db and 1463f2f side by side, started together | 34,772 and 16,487 + 656 | 234.7 s and 90.3 s | the same |

The same deck took 87.3, 90.3 and 112.8 s in three runs under different loads, so the bench sits
at the ceiling rather than clearly under it. A vntol of 1 mV gave nothing more.

The row's 1536 periods fix 1280 ns of the 1315 ns count run, so the bench stays near the
1.5-minute ceiling: about 5 ms of one core for each of its 16,487 points.

At the other corners (the same command with `--corner`, 38b97db against 1f4e72f):

| corner | CPU before | CPU after | count_err, held_err before and after | p_idle_uw before, after |
|---|---|---|---|---|
| tt | 275.5 s | 87.3 s | 0, 0 and 0, 0 | 13.8614, 13.7947 (-0.5 %) |
| ss_hot | 207.8 s | 96.2 s | 0, 0 and 0, 0 | 12.5673, 12.6899 (+1.0 %) |
| ff_cold | 288.4 s | 240.1 s | 0, 0 and 0, 0 | 15.1368, 15.8019 (+4.4 %) |

ff_cold gains little. Its edges are faster, and with trtol 20 a step of up to 80 ps spans a
whole edge, so Newton takes about 12.5 iterations a point there against 5.8 at tt (33,734
iterations on the 128-period cut against 26,754 at 40 ps and the default trtol; 60 ps took
34,001). No setting that we tried was best at both corners, and the tt ceiling sets the choice.

The idle power at ff_cold still falls over the first microsecond: with en never raised it reads
15.80 uW over 10-23 ns, 15.67 over 40-53 ns and 15.37 over 10-50 ns, and 15.14 after the count
(1310-1347 ns). At tt and ss_hot the idle run is within 1 % of the old figure. The row on it is
held at tt.
