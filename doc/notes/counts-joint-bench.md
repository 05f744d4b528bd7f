# counts: fcnt's counts on the transistor oscillator, taps and counter together

The joint counter bench (`make counts`, the second review's case 2) puts the blocks that take a
calibration count on one deck: the bias cell, vtap with the filter's lpf on vctrl and c1top, the
oscillator (vco_core, tank_caps, coil), cml_buf, clk_drv into both 0.5 pF loads, div2 and fcnt.
vtap drives vctrl and c1top through its own switches from its tap code. fcnt's en and clr come
from smooth steps through an inverter of an hd inv_1's devices, timed as rtl/fcnt_window.sv times
them after a band or tap change on ref edge 0: clr until edge 2, en from edge 18 (search) or 28
(trim) for the window's 128 or 512 cycles, and the count read two cycles after en falls. Each
window is its own ngspice run from the operating point, with vctrl and c1top starting where the
count before left them (0.9 V before the band count and the 0.7 V trim, 0.7 V before the 1.1 V
trim). The three runs go side by side, one core each.

Beside each count the bench prints what model/cal.py gives (cal.count) from the osc bench's
tuning at the same corner, run in a folder of the bench's own, at vtap_tb's tap voltages and on
the band that cal.band_search keeps at 100 MHz, which is the arithmetic of benches/model.py's
predict(). A count is within fcnt's own resolution when it is within +-1 of cal.count. The tuning
table adds its own error: the chosen band's cubic is off its measured points by up to
`tuning_ppm`, which allows `slack` counts more. The bench also counts the /2 clock's rising edges
while en is high at fcnt's input (`edges`) and gives cal.count of the transistor oscillator's own
mean frequency over the window (`count_from_f`), so a difference can be told apart into the
counter and the oscillator.

## How it is run

The bench takes its corner from a loop run's folder, as `make lock-full` does (header.spice and
cells.spice of `signoff sim signoff/lazor.toml loop`, and signoff's .spiceinit). That is the
simplest way to signoff's header and every leaf cell without a bench in signoff/lazor.toml, which
would be part of the configuration that CI runs: at the rates below one corner of this bench is
several core-hours, against CI's 150 core-minutes.

```
make counts                       # tt
make counts COUNTS_CORNER=ss_hot
python3 benches/counts.py plan DIR [OSC_RUN]    # the steps one by one
python3 benches/counts.py window DIR band       # band, low or high
python3 benches/counts.py report DIR
```

## Runs

The runs below are of commit 849d214, reported by 5edd81e (which only adds count_from_f). For lack of
time they took their header and cells from loop runs at tt and ss_hot that were stopped once
signoff had written those two files, instead of finished ones; the files are the same. The osc
tuning came from the plan's own osc.py runs (523 s wall at tt, 482 s at ss_hot). The machine ran
16 to 17 jobs on 8 cores throughout, so wall times are long and CPU times a little inflated.

| corner | band | window | count | cal.count | difference | /2 edges in en | count of the window's own f | tuning slack | verdict | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 128 cycles at the 0.9 V tap (0.8957 V) | 1534 | 1534 | 0 | 1535 | 1534 | 0.12 | within +-1 | 4044 s, 178,119 points |
| ss_hot | 7 | 128 cycles at the 0.9 V tap (0.8510 V) | 1530 | 1533 | -3 | 1529 | 1529 | 0.20 | outside +-1 and the slack | 3683 s, 177,987 points |

At tt the oscillator ran at 2.397691 GHz over the window against 2.398279 GHz in the osc bench's
table (-245 ppm, 0.38 count), and the count equals cal.count. At ss_hot fcnt counted its own clock
right (1530 against 1529 edges and 1529 from the window's frequency), but the oscillator ran at
2.389405 GHz against the table's 2.395719 GHz: -2635 ppm, 4 counts in 1533 and about a third of a
band step. That is a failure of the tuning that the model and cal.count take, not of the counter
(doc/notes/counts-ss-hot-offset.md).

The 512-cycle trim windows (0.7 and 1.1 V taps) did not run. At 22.7 ms of one core a point
(the tt band run) a trim window's 5.44 us, about 651,000 points, is about 4 hours of one core, so
neither would have finished by the time this was recorded. The counts that cal gives for them are
6172 and 6106 at tt (dcount 66, code 17) and 6162 and 6107 at ss_hot (dcount 55, code 21).

## Run time

Most of that time was not the circuit. The deck of 849d214 read the count through a B-source that
summed the 14 cnt lines with u(), and it cost the solver more than the transistors did.
The bench now saves the cnt lines and reads each against half the supply in benches/counts.py at
the same times. On a 2-cycle window at tt (band 13, 63 ns, 7586 points in both) the B-source deck
took 202 s of one core and the new one 78 s, with the same count (24), the same count when en
falls (23) and the same number of time points. Without KLU the old deck took 232 s. The whole tt band window, rerun on 75fd6f1, gave the same figures (1534; 1533 when en falls;
1535 edges; 2.39769 GHz; 178,119 points) in 2250 s of one core against 4044 s, so a trim window
is about 2.3 hours of one core.

## The band window on the present cells

The plan stopped once the model bench's read_tuning and run_deck were removed in cc762ed; it now
reads the osc bench's tuning.csv itself and takes the taps from the model bench's taps_and_trips
(7fb6e55). On the cells of 1090a91 (the lvt pfet core with its filtered tail, the stronger
cml_buf), `python3 benches/counts.py window build/signoff/lazor.sim.loop/spec/loop/tt band`
counted 1543 (1542 when en falls; 1543 edges; band 10 at 2.41051 GHz, vctrl 0.8958 V) in 1503 s of
one core and 178,167 points. The plan's count from the osc bench's tuning is 1542, so the two
agree within one count. ss_hot and the trim windows were not rerun.
