# Model margin at ss_hot on the extracted tank

- What failed: with the drawn tank_caps in the loop (6b15c34), the model bench at ss_hot read a phase margin of 54.66 deg at its fastest lock point (97.5 MHz, 0.6 band step faster than the middle tap: 2.26 MHz, K_vco -60.8 MHz/V), against 55.27 deg on the schematic (CI run of e53c246).
- Cause: the bands sit lower on the extracted tank, so the calibration lands near vctrl 0.78 V instead of 0.98 V, where K_vco is steeper, and the crossover moves up towards the pole of R and the vctrl node's capacitance (1.21 pF: the oscillator's port 0.94, the pump, taps and the filter cell's own 0.1 pF C2).
- Fix: the filter cell's C2 is removed, so the loop's C2 is the vctrl node alone (about 1.1 pF). model/loopmath.py on the same lock point gave 56.2 deg and kept the slowest point's bandwidth at 1.59 MHz.
- Shown by: the model bench on the cells of this change: ss_hot pm 56.62 deg with bw 1.569-2.272 MHz, tt pm 60.98 deg with bw 1.831-2.132 MHz (signoff sim, one corner each; ff_cold in the CI run that the README names).
