# Run times: the CI ledger, then the runs behind it

CI is budgeted in core time: at most 200 yardsticks (aimed at 150) of user plus system time for
one `bash .ci/run`, a yardstick being the seconds that the machine's yardstick run prints on the
idle machine, because a later machine may have 2 cores and a CI run past 120 minutes lands
nothing. .ci/run prints its own and its children's user and system time at its end, and `make
test` runs signoff six benches at a time on eight cores (doc/notes/ci-jobs.md). The sections
before the ones of 73e6b3d, ff8573e, 3f86a73 and a409e6f give the budget as the 150 core-minutes that it was then.

## The ledger: CI run of d8e61d0

The yardstick on this machine just before the run: 33.33 s (its yardstick_s, read a few seconds
after the last scratch bench had been stopped; the budget is then 111.1 core-minutes, the aim
83.3). `bash .ci/run` on a clean clone of d8e61d0 with an empty HOME, started at 17:06 with
nothing else on the machine but two spur runs of `signoff sim` from 18:40: it had not ended when
this was written (about 95 minutes in), so its core time and wall were not read. tank_caps ended
in SIGNOFF PASS. In lazor's spec check the spur bench at tt and ff_cold passed its 15-minute
time-out and the loop step bench its 75 minutes (its two stepped runs, one after the other, took
about 40 minutes each), so those rows gave no figure: lazor's spec check ended in ERROR, 76 of 82
items passed in 7194 s, its errors those four rows and its fails bandwidth and logic_drc (open on
signoff/pending). The pump's gated
switches (16 more devices a slice) and the model bench's pump gain at three taps made the loop,
noise, spur and model benches about twice as long as in bf1ef0b's run. 88ad6aa gives spur 45
minutes and loop_step 120, with its two stepped runs side by side; it has not been through CI.

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 94.3 (tt 30.2, ss_hot 30.0, ff_cold 34.1) | yes |
| loop_step | ss_hot | 8 (the loop's) | past 75 (stopped) | yes |
| model | 3 corners, ss cold and ff hot | 4 | 105.1 (19.4, 19.6, 22.7, 22.9, 20.5) | yes |
| noise | 3 corners | 3 | 47.4 (15.6, 14.3, 17.5) | yes |
| spur | 3 corners | 2 | 44.1 (14.5, 15.0, 14.6; tt and ff_cold stopped at their time-out) | yes |
| osc | 3 corners and ss cold | 3 | 28.7 (6.9, 6.6, 8.7, 6.5) | yes |
| spe | 30 samples at tt | 20 s a sample | 13.7 (at most 0.8 a sample) | yes, 0.8 against 0.33 |
| flow | once | 5 | 8.0 | yes |
| div_tb_release, div_tb_speed, fcnt_tb | 3 corners each | 1.5 | 6.1, 3.9, 4.7 (at most 2.7, 1.9, 2.4) | all three |
| polarity, pfd_tb_pe | 3 corners each | 1.5 | 5.4, 3.4 (at most 2.1, 1.5) | polarity |
| startup | 3 corners and ss cold | 1.5 | 3.2 (at most 0.9) | no |
| vco_tb, buf_tb, cp_tb_match, vtap_tb | 3 corners, and ss cold for all but cp | 1.5 | 1.3, 1.2, 2.6, 0.9 (at most 0.4, 0.3, 1.1, 0.3) | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.7, 0.4, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | not reached when this was written | |
| sum of the run folders | | | 341.3 without loop_step | |

Run folders are timed from their command file to their last file written, with six runs on eight
cores, so a run's minutes include the wait for a core.

## The ledger: CI run of bf1ef0b

The yardstick on this machine, idle, just before the run: 29.45 s (its yardstick_s; a first read
right after a bench had ended gave 33.71 s; the budget is then 98.2 core-minutes, the aim 73.6).
`bash .ci/run` on a clean clone of bf1ef0b (the circuits, model and logic of 7bed85d and 8d4b599)
with an empty HOME, nothing else on the machine: 77.2 minutes of wall, 261.8 core-minutes of user
and 3.1 of system time, 264.9 in all: 540 yardsticks. tank_caps ended in SIGNOFF PASS and lazor in
SIGNOFF OPEN (78 of 79 spec items, the own row bandwidth_sscold on signoff/pending); lazor's spec
check took 4034 s and the three planted faults, all caught, 548 s after it. No bench's work moved
since 8d4b599's run.

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 54.7 (tt 18.4, ss_hot 17.3, ff_cold 19.0) | yes |
| loop_step | ss_hot | 8 (the loop's) | 40.7 | yes |
| model | 3 corners and ss cold | 4 | 43.2 (10.6, 10.0, 12.0, 10.6) | yes |
| noise | 3 corners | 3 | 28.3 (8.9, 8.9, 10.6) | yes |
| spur | 3 corners | 2 | 24.7 (8.1, 7.7, 8.9) | yes |
| osc | 3 corners and ss cold | 3 | 24.2 (5.7, 5.8, 6.7, 5.9) | yes |
| spe | 30 samples at tt | 20 s a sample | 6.3 (0.2 a sample) | no |
| flow | once | 5 | 7.4 | yes |
| div_tb_release, div_tb_speed, fcnt_tb | 3 corners each | 1.5 | 3.7, 3.5, 3.5 (ff_cold 1.6, 1.5, 1.9) | div_tb_release and fcnt_tb at ff_cold |
| polarity, pfd_tb_pe | 3 corners each | 1.5 | 3.2, 1.9 (at most 1.2 a run) | no |
| startup | 3 corners and ss cold | 1.5 | 3.0 (0.7, 0.7, 0.9, 0.7) | no |
| vco_tb, buf_tb, cp_tb_match, vtap_tb | 3 corners, and ss cold for all but cp | 1.5 | 1.1, 0.9, 0.8, 0.7 | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.5, 0.3, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | 548 s of wall after the spec check | |
| sum of the run folders | | | 252.7 | |

Run folders are timed from their command file to their last file written, with six runs on eight
cores.

## CI run of 8d4b599

The yardstick on this machine, idle, just before the run: 24.54 s (its yardstick_s; the budget is
then 81.8 core-minutes, the aim 61.4). This is a new machine, about a fifth slower a yardstick
than the one of 73e6b3d's run. `bash .ci/run` on a clean clone of 8d4b599 with an empty HOME,
nothing else on the machine: 62.4 minutes of wall, 211.3 core-minutes of user and 2.6 of system
time, 214.0 in all: 523 yardsticks. tank_caps ended in SIGNOFF PASS and lazor in SIGNOFF OPEN (78
of 79 spec items, the own row bandwidth_sscold on signoff/pending); lazor's spec check took 3154 s
and the three planted faults 551 s after it. The model bench now sweeps the reference in 5 kHz
steps (1001 references where there were 51); no other bench's work moved.

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 42.1 (tt 14.0, ss_hot 13.1, ff_cold 15.0) | yes |
| loop_step | ss_hot | 8 (the loop's) | 30.9 | yes |
| model | 3 corners and ss cold | 4 | 35.0 (8.7, 8.0, 9.9, 8.4) | yes |
| noise | 3 corners | 3 | 23.4 (7.2, 7.2, 9.0) | yes |
| spur | 3 corners | 2 | 19.7 (6.5, 6.3, 6.9) | yes |
| osc | 3 corners and ss cold | 3 | 21.6 (5.4, 5.1, 6.3, 4.8) | yes |
| spe | 30 samples at tt | 20 s a sample | 5.6 (0.2 a sample) | no |
| flow | once | 5 | 5.5 | yes |
| div_tb_release, div_tb_speed, fcnt_tb | 3 corners each | 1.5 | 3.3, 2.9, 2.9 (at most 1.5 a run) | no |
| polarity, pfd_tb_pe | 3 corners each | 1.5 | 2.6, 1.4 | no |
| startup | 3 corners and ss cold | 1.5 | 2.2 (0.6, 0.5, 0.5, 0.6) | no |
| vco_tb, buf_tb, cp_tb_match, vtap_tb | 3 corners, and ss cold for all but cp | 1.5 | 0.9, 0.8, 0.6, 0.5 | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.4, 0.2, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | 551 s of wall after the spec check | |
| sum of the run folders | | | 202.4 | |

Run folders are timed from their command file to their last file written, with six runs on eight
cores.

## CI run of 73e6b3d

The yardstick on this machine, idle, just before the run: 20.35 s (its yardstick_s; the budget is
then 67.8 core-minutes, the aim 50.9). `bash .ci/run` on a clean clone of 73e6b3d with an empty
HOME, nothing else on the machine: 53.2 minutes of wall, 182.3 core-minutes of user and 1.2 of
system time, 183.6 in all: 541 yardsticks. tank_caps ended in SIGNOFF PASS and lazor in SIGNOFF
OPEN (78 of 79 spec items, the own row bandwidth_sscold on signoff/pending); lazor's spec check
took 2759 s and the three planted faults 400 s after it. The new line is the model bench's fourth
run, at ss cold, for the own rows bandwidth_sscold and phase_margin_sscold (7.0 minutes).

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 39.3 (tt 13.0, ss_hot 12.3, ff_cold 14.0) | yes |
| loop_step | ss_hot | 8 (the loop's) | 27.5 | yes |
| model | 3 corners and ss cold | 4 | 29.4 (7.2, 6.9, 8.2, 7.0) | yes |
| noise | 3 corners | 3 | 19.7 (6.4, 6.1, 7.2) | yes |
| spur | 3 corners | 2 | 16.8 (5.4, 5.3, 6.2) | yes |
| osc | 3 corners and ss cold | 3 | 15.7 (3.7, 3.6, 4.6, 3.8) | yes |
| spe | 30 samples at tt | 20 s a sample | 4.8 (0.2 a sample) | no |
| flow | once | 5 | 4.7 | no |
| div_tb_release, div_tb_speed, fcnt_tb | 3 corners each | 1.5 | 2.8, 2.7, 2.8 (at most 1.5 a run) | no |
| polarity, pfd_tb_pe | 3 corners each | 1.5 | 2.3, 1.6 | no |
| startup | 3 corners and ss cold | 1.5 | 2.0 (0.5, 0.4, 0.6, 0.5) | no |
| vco_tb, buf_tb, cp_tb_match, vtap_tb | 3 corners, and ss cold for all but cp | 1.5 | 0.8, 0.6, 0.6, 0.4 | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.3, 0.1, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | 400 s of wall after the spec check | |
| sum of the run folders | | | 175.0 | |

## The ledger: CI run of ff8573e

The yardstick on this machine, idle, just before the run: 20.81 s (its yardstick_s; the budget is
then 69.4 core-minutes, the aim 52.0). `bash .ci/run` on a clean clone of ff8573e with an empty
HOME, nothing else on the machine: 53.6 minutes of wall, 180.2 core-minutes of user and 1.2 of
system time, 181.4 in all: 523 yardsticks. Both configurations ended in SIGNOFF PASS; lazor's spec
check took 2767 s and the three planted faults 412 s after it. The benches are those of 3f86a73;
the trim's change (3cbbd18) moves no bench's work.

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 42.2 (tt 13.2, ss_hot 14.0, ff_cold 15.0) | yes |
| loop_step | ss_hot | 8 (the loop's) | 26.7 | yes |
| model | 3 corners | 4 | 24.2 (7.9, 7.5, 8.9) | yes |
| noise | 3 corners | 3 | 20.5 (6.7, 6.5, 7.4) | yes |
| spur | 3 corners | 2 | 17.5 (5.7, 5.6, 6.3) | yes |
| osc | 3 corners and ss cold | 3 | 15.4 (3.7, 3.5, 4.5, 3.7) | yes |
| spe | 30 samples at tt | 20 s a sample | 4.9 (0.2 a sample) | no |
| flow | once | 5 | 4.5 | no |
| div_tb_release, div_tb_speed, fcnt_tb | 3 corners each | 1.5 | 2.6, 2.7, 2.7 (at most 1.4 a run) | no |
| polarity, pfd_tb_pe | 3 corners each | 1.5 | 2.2, 1.5 | no |
| startup | 3 corners and ss cold | 1.5 | 1.9 (0.5, 0.4, 0.6, 0.4) | no |
| vco_tb, buf_tb, cp_tb_match, vtap_tb | 3 corners, and ss cold for all but cp | 1.5 | 0.7, 0.6, 0.6, 0.4 | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.3, 0.1, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | 412 s of wall after the spec check | |
| sum of the run folders | | | 172.5 | |

## The ledger: CI run of 3f86a73

The yardstick on this machine, idle, just before the run: 21.4 s (its yardstick_s; the budget is
then 71.3 core-minutes, the aim 53.5). `bash .ci/run` on a clean clone of 3f86a73 with an empty
HOME, nothing else on the machine: 60.0 minutes of wall, 200.1 core-minutes of user and 1.3 of
system time, 201.5 in all: 565 yardsticks. tank_caps' configuration ended in SIGNOFF PASS and
lazor's in SIGNOFF OPEN (loop_step_bandwidth on signoff/pending); its spec check took 3126 s and
the three planted faults 440 s after it. This is the first run in which no bench copies another's
results (benches/spice.py runs every deck in the bench's own folder): the noise and spur benches
run the loop bench's lock point themselves, the startup bench its three corners, and the planted
pump fault's model run all its decks. The figures of the rows compared with the run of a409e6f
below (bandwidth, margin, lock time, locked frequency, jitter, spur, static phase error, power,
model_match, the loop and loop_step rows, range, overlap, polarity, start-up) are the same.

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 47.9 (tt 15.2, ss_hot 15.6, ff_cold 17.0) | yes |
| loop_step | ss_hot | 8 (the loop's) | 30.9 | yes |
| model | 3 corners | 4 | 26.0 (8.5, 7.9, 9.5) | yes |
| noise | 3 corners | 3 | 23.4 (7.8, 7.4, 8.3) | yes (it ran 1.1-1.6 a corner with the loop bench's decks copied) |
| spur | 3 corners | 2 | 19.5 (6.4, 6.2, 6.9) | yes (0.9-1.0 with them copied) |
| osc | 3 corners and ss cold | 3 | 15.7 (3.8, 3.5, 4.5, 3.8) | yes |
| spe | 30 samples at tt | 20 s a sample | 5.0 (0.2 a sample) | no |
| flow | once | 5 | 4.9 | no |
| div_tb_release, div_tb_speed, fcnt_tb | 3 corners each | 1.5 | 3.3, 3.2, 3.0 (at most 1.5 a run) | no |
| polarity, pfd_tb_pe | 3 corners each | 1.5 | 2.3, 2.0 | no |
| startup | 3 corners and ss cold | 1.5 | 2.0 (0.5, 0.4, 0.6, 0.5) | no |
| vco_tb, buf_tb, cp_tb_match, vtap_tb | 3 corners, and ss cold for all but cp | 1.5 | 0.8, 0.7, 0.6, 0.5 | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.3, 0.1, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | 440 s of wall after the spec check | |
| sum of the run folders | | | 192.1 | |

| | core-minutes | yardsticks (21.4 s) |
|---|---|---|
| the budget | 71.3 | 200 |
| the aim | 53.5 | 150 |
| CI run of 3f86a73 | 201.5 | 565 |

CI's core time is not met, by nearly three times. Against a409e6f the run folders grew by 36
minutes: the noise and spur benches' own lock points added 19.3 and 16.7 and the startup bench's
three corners 1.5, while the loop step bench ran 6.2 less; the planted faults took 177 s more of
wall. The miss stays on
signoff/pending (ci_core_time, ci_bench_ceilings).

## The ledger: CI run of a409e6f

The yardstick on this machine, idle, just before the run: 20.57 s (its yardstick_s; the budget is
then 68.6 core-minutes, the aim 51.4). `bash .ci/run` on a clean clone of a409e6f with an
empty HOME, nothing else on the machine: 57.7 minutes of wall, 161.4 core-minutes of user and 1.1
of system time, 162.5 in all: 474 yardsticks. tank_caps' configuration ended in SIGNOFF PASS and
lazor's in SIGNOFF OPEN (loop_step_bandwidth on signoff/pending); its spec check took 3167 s and
the three planted faults 263 s after it. "In CI" is the wall time of each run folder from its
first file to its last, summed over the bench's runs (156.0 minutes in all).

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 44.8 (tt 13.8, ss_hot 14.8, ff_cold 16.2) | yes |
| loop_step (new: the whole transistor loop's phase step at one reference) | ss_hot | 8 (the loop's; the plan has none of its own) | 37.1 | yes |
| model | 3 corners | 4 | 25.8 (8.4, 7.9, 9.5) | yes |
| osc | 3 corners and ss cold | 3 | 15.5 (3.8, 3.5, 4.5, 3.8) | yes |
| spe | 30 samples at tt | 20 s a sample | 4.9 (0.2 a sample) | no |
| flow | once | 5 | 4.8 | no |
| noise | 3 corners | 3 | 4.1 (1.4, 1.1, 1.6) | no |
| div_tb_speed, div_tb_release, fcnt_tb | 3 corners each | 1.5 | 2.9, 2.9, 2.9 (at most 1.4, 1.3, 1.5 a run) | no |
| spur | 3 corners | 2 | 2.8 (1.0, 0.9, 1.0) | no |
| polarity | 3 corners | 1.5 | 2.3 (0.7, 0.7, 0.9) | no |
| pfd_tb_pe | 3 corners | 1.5 | 1.7 (0.5, 0.5, 0.6) | no |
| vco_tb, buf_tb, cp_tb_match, vtap_tb | 3 corners, and ss cold for all but cp | 1.5 | 0.8, 0.7, 0.6, 0.5 | no |
| startup | ss cold (the three corners' runs came from the model bench's) | 1.5 | 0.5 | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.3, 0.1, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | 263 s of wall after the spec check | |

| | core-minutes | yardsticks (20.57 s) |
|---|---|---|
| the budget | 68.6 | 200 |
| the aim | 51.4 | 150 |
| CI run of a409e6f | 162.5 | 474 |

CI's core time is not met, by more than twice. Against the CI run of b34ddb0 (255.5 core-minutes,
below; no yardstick was recorded for that run, so the two are not compared as budgets), the loop
bench's run folders fell from 85.6 to 44.8 minutes and the osc and model benches' from 39.4 and
36.4 to 15.5 and 25.8; the loop step bench (37.1, new) is the longest single run. The miss stays
on signoff/pending (ci_core_time, ci_bench_ceilings).

## The ledger: CI run of b34ddb0

`bash .ci/run` on a clean clone of b34ddb0 with an empty HOME, nothing else on the machine: 47.2
minutes of wall, 252.6 core-minutes of user and 2.8 of system time. tank_caps' configuration
(make layout, DRC, LVS, extraction, tank_tb at three corners, the layout fault) ended in SIGNOFF
PASS, and lazor's in SIGNOFF PASS: its spec check took 2542 s and the three planted faults 224 s
after it. "In CI" is the wall time of each run folder from its first file to its last, summed
over the bench's runs; with six runs on eight cores it is close to their CPU time. Every bench
that holds tank_caps simulates the extracted cell with its fingers merged.

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 85.6 (tt 27.6, ss_hot 27.7, ff_cold 30.2) | yes |
| osc | 3 corners and ss cold | 3 | 39.4 (9.0, 8.6, 11.4, 10.4) | yes |
| model | 3 corners | 4 | 36.4 (11.8, 11.0, 13.5) | yes |
| spe | 30 samples at tt | 20 s a sample | 13.0 (0.4-0.6 a sample) | yes |
| flow | once | 5 | 12.4 | yes |
| noise | 3 corners | 3 | 9.0 (3.0, 2.4, 3.6) | at tt and ff_cold |
| div_tb_speed | 3 corners | 1.5 | 8.2 (2.1, 2.1, 4.1) | yes |
| div_tb_release | 3 corners | 1.5 | 8.2 (2.1, 2.2, 3.9) | yes |
| fcnt_tb | 3 corners | 1.5 | 7.7 (1.8, 1.7, 4.2) | yes |
| spur | 3 corners | 2 | 7.1 (2.2, 2.0, 2.9) | at tt and ff_cold |
| polarity | 3 corners | 1.5 | 6.1 (2.1, 1.9, 2.2) | yes |
| pfd_tb_pe | 3 corners | 1.5 | 4.8 (1.4, 1.3, 2.1) | at ff_cold |
| vco_tb, buf_tb, cp_tb_match, vtap_tb | 3 corners, and ss cold for all but cp | 1.5 | 2.0, 1.8, 1.7, 1.4 | no |
| startup | ss cold (the three corners' runs came from the model bench's) | 1.5 | 1.2 | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.7, 0.5, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | 224 s of wall after the spec check | |
| tank_caps configuration | make layout, DRC, LVS, extraction, tank_tb, the layout fault | 10 (the plan's) | under a minute of wall | no |
| sum of the run folders | | | 247.2 | |

| | core-minutes |
|---|---|
| the plan's budget | 130 (150 allowed) |
| CI run of 01635e1 (attempt 1) | 260 |
| CI run of e53c246 (attempt 2) | 193.4 |
| CI run of b34ddb0 (the drawn tank in every oscillator bench, the flow, drst and its release bench added) | 255.5 |

CI's core time is not met. Against e53c246, the loop bench grew by 13 minutes and the osc and
model benches by 9 and 7: the extracted tank_caps carries 182 capacitors and its merged devices,
and the merged netlist still ran a 150 ns cut of the osc deck 1.2 times slower than the
schematic (doc/notes/tank-caps-extracted-speed.md). The flow (12.4), div_tb_release (8.2) and
drst's load on div_tb_speed (3.4 more) are new. The miss stays on signoff/pending (ci_core_time,
ci_bench_ceilings), with the three recorded attempts below.

## CI run of e53c246

`bash .ci/run` on a clean clone of e53c246 with an empty HOME, nothing else on the machine:
37.3 minutes of wall, 191.4 core-minutes of user and 2.0 of system time, SIGNOFF OPEN. The spec
check took 2039 s and the three planted faults 179 s after it. "In CI" is the wall time of each
run folder from its first file to its last, summed over the bench's runs; with six runs on eight
cores it is close to their CPU time (the osc deck at tt took 7.6 minutes of one core alone on the
idle machine after the run, against 7.1 in the run). The ceilings are the plan's, in minutes of
one core a run.

| bench | runs in CI | ceiling (min a run) | in CI (min, all runs) | over its ceiling |
|---|---|---|---|---|
| loop | 3 corners | 8 | 72.7 (tt 23.5, ss_hot 23.0, ff_cold 26.2) | yes |
| osc | 3 corners and ss cold | 3 | 30.7 (7.1, 7.0, 9.5, 7.1) | yes |
| model | 3 corners | 4 | 29.8 (9.5, 8.9, 11.4) | yes |
| spe | 30 samples at tt | 20 s a sample | 13.0 (0.3-0.5 a sample) | yes |
| noise | 3 corners | 3 | 8.6 (2.7, 2.4, 3.5) | at ff_cold |
| spur | 3 corners | 2 | 6.5 (2.1, 1.8, 2.6) | at tt and ff_cold |
| fcnt_tb | 3 corners | 1.5 | 5.8 (1.5, 1.4, 2.9) | at ff_cold |
| polarity | 3 corners | 1.5 | 5.0 (1.7, 1.5, 1.8) | yes |
| div_tb_speed | 3 corners | 1.5 | 4.8 (1.3, 1.2, 2.3) | at ff_cold |
| pfd_tb_pe | 3 corners | 1.5 | 3.4 (1.1, 1.0, 1.4) | no |
| vco_tb, buf_tb, vtap_tb, cp_tb_match | 3 corners, and ss cold for all but cp | 1.5 | 1.6, 1.4, 1.1, 1.1 | no |
| startup | ss cold (the three corners' runs came from the model bench's, see below) | 1.5 | 0.9 | no |
| logic, bias_tb_startup, linmath | once; 3 corners and ss cold; once | 1, 1.5, 0.1 | 0.6, 0.4, 0.0 | no |
| the three planted faults | model and polarity at tt, logic | | 179 s of wall after the spec check | |
| tank_caps configuration (added after this run) | make layout, DRC, LVS, extraction, tank_tb at 3 corners, the layout fault | 10 (the plan's) | 0.8 of CPU (`signoff run signoff/tank_caps.toml -j 2` on ec042bb: 43.3 s user, 3.8 s system, 30 s of wall) | no |
| flow (added after this run) | once | 5 | 11.3 of CPU (`signoff sim signoff/lazor.toml flow --corner tt -j 1` on 997fa38: 655.8 s user, 19.9 s system, 11.2 minutes of wall, other helpers' runs beside it; ORFS' steps 8.4, with a second detailed route for an antenna diode; doc/notes/flow-ctrl.md) | yes |
| sum of the run folders | | | 187.4 | |

| | core-minutes |
|---|---|
| the plan's budget | 130 (150 allowed) |
| CI run of 01635e1 (attempt 1: kick-started oscillator runs, the model's held and ramped tuning, faster block benches; six checking runs beside it) | 260 |
| CI run of e53c246 (attempt 2: below) | 193.4 |

CI's core time is not met: 193.4 core-minutes against 150. The next clean run (bf2edfc, with
tank_caps' own configuration added, about a minute of it) took 211.4 with the same figures, so
the same work varies by about a tenth from run to run on this machine. The loop bench alone is 72.7 of them.
Its run a (the settling run) took 5.5-6.7 minutes a corner in this run and its run b (the whole
transistor PLL, 46 ns then 166 ns at 8.3 ps steps) 11-14, and the lock point that the noise and
spur benches now share with it about 4. The third attempt, KLU in runs a and b, was about a fifth
faster but put run b on another operating point at ff_cold (doc/notes/loop-klu-ff-cold.md) and
was not taken. The miss is on signoff/pending (ci_core_time, ci_bench_ceilings).

What attempt 2 changed:

- One run of each deck. benches/spice.py keeps each deck's result under build/spice-cache, keyed
  by what ngspice reads (the deck, the project files' top-level lines and only the subcircuits
  that the deck reaches). The noise and spur benches take their lock point from the loop bench's
  lock_point (the same calibration, tuning, divider, port, pump and pump-gain decks), the model
  bench takes its start-up from the startup bench's runs, and `make test` shares the folder with
  the planted faults' copies, so the pump fault's model run reruns only the decks that hold the
  pump. The faults took 179 s after the spec check, against 643 s in the run of 01635e1.
- Run a stops at 2 or 2.5 us once fdiv holds 5 ppm with pe low (at 2.5 us at tt and ss_hot, 2.0
  at ff_cold in this run), else runs its 3 us.
- The block benches, each with its figures within their resolution (the table below and the
  notes it names): startup a 350 ns first run, polarity to 90 ns, vtap_tb one vtap for the static
  points, cp_tb_match two pumps (was six) with the pfd's output stage as the driver, pfd_tb_pe
  device bypass and eight detectors (was ten), fcnt_tb 80 ps steps at trtol 20 with bypass and the
  idle power in a run of its own, div_tb_speed bypass and 20 steps a clock period.
- signoff runs six benches at a time on eight cores (doc/notes/ci-jobs.md).

A try at moving the model bench onto the osc sweep and the loop's lock point failed
(doc/notes/model-tuning-from-osc-sweep.md).

The runs behind this and the earlier ledgers are in the table below. The osc bench's "about 3.3
minutes of one core alone" of the earlier ledger was an estimate; the same deck takes 7.6 minutes
alone with the present core.

## Runs behind the ledger

Measured on this machine (8 cores, 24 GB), ngspice 45, one thread a run.

| run | what | time |
|---|---|---|
| whole CI run of 01635e1 (clean clone, empty HOME, six checking runs beside it for about half of it) | the spec check and the three planted faults, signoff on every core | 52.9 minutes, 260 core-minutes (user 257.6, system 2.6); SIGNOFF FAIL (margin at ss_hot, two osc runs stopped at their limit, jitter), each mended after it |
| whole CI run of e53c246 (clean clone, empty HOME, nothing beside it) | the same, signoff six at a time | 37.3 minutes, 193.4 core-minutes (user 191.4, system 2.0); spec check 2039 s, faults 179 s; SIGNOFF OPEN |
| whole CI run of bf2edfc (clean clone, empty HOME, nothing beside it) | tank_caps' configuration first (SIGNOFF PASS), then the same as e53c246 | 41.8 minutes, 211.4 core-minutes (user 208.9, system 2.5); spec check 2255 s, faults 193 s; SIGNOFF OPEN, every figure in values.csv equal to the run of e53c246; the run folders' wall times read 3-15 % longer bench by bench (loop 76.4, model 33.9) |
| osc deck of that run at tt, alone on the idle machine afterwards | 3.217 us, 467,242 time points | 455.8 s of one core |
| loop bench at tt and ff_cold with KLU in runs a and b (a tree on e53c246, two runs side by side) | lock point from the shared decks, run a, run b | tt 897.6 s of CPU (run a 314 s, run b 584 s of wall), figures as before; ff_cold run b off lock (doc/notes/loop-klu-ff-cold.md) |
| the whole transistor PLL, first loop (commit 09993c7) | 2 us at 8.33 ps steps, KLU, fcnt held as its clock load | more than 50 minutes of one core a corner; CI 58 minutes |
| loop bench alone, `signoff sim signoff/lazor.toml loop --corner tt` (f26a497, three other runs beside it) | calibration (seven oscillator runs of 150 ns, nine tuning points), chain deck, pump and node, run a (3 us), run b (166 ns, every leaf cell), model | 13 minutes: run a 241 s, run b 228 s |
| loop bench in the CI run of b417aae | the same at tt, ss_hot and ff_cold beside the other benches, run b with its 46 ns first pass and without KLU | 26.5, 25.2 and 30.0 minutes; run a 380, 375 and 410 s; run b 574, 489 and 594 s |
| whole CI run (`bash .ci/run` on a clean clone of b417aae, empty HOME, shared/ beside it) | the known-answer tests, every bench at every corner, the slow-cold rows and the planted fault | 31 minutes (154 minutes of CPU) |
| whole CI run of c710972 (the same, with the spur bench at three corners, the spe deck's 30 samples at tt and the logic testbench added) | as above | 44 minutes; the spec check 2210 s. signoff ran the spe samples, osc and spur first, so the loop bench started 6.3 minutes in and its ff_cold corner took 30.3 minutes (spur 7-8 minutes a corner, an spe sample 35-45 s, the logic testbench 27 s) |
| whole CI run of f0e0578 (the spur bench measuring the port with the loop bench's chain deck) | as above | 40 minutes; the spec check 1885 s |
| 2 us whole transistor loop at tt (`make lock-full`, doc/notes/loop-lock-full-tt.md) | from vctrl = c1top = 0.9 V and the release, 240,100 points, default solver | 4327 s of one core (2615 s with KLU beside other runs) |
| model bench alone at tt (`signoff sim signoff/lazor.toml model --corner tt`, tree of 09e3dbe, other runs beside it) | the osc sweep 197 s, vtap 44 s, pfd 8 s, pump codes 9 s, node 3 s, divider 106 s, pump gain 52 s, fcnt 28 s, start-up 83 s (now 50-58 s, run for 400 ns), Verilator build 12 s, three cold starts 8-12 s each | 9.5 minutes |
| model bench at tt, ss_hot and ff_cold side by side (clones of a500d57, beside one other worker's runs) | the same | 10-12.5 minutes a corner |
| whole CI run of 196e139 (clean clone, empty HOME, nothing beside it for most of the run) | the spec check, then the three planted faults | 64 minutes: spec 2185 s, faults 1492 s after it; SIGNOFF OPEN |
| whole CI run of 69eb568 (the model bench and its planted fault added, another worker's oscillator runs beside it) | the spec check, then the three planted faults | spec 53 minutes with the loop bench's ff_cold corner stopped at its 40-minute limit (run a 742-753 s against 380 s before, under the load); faults 25 minutes after it, the model bench rerun at three corners with the pump fault |
| loop bench at tt and ff_cold side by side (`signoff sim signoff/lazor.toml loop --corner X`, tree of 1cb2f28, load average 13-18 on 8 cores from the other benches beside it) | calibration and tuning in one oscillator run a band from a kick with the slow nodes held at rest, the divider deck (70 ns) and the port deck (135 ns) in place of the 230 ns chain deck, pump gain, run a, run b, model | wall before run a 14.7 minutes at tt (calibration and tuning 4.6, divider 3.6, port 1.3, pump gain 4.9) against 21 in a run of 18f67e2 under the same load; run a 29 and 30 minutes of wall at tt and ff_cold (about 13 of CPU at tt, three times its 257 s alone); the whole bench 70.7 and 74.8 minutes of wall, 34.9 and 38.8 of CPU (user plus system) at tt and ff_cold under that load |
| model bench at tt, held and ramped tuning (`signoff sim ... model --corner tt`, cd7a676 with loop.py of 1cb2f28; load 13-15 on 8 cores from the other workers) | taps 9 s, tuning held 202 s and ramped 158 s (1.10 us of oscillator time), pfd 25 s, pump codes 40 s, node 14 s, divider and port 200 s, pump gain 303 s, fcnt 71 s, start-up 128 s, three cold starts 30-37 s each (wall times under that load) | 10.5 minutes of CPU, 21.6 of wall; about 4.4 minutes of one core alone, scaled by the stages whose unloaded times are known (pump gain 303 against 52 s, pump codes 40 against 9 s, node 14 against 3 s) |
| the same at ss_hot (same tree and load) | taps 12 s, tuning held 198 s and ramped 128 s (bands 4, 7, 8, 10), pfd 15 s, pump codes 20 s, node 7 s, divider and port 299 s, pump gain about 300 s, fcnt 67 s, start-up 48 s | 9.9 minutes of CPU, 17.4 of wall |
| the same at tt with tests/faults/cp_weights_swapped.patch (a copy of cc762ed with loop.py of 5eb38c4) | the same stages | 11.1 minutes of CPU, 25 of wall under load 14-15 |
| osc bench at tt (18f67e2, inside the model bench of build/signoff/model0; load about 14) | 3.217 us, 466 k time points, 3.6 Newton iterations each | 820 s of wall; about 3.3 minutes of one core alone |

The osc sweep has no cut that leaves its figures within their resolution (doc/notes/osc-schedule-speed.md):
its time points are set by the 6.9 ps step and the schedule, and each costs about 0.42 ms of one core,
three quarters of it in the device models. The model bench no longer runs it whole. It holds every band
at the middle tap (0.63 us), ramps the bands that the search ends on and the one that the drift steps
to (0.42-0.47 us), and takes the divider, the port and the pump gain from loop.py. Alone it comes to
about 4.4 minutes of one core, of which the pump gain is 52 s.

The loop bench's `minutes` is now 75, the figure that the design review's R8 set, and the model
bench's stays 30: with 15, the model bench at ff_cold and the pump fault at tt on 36898b1 were cut
short at 15 minutes of wall time beside 14-17 other runs on 8 cores. The loop bench sets the spec check's length, and signoff runs the planted faults after the
spec check. The pump fault is aimed at the own row bandwidth_tt, so it reruns the model bench at tt
alone, where it reruns three corners before (about 25 minutes). CI was over its 30-minute aim, at
about 65 minutes on 8 cores, in its last run (196e139).
| spur bench at tt, tree of 18f67e2 (`signoff sim`, other helpers' runs beside it, load 10-17 on 8 cores) | calibration (seven oscillator runs of 150 ns), tuning (four), the loop bench's chain deck, the zero-charge search | stopped at its 15-minute limit in the chain deck, 5.7 minutes of CPU by then; alone on the same header the chain deck took 4.4 minutes of CPU and the search (three trials of 132 ns) 4.1 |
| spur bench at tt and ss_hot, tree of 02e6ac5 (the loop bench's fast calibration merged, the same load) | calibration and tuning in kick-started runs, the port deck (115 ns, no divider), three trials of 92 ns each | tt 5.5 minutes of CPU (11.9 wall), ss_hot 4.8 (11.2 wall); the search about 3.3 of them |
| spur bench at tt and ss_hot, tree of 843a1fb (the port from the loop bench's measure_port, 135 ns) | as above | tt 6.1 minutes of CPU (11.7 wall), ss_hot 5.4 (11.0 wall): -85.38 and -71.82 dBc |
| spe deck, 3 samples at tt, tree of 18f67e2 (the same load) | five runs of 46 ns a sample | 2.8 minutes of CPU, 55 s a sample |
| spe deck, the row's 30 samples at tt, tree of e2e25e4 (the same load) | a 26 ns estimate at reltol 1e-3, then two runs of 46 ns a sample | 13.4 minutes of CPU, 27 s a sample |
| noise bench at tt (`signoff sim signoff/lazor.toml noise --corner tt`, tree of 6a1301d with the fast calibration of 8fdacd5, seven other runs beside it) | calibration and tuning 208 s, chain deck, node, pump and pump gain, pfd reset 1012 s, kick transient 142 s (wall) | 10.8 minutes of CPU up to the kick transient; the bench stopped after it on a bad frequency check (fixed in 9fe1634) |
| noise bench at ss_hot, the whole bench on the tree of 2a92fcc, other runs beside it | calibration and tuning 288 s, blocks 674 s, kicks 76 s, .noise points 9 s, edges 38 s, loop 25 s (wall) | 11.9 minutes of CPU (user 11:43, system 0:13); rj_ps 1.5341 |
| noise bench at tt, the whole bench on c91944b (2a92fcc with the split chain deck of h-loop's 5eb38c4), other runs beside it | calibration and tuning 94 s, blocks 250 s, kicks 63 s, .noise points 13 s, edges 43 s, loop 14 s (wall) | 8.0 minutes of CPU (user 7:49, system 0:11); rj_ps 0.8465 |
| the tt run's later decks replayed on the tree of 2a92fcc (its blocks read from the run) | kick transient (42 kicks, 200 steps a cycle), 96 .noise analyses at 16 bias points, the pump and filter resistor, the divider and detector edges, nine lock points | 190 s of CPU; edge decks 135 s and kicks 174 s of wall under the load |
| joint counter bench, 128-cycle band window at tt and ss_hot (`python3 benches/counts.py window`, 849d214, doc/notes/counts-joint-bench.md) | bias, vtap, lpf, vco, cml_buf, clk_drv, div2 and fcnt for 1.49 us, KLU, count read through a B-source | 4044 s (tt) and 3683 s (ss_hot) of one core, about 178,000 points each; the bit read-out of 75fd6f1 took 78 s against 202 s on a 2-cycle window |

The loop bench's `minutes` is now 75 and the model bench's 30, the figures that the design review's
R8 set. The loop bench sets the spec check's length, and signoff runs the planted faults after the
spec check, so the model bench's three corners with the pump fault add about 25 minutes. CI is over
its 30-minute aim, at about 65 minutes on 8 cores.

The spur bench and the spe deck are still over their ceilings in the architecture's CI budget (2
minutes a corner, 20 s a sample), measured with 10-17 runs on the 8 cores. The spur's zero-charge
search is most of what is left: each trial holds four settling and four measured cycles on 10 ps
steps, because coarser steps or earlier cycles read the drift wrongly (doc/notes/spur-search-steps.md).
The noise bench's ceiling is 3 minutes of CPU a corner. It takes 8.0 at tt with the split chain deck
(11.9 at ss_hot before it), because it takes its lock point from the loop bench's own functions
(calibration, tuning, divider and port decks, pump gain), and its own decks take about 3. Its `minutes` is
45 for CI's load.
## Block benches

Each block bench alone, `bash -c 'time signoff sim signoff/lazor.toml BENCH --corner tt -j 1'`,
user plus system time, with six to eight other helpers' runs on the machine (load 12 to 14 on
8 cores, which inflates CPU time as well as wall time). "Before" is the tree of 18f67e2, "after"
the commit named. A bench with an own sscold row also runs at -40 C under `--corner tt`, and its
time is given a run.

| bench | before (CPU min) | after (CPU min) | commit | what changed |
|---|---|---|---|---|
| pfd_tb_pe | 5.1 | 2.5 | 17a0b46 | real ref and fb paths and loads; 10 detectors (two release cases repeated two others, the pumps of the gain cases became their steering gates); 90 ns; steps of at most 200 ps between edges |
| fcnt_tb | more than 8.0 (stopped) | 6.0 | 8c89fa2 | smooth clock through div2's output stage, steps of at most 40 ps; the row's 1536 periods of 1.2 GHz fix 1.28 us of run |
| div_tb_speed | 4.9 | 2.1 | cf02ec9 | smooth clock through the div_clk tap, KLU, steps of at most 25 a period |
| cp_tb_match | 2.8 | 2.8 | d7c2cf2 | none but the header (doc/notes/cp-bench-driver-dc.md) |
| vtap_tb | 2.0 a run | 1.0-1.15 a run | a6414e0 | 1.5 us a tap code, the comparator ramp slow only through the trips (19 us in place of 43) |
| polarity | not rerun (1.7 min of wall time among eight runs) | 2.6 | c3741fa | cml_buf as the tank's load and real bias mirrors; two 100 ns runs at 50 steps a cycle stay |
| startup | not rerun (2.6 min of wall time among eight runs) | 2.9 a run | 8e4f9c8 | 600 ns of run in place of 800 |
| buf_tb | 0.18 | 0.39 | a436aed | the tank's impedance, the bias cell and div2 added |
| bias_tb_startup | under 0.2 | 0.11 a run | 6cbf7ce | pd through a ctrl buffer |
| buf_tb | 0.51 (4f1e4b7) | 0.51 a run | 2a8ba1c | cml_buf's larger tails only; the own sscold rows add one run at ss_hot, -40 C (0.46) |
| startup | 2.40 a run (143.8 s, 38b97db) | 1.19 a run (71.6 s) | 221ac87 | a first run of 350 ns, kept when div2 settles before its last 100 ns (it does at every corner and ss cold), else the whole 600 ns; old and new deck side by side at tt |
| polarity | 2.21 (132.7 s, 38b97db) | 1.58 (94.6 s) | 1b2cccc | both runs end at 90 ns, where the vctrl window ends (11,258 time points a run in place of 12,508), and save only outp, outn and vctrl; old and new deck side by side at tt; KLU and bypass dropped (doc/notes/polarity-run-time.md) |
| vtap_tb | 0.92 a run (110.3 s for tt and tt -40 C, 38b97db) | 0.28 a run (34.1 s for both) | 87e1222 | the five vtaps read only at operating points are one vtap set point by point with alter, so the transient carries three vtaps in place of seven; it ends at 18.5 us (doc/notes/vtap-bench-if-split.md) |
| fcnt_tb | 3.91 (38b97db) | 1.50 | 1f4e72f | the two trees side by side (other runs of 1f4e72f at tt: 1.46 and 1.88); the count in a run at 80 ps steps, trtol 20 and vntol 100 uV (16,487 points in place of 34,772), the idle power in a 23 ns run of its own at the default settings, the bits read after the run in place of a B-source, KLU and bypass |
| div_tb_speed | 1.75 (38b97db) | 1.29 | 4aa9507 | the two trees side by side (other runs of 4aa9507 at tt: 1.48 and 1.68); bypass with vntol 100 uV, 20 steps a clock period in place of 25 |
| cp_tb_match | 1.61 (38b97db, a clone run beside the new deck) | 0.33 | 81cca74, ba72b2e | two pumps in place of six, each input with a dc level for the sweeps and a pulse for the transient; noopiter ahead of the gmin stepping that every vctrl point needs; pulses from 1 ns; the pins driven by the pfd's output stage (ss_hot 0.31, ff_cold 0.51) |
| pfd_tb_pe | 2.26 (38b97db, a clone run beside the new deck) | 1.17 | 9757ca3, 4f528fc, e4a315b | device bypass; the release detectors serve as the gain cases too (eight detectors in place of ten), and stop after their cycle at 60 ns; only the read vectors saved (ss_hot 0.88, ff_cold 1.54); timing figures within 1-3 ps (doc/notes/pfd-bench-speed.md) |

Six benches stay above the 1.5-minute ceiling on this loaded machine. pfd_tb_pe and div_tb_speed
halved at tt, but took 6.6 and 7.1 minutes for ss_hot and ff_cold together. The startup bench's 600
ns at 50 steps a 2.4 GHz cycle are set by the row's 500 ns. fcnt_tb's row counts 1536 periods of a
1.2 GHz clock, so the run cannot be shorter than 1.28 us of a 306-transistor ripple counter. The
polarity bench's figure is a frequency over cycles 150-190 of the oscillator in two runs, at the 50
steps a cycle that a frequency needs. cp_tb_match's vctrl sweeps still need gmin stepping at every
point, but on two pumps in place of six, and the bench is under its ceiling. pfd_tb_pe is under it
too with eight detectors in place of ten and device bypass (doc/notes/pfd-bench-speed.md).
fcnt_tb took 3.7 (ss_hot) and 5.2 (ff_cold) minutes once the load had fallen to about 6, so the
loaded figures above read up to 1.6 times high.

The startup, polarity and vtap_tb rows above were measured with about seven other runs on the
machine (load 6 to 7), the old and new decks of startup and polarity at the same time on the same
signoff header. In the checking runs of the final code (`signoff sim ... --corner X -j 1`) the
polarity bench took 96.6, 87.2 and 101.2 s at tt, ss_hot and ff_cold. The startup bench took
145.9 s for its two runs at tt and 192.6 s for the two at ff_cold (the second is ff_cold again, at
-40 C), and vtap_tb 34.1, 38.4 and 46.1 s for its two runs a corner. Under that load polarity and
the startup bench at ff_cold (96 s a run) stay near the 1.5-minute ceiling. The polarity bench's
two runs at 8 ps steps are set by the row's cycles 150-190 and the vctrl window to 90 ns
(doc/notes/polarity-run-time.md), and the start-up's first run by the slowest start (228 ns at
ss_hot, -40 C) and the final period's 100 ns. In CI these three benches make twelve runs (startup
and vtap_tb at three corners and ss cold, polarity at three corners and its planted fault at tt),
about 22 core-minutes before and 12 after at the rates above.

The divider's release (drst, R18) added a block bench and slowed the speed bench. Measured with
`bash -c 'time signoff sim signoff/lazor.toml BENCH --corner X -j 1'`, user plus system, with
three to five other helpers' runs on the machine (load 5 to 10):

| bench | tt | ss_hot | ff_cold | tree |
|---|---|---|---|---|
| div_tb_release (twelve dividers a run, N = 16, 24, 30 in turn, each run N + 7 input periods past 2 ns) | 2.29 | 1.66 | 4.03 | 06e9938 |
| div_tb_speed with drst | 1.89 | 1.41 | 5.66 | 06e9938 |
| div_tb_speed without drst | 1.58 | 1.02 | 2.92 | f04b458 |
| div_tb_window (`make div-window`, 24 dividers at N = 16, three passes; not in CI) | 7.5 for tt and ss_hot together | | | 02262de |

div_tb_release is over the 1.5-minute ceiling at tt and ff_cold. Its first cut counted two fdiv
periods after each release and took 2.69 minutes at tt; counting to N + 4.5 input periods, with
the later periods left to the speed bench, took it to 2.01 on the same cell (a4e7ded). Like the
speed bench, it is slowest at ff_cold, where the fast edges cost many rejected steps.

The loop bench at tt on 06e9938 took 35.8 CPU minutes (run a 872 s and run b 1104 s of wall)
beside the same load, against 33.9 on f04b458 (488 and 983 s): locked 1, step_ratio 0.9855
against 0.9867, power_mw 28.417 against 28.360, the divider and fcnt 0.607 mW against 0.551.
