* LAZOR divider: N = 2*(8 + p), p = 4*p2 + 2*p1 + p0 = 0..7, so N = 16..30 (24 at p = 4). Hand-written.
* A TSPC divide-by-2 takes the oscillator clock (clk_drv's div_clk tap, 2.4 GHz nominal) so that the
* three Vaucher 2/3 cells behind it run at 1.35 GHz or less; the cells divide the /2 clock by
* 8 + p (the 130 nm design's modular chain, three cells long). Leaf cells: cells/div2.spice,
* cells/drst.spice, cells/div23.spice.
* Ports: clk (input clock), rstb (0 holds the 2/3 chain at the start of its count, fdiv high;
* div2 and so clk2 and fcnt keep running), p2 p1 p0 (program), fdiv (to the PFD's fb input),
* clk2 (the /2 clock to fcnt). After rstb rises, the chain leaves reset just after the next rising
* edge of clk2 and fdiv rises again N to N + 2 input periods after the release, depending on
* div2's phase at that moment.
.subckt divider vdd vss clk rstb p2 p1 p0 fdiv clk2
* /2 at the input rate: the only stage at 2.4-2.7 GHz, kept at minimum length for speed; never
* held, since fcnt counts clk2 during calibration while the chain is in reset
xd2  vdd vss clk clk2 div2
* rstb reaches the chain through drst, which lets it rise only just after a rising edge of clk2.
* Released straight from ctrl, the chain could see rstb rise in a window about 1 ps wide some
* 150-210 ps before a clk2 rise and give extra fdiv pulses ahead of its count
* (doc/notes/div-release-metastable.md); retimed, it leaves reset most of a clk2 period away from
* that window at every corner. drst clears at once while rstb is low, so it has a known state in
* every run.
xrt  vdd vss clk2 rstb rstq drst
* first 2/3 cell (LSB p0), clocked by the /2 clock; its modout is fdiv: one clk2 period wide once
* per N input periods and retimed by clk2, the fastest clock of the chain, so fdiv carries the
* least accumulated delay and jitter (the ripple through q1 and q2 does not reach it)
xc0  vdd vss clk2 p0 mod1 fdiv q1 rstq div23
* second cell (p1), clocked by the first cell's q; its modout enables the first cell's swallow
xc1  vdd vss q1 p1 mod2 mod1 q2 rstq div23
* last cell (p2): modin tied high, so it swallows (p2 = 1) once in each of its own cycles;
* its modout starts each chain cycle; its q drives no clock (wire load only)
xc2  vdd vss q2 p2 vdd mod2 q3 rstq div23
.ends divider
