# tank_caps layout: Magic generator, DRC and LVS traps

- What failed: the first build of layout/tank_caps.tcl had 509 errors in Magic's full rules (our Magic DRC of build/layout, drc(full)).
- Causes and fixes, in the order met:
  - A via4 drawn on a MIM top plate sits on the generator's MIM contact (mimcc) in the subcell, which Magic refuses ("can't overlap those layers"). Each top plate now reaches m5 through an m4 tab beside its MIM.
  - capm.11 keeps every MIM 1.34 um from any other metal3, a neighbour's bottom plate included, even of the same net. The bank pitch went from 8.6 x 7.2 to 9.2 x 7.7 um, the bottom plates are joined on m2 below them (one via2 in each plate's wide side) instead of m3 bridges, and the gate nets reach the coupling caps' plates through the generators' via strips on m4.
  - With botc 0 (no bottom gate contact) the pfet and nfet generators shift the device down (0.18 and 0.155 um for W = 0.84 and 0.42), so the inverters' gate, drain and ring connections are placed from that geometry.
  - An nfet's gate contact row sits at W/2 + 0.275 from the device centre, a pfet's at W/2 + 0.32.
  - A sliver of a grid step in a via came from an off-grid centre (W = 31/6 um per finger); every via centre is now snapped to the 5 nm grid.
- LVS then failed once on a size: "XMs0 is nfet_01v8 W=15.3 L=0.15 in the schematic and W=15.6 L=0.15 in the layout". Bit 0's switch is 2 x 7.65 um, not 2 x 7.8 like the other bits; the script now draws it so.
- Shown by: `signoff run signoff/tank_caps.toml --only drc,lvs`, DRC "1 of 1 items passed" (KLayout deck and Magic's full rules), LVS passed.
