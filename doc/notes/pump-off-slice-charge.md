# cp: an off slice moved charge on every pulse, so the pump's gain depended on the code and on vctrl

- What failed: with the sixth slice (weight 32) added for the ff hot trim
  (doc/notes/trim-ff-hot-code-range.md), the model bench read the pump's steady charge per unit
  phase error at code 14 as 1.034 of its DC current at ss_hot, against 0.781 with five slices.
  Nothing in the slices that were on had changed. Run: `signoff sim signoff/lazor.toml model
  --corner ss_hot` on the working tree with six ungated slices.
- Cause: an off slice turned its sources off at their gates but its four steering switches still
  followed up, upb, dn and dnb. Its tail nodes floated, so on each pulse they were joined to vctrl
  and then to dmy, and carried charge between the two in proportion to how far vctrl had moved
  from dmy. That charge grows with the phase error, so it acts as gain, and how much of it there
  is depends on which slices are off (the code) and on the tails' junctions (vctrl and the
  corner). The earlier notes on the pump's kept charge (doc/notes/pump-gain-small-signal.md,
  doc/notes/model-bandwidth-ss-cold.md) measured this without naming it.
- Fix: each slice drives its switches through two NAND and two NOR gates (m = weight) with its
  code bit, so a slice whose bit is 0 holds all four switches open and moves no charge. Scratch
  copies of the model bench's pump gain deck at ss_hot, code 14, cycles 40-60, six slices, over
  the DC current of 361.7 uA:

| vctrl | switches always driven | off slices held open |
|---|---|---|
| 0.66 V | 0.957 (KLU) | 0.973 |
| 0.85 V | 1.034 | 0.978 |
| 1.05 V | 0.929 | 0.938 |

  The five-slice pump read 0.716-0.852 over the same vctrl (the earlier note). The model bench on
  the pump with gated switches read, at code 14 and the middle tap, 0.950 at tt, 0.982 at ss_hot,
  0.880 at ff_cold and 1.057 at ss cold (0.774, 0.781, 0.744 and 0.905 before), and within 1 %
  of those over cycles 2-12. cp_tb_match's leakage at ss_hot went from -8.4 to 1.0 nA.
- Consequences carried: TRIM_K follows the design point's new gain (45, from 57), the model
  bench reads the pump's gain at each tap over cycles 20-30, and the pump gain deck runs on KLU,
  since with Sparse its operating point failed at ff, 1.89 V, 125 °C.
