# noise: a detector edge's .noise depends on the analysis run before it

- What moved: edge_dn_fs went from 10.452 to 10.663 fs (and rj_detector_ps from 0.0044 to 0.0045) when the pfd schematic was redrawn with parts, a netlist that netgen matches uniquely to the old one; rj_ps stayed at 0.5962.
- Runs: the noise bench at tt on the pfd netlists of f04b458 and 3ca4a09, and its pfd_edges_noise deck rerun by hand with signoff's ngspice settings.
- Cause: edge_jitter runs the up and the dn .noise in one ngspice session, and the second analysis gives another answer than the same analysis run alone, most likely because its operating point starts from the first one's solution. With the old netlist the dn edge read 10.452 fs when run second and 10.663 fs when run first or alone, and the up edge moved by 2 % the same way; the operating points printed before the analyses are equal on both netlists. The new netlist gives the run-alone value for both edges.
- Fix: none in the circuit. The bench's edge figures carry about 2 % from the order of the analyses, far below the resolution of rj_ps; running each edge in its own session would remove it.
- Run that shows it: the same deck on the old netlist with the dn analysis first gives 10.663 fs for dn (2.48167e-4 V rms at the output) and 0.0002705 V for up against 0.0002768 when up runs first.
