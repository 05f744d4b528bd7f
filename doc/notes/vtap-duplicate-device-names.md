# vtap: two devices each named MNC and MPC

- What failed: the label-sheet vtap named both the inverter after the s09 nand3 (MNC, MPC: 0.42 and 0.84/0.15) and the output gates onto c1top (MNC, MPC: lvt, 10 and 20/0.35), so cells/vtap.spice of f04b458 holds XMNC and XMPC twice.
- Run: read while redrawing the sheet; the flattening comparison of the old and new netlists kept one device of each name until the first pair was renamed in its copy.
- Cause: ngspice only runs it because the two models differ, so the kit's inner device names (msky130_fd_pr__nfet_01v8 and ..._lvt) do not clash. A test deck with two equal subcircuit instances of one name stops with "device already exists, bail out", and any probe of @m.xdut.xmnc would be ambiguous.
- Fix: the redrawn sheet places the three nand3-and-inverter groups as the part vtap_sel, so the first pair is now xsel09.xinv.XMN and xsel09.xinv.XMP; MNC and MPC are the c1top gates alone.
- Run that shows the fix: netgen of the netlist of f04b458 against that of 8310687, "Circuits match uniquely"; vtap_tb at tt (with its -40 C run) on 8310687 prints the same figures as on f04b458, to the last digit.
