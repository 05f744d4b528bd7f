# ctrl: the control logic

ctrl is the synthesisable SystemVerilog that starts LAZOR, calibrates it and watches its lock. It
runs on the reference clock (97.5-102.5 MHz) and has one module a file in rtl/: `seq` (the
sequencer and recovery), `band_search`, `trim`, `lock_det`, `regs`, and `fcnt_window`, which the
search and the trim share to take one frequency count. `ctrl` is the top and holds the reset
synchroniser, the input synchronisers and the detector's release flip-flop.

## Start-up

After rst_n, everything is powered down until software sets CTRL.enable. From then on the
sequencer walks through these steps, each a fixed count of reference cycles.

| step | what happens | cycles |
|---|---|---|
| bias | pd low, pump enabled and idle (detector held), vctrl and c1top on the 0.9 V tap, 2/3 chain running | 50 |
| search, bits 4..2 | trial band, 18 cycles from the band change to the count (2 of them clear fcnt), fcnt counts the /2 clock for 32 cycles, 4 to read the count and ask for the next | 3 × 54 |
| search, bits 1..0 | the same with 128-cycle counts | 2 × 150 |
| pair | one more 128-cycle count, so that both bands around the target are counted | 150 |
| trim | 512-cycle counts at two taps around where the loop will lock (0.9 and 1.1 V above the 0.9 V tap, 0.7 and 1.1 V just below it, 0.7 and 0.9 V farther below), 28 cycles of settling each | 2 × 544 |
| park | 0.9 V tap, 2/3 chain held (div_rstb low) | 30 |
| taps off | taps off, chain still held | 2 |
| acquire | div_rstb released on a rising edge, pfd_rst on the falling edge after it | until lock |
| lock | pe clear for 64 cycles in a row | 64 |

A count window is 2 cycles of clear, the rest of the settling time, the window itself with
fcnt_en high, and 2 cycles for the ripple counter to come to rest before cnt is read. cnt comes
from the /2 clock's domain, but it is static when it is read, so timing must treat it as a
multicycle path (the flow's constraints come with the flow, not built yet).

In the logic testbench (tclsh tb/logic.tcl bench, commit 1ec1879, Icarus and Verilator alike) a
cold start from the enable write to lock takes 1872 cycles whenever no count had to be repeated:
18.7 µs at 100 MHz and 19.2 µs at 97.5 MHz, against the specification's 25 µs. Its longest cold
start is 2022 cycles (20.2 µs at 100 MHz), with the pair moved after a count read one off. The
model there acquires within a few cycles, so these are the timeline's own length; the model
bench gives the lock time with the loop's real acquisition.

## Band search

fcnt counts rising edges of the /2 clock, so a locked oscillator gives N/2 counts a reference
cycle and the target of a window of W cycles is (8 + p)·W. A higher band code switches more of
the bank in and lowers the frequency. Bits 4 to 0 are tried MSB first with vctrl on the 0.9 V
tap, and a trial bit stays set while the count is at or above the target, so the search ends on
the slowest band that is still fast enough.

Bit 0's trial was counted over 128 cycles and is either that band or the next slower one. We
count the other one, and then hold both sides of the target. The nearer count wins, and a tie
keeps the faster band. This is the nearest-band step of the design review (R1): the search then
lands within half a band step of the target, not up to 1.16 steps away.

A 32-cycle count can be one count off near the target, and one count there is a third of a band
step. Bit 2 can then be kept for a band that is a hair slow (or dropped for one that is a hair
fast), and the pair misses the target. The pair is then moved by one band, and the new member
counted. If it still misses, or there is no band on the far side (band 0 too slow, band 31 too
fast), no band reaches the target. The sequencer then sets cal_err and never closes the loop.

## Trim

The search's last 128-cycle counts of the chosen band and of its pair, taken at the 0.9 V tap, say
where the loop will lock. At or above the target the band is fast there and vctrl must rise
(K_vco < 0), and fcnt counts 512 cycles at the 0.9 and 1.1 V taps. Below it vctrl must fall. When
the chosen band's count is short of the target by less than a quarter of the pair's step
(4·(target − count) < count of the faster band − count of the slower), the loop will lock just
below the 0.9 V tap, and fcnt counts at the 0.7 and 1.1 V taps, across it; otherwise at 0.7 and
0.9 V. K_vco is not flat over the lock window and its peak moves with temperature (about 0.75 V at
ss_hot, 0.85 V at tt, 0.95 V at ff_cold and at ss cold). At the cold corners it climbs by a third or
more from the 0.7 V tap to the middle one, so the low pair reads a lock just below the middle tap
short, and the pair across the tap reads it nearer; above the tap, the high pair spans the cold
corners' peak. The side and the quarter were weighed on the model bench's tuning at the four
corners and on the loop step bench's lock at ss_hot, where K_vco falls above the tap and the pair
across it would read it low (model/cal.py, NEAR_SHARE). The two counts' difference dcount is proportional to |K_vco| there,
and the pump code is

    code = clamp(round(TRIM_K · N · steps / (2 · dcount)), 1, 63)

where steps is the pair's span in tap steps (1 for a side pair, 2 for 0.7-1.1 V), computed as
(2·TRIM_K·N·steps + 2·dcount) div (4·dcount) by a 16-step restoring divider. TRIM_K is the
product over both tap steps (0.7-1.1 V), whose count is about 2·dcount of one step. It is 45 at
reset, the exact crossover of model/loopmath.py at the design point (model/cal.py,
`trim_k_design`). The pump has six bits because the tuning slope over a tap step falls to
31-42 MHz/V with fast devices at 125 °C, where the code passes 31 (32 at 97.5 and 100 MHz in
the model bench). For example, at
N = 24 and 48 MHz/V, dcount is 24 (25 at some counter phases) and the code 23 (22). Each count
can be its floor or one more, depending on the counter's phase, so a code can move by a step or
two between calibrations at the same reference. A dcount of zero or less, or a code that had to
be clamped, is out of range (R3). The code is still clamped and shown in ICP, but the sequencer
sets cal_err and keeps the loop open.

model/cal.py holds these formulas once, for the loop bench and the logic testbench.

## Release

The 2/3 chain is held from the end of the trim until the loop closes; div2 and fcnt are never
held, because fcnt counts the /2 clock through the search and the trim (R12). div_rstb rises on a
rising reference edge with the chain at its full count, so the first fdiv edge comes one
reference period plus the divider's delay later. pfd_rst falls on the falling edge in between,
so the detector's first comparison sees only the divider's delay and the oscillator's residual
error (R9, R13). When the loop opens again, pfd_rst rises at once, on the same rising edge.

## Lock and recovery

`lock_det` uses pe alone. pe, vlo and vhi come from the analog side through two flip-flops on the
falling reference edge; the detector changes pe on that edge too, so it is read away from the
rising edge (R4). vlo and vhi pass one more flip-flop on the rising edge before the sequencer,
because its band step logic does not fit in the half period at the slow corner. Lock is declared after 64 cycles with pe clear. In lock, pe in 4 of the last 16
cycles drops lock and sets STATUS.lol_sticky.

In lock, vlo steps the band one code down (faster) and vhi one code up (slower), with the loop
closed. vlo and vhi are then ignored for 64 cycles, so that one crossing gives one step while
vctrl moves back (second review, case 1). For the same 64 cycles pe is kept out of the
loss-of-lock count. A band step is a frequency step of about 0.8 %, and the loop takes a few
hundred nanoseconds to follow it, with the phase error near or above pe's 1 ns for some cycles
(doc/notes/model-band-step-lol.md). A loop that does not recover still drops lock 16 cycles after
the mask ends. Band 0 and band 31 have no step beyond them; such a
loop stays locked until it loses lock.

These events recalibrate from the bias step: loss of lock (with CTRL.auto_recal), an acquisition
longer than 1000 cycles (with CTRL.ld_en), and a count of zero during the search or the trim,
which means that the oscillator or the /2 clock is not running. A fourth recalibration in a row
sets cal_err instead; 1024 cycles of lock clear the count. A DIV write or CTRL.cal_start starts a
fresh calibration, and CTRL.enable low powers everything down. cal_err is kept until one of
these three, so no state is a dead end (R6). With auto_recal low, loss of lock returns to
acquisition with the loop closed, and a time-out sets cal_err.

## Ports

| port | dir | meaning |
|---|---|---|
| ref_clk | in | reference clock, every flip-flop's clock |
| rst_n | in | asserted low asynchronously, released on a rising edge inside ctrl |
| cnt[13:0] | in | fcnt's count |
| vlo, vhi, pe | in | window comparators and the detector's phase-error flag, asynchronous |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | register write, taken on the rising edge |
| reg_rdata[7:0] | out | register read, combinational from reg_addr |
| band[4:0], icp[5:0] | out | bank code and pump code |
| tap_en, tap[1:0] | out | taps on; 00 = 0.9 V, 01 = 0.7 V, 10 = 1.1 V |
| p[2:0] | out | divider setting, N = 2·(8 + p) |
| fcnt_en, fcnt_clr | out | count window and clear |
| cp_en | out | pump enable, high except in power-down |
| pfd_rst, div_rstb | out | detector held, 2/3 chain held (low) |
| pd | out | power-down of bias and oscillator |
| lock, cal_done, cal_err | out | status |

Every output is a flip-flop, or (pfd_rst) the OR of two, so none glitches. At reset pd and
pfd_rst are 1 and every other control output is 0, with band 16, icp 14 and p 4.

## Registers

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 cal_start, 2 manual, 3 ld_en, 4 auto_recal | 0x18 | read/write; cal_start is a pulse and reads 0 |
| 1 | DIV | 2:0 p | 4 (N = 24) | read/write; a write while enabled recalibrates |
| 2 | BAND | 4:0 | 16 | a write sets the manual band; a read gives the band in use |
| 3 | ICP | 5:0 | 14 | a write sets the manual pump code; a read gives the code in use |
| 4 | STATUS | 0 lock, 1 cal_done, 2 cal_err, 3 lol_sticky, 4 vlo, 5 vhi | 0 | read; writing 1 to bit 3 clears lol_sticky |
| 5 | COUNT_LO | 7:0 of the last count | 0 | read |
| 6 | COUNT_HI | 13:8 of the last count | 0 | read |
| 7 | TRIM_K | 7:0 | 45 | read/write |

With CTRL.manual set, the sequencer skips the search and the trim and closes the loop on the
BAND and ICP values. cal_done then stays low, since nothing was calibrated.

## Verification

tb/logic_tb.sv runs ctrl around tb/analog_model.sv, a model of the analog side updated once a
reference cycle. Its oscillator is the osc bench's tuning table at tt
(tests/cases/tuning_tt.txt, from tests/cases/make_tuning.py), scaled by a factor that places the
target where a case needs it. fcnt counts only while fcnt_en is high and the /2 clock runs (pd
low, and the oscillator started), so a sequence that stopped the clock during calibration would
read zero and fail (R12). The closed loop is a charge-pump PLL with the design point's filter and
the band's local K_vco: the phase error grows by N/f - T_ref each cycle, the pump moves c1top by
I_cp·error/(C1 + C2) and vctrl by I_cp·R·error/T_ref besides, and pe is set when the error is
over 1 ns. vlo and vhi sit at 0.6 and 1.2 V, the window of R14. The model checks the release
order at every edge.

The cold starts come from tb/expect.py, which puts each case's counts through model/cal.py and
writes the band, the code and the flags that ctrl must end on. The bench compares each, and the
number of count windows too, so ctrl and the loop bench's arithmetic cannot drift apart (R11).

| case | what it checks |
|---|---|
| search_bNN_upX, search_bNN_downX | targets 0.4, 0.6 and 0.9 band step above and below the centres of bands 4, 13 and 27 end on the nearest band (R1), with cal.py's code, and lock within 25 µs |
| fref_97p5, fref_100, fref_102p5, n16, n26, n30 | the tt table as it is at both ends of the reference range; N = 16, 26 and 30 |
| no_band_too_slow, no_band_too_fast | no band reaches the target: cal_err, and lock never claimed |
| trim_near_up, trim_near_down | targets 0.15 band step above and below band 13's centre: the trim counts at 0.7 and 1.1 V for the lock just below the middle tap, at 0.9 and 1.1 V for the one above it |
| dcount_0, dcount_1, dcount_4000 | trim counts forced (each tap step down reads dcount more): code clamped to 63, 63 and 1, cal_err (R3) |
| fcnt_one_high, fcnt_one_low | bit 2's count one off: the pair moves and ends on the nearest band |
| late_start, no_oscillation | a /2 clock that starts after the first count recalibrates once and locks; none at all gives four one-window attempts and cal_err |
| registers_at_reset, registers_write, count_register, manual | reset values (TRIM_K against cal.py), writes, the last count (the upper tap of the trim's pair), manual codes |
| pe_at_100_ps ... pe_at_9900_ps | one-cycle pe pulses arriving 0.1 to 9.9 ns after the rising edge drop lock and set lol_sticky (R4) |
| lol_relock, div_write_locked, cal_start_locked, reset_mid_search, acquisition_timeout | recovery ends locked or in cal_err (R6) |
| jump_three_bands | the oscillator jumps three bands: band steps, or a recalibration, end in lock on a band near the new centre |
| vhi_locked, slow_drift | one band step for each crossing of vhi or vlo, 64 cycles apart at least, lock kept |
| pe_after_step | pe in 5 of 15 cycles just after a band step keeps lock; the same after the hold-off drops it |

The bench runs under Icarus and under Verilator (`make logic`, or `tclsh tb/logic.tcl bench`),
and both must print `failures = 0`; signoff runs it as the command bench `logic`
(row logic_bench). tb/reset_tb.sv is the reset test in Icarus: with every register unknown, the
clock stopped and the analog inputs unknown, every output must be 0 or 1 as soon as rst_n is low,
and stay so after the release (`make reset-test`). `make lint` runs Verilator's lint with -Wall
on rtl/. `make test` runs both before signoff.

tests/faults/search_farther.patch is a planted fault that keeps the farther band of the pair;
signoff applies it to a copy and the logic_bench row must fail.
