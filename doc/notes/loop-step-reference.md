# loop_step bench: the band search tied at 101.4 MHz

- What failed: the bench's first calibration at 101.4 MHz and ss_hot counted bands 2 and 3 at the middle tap 6 above and 6 below the target (1542 and 1530 against 1536, a tie that the search gives to the faster band), so the loop ran in band 2 at about 1.04 V on the slow side of the tap, model crossover 1.98 MHz, not in the fast state that the bench is for (signoff sim of the bench on c10fb1b's first version, ss_hot).
- Cause: 101.4 MHz puts the target half way between the two bands' frequencies at the tap.
- Fix: 101.3 MHz, 0.45 step above band 3's tap frequency, and the trim's code taken one count short (each 512-cycle count can read one above its floor with the counter's phase): band 3, dcount 56, code 20 where the floors give 19.
- Shown by: signoff sim of the bench at ss_hot on e2acc0a, the cells before the port resistor: band 3, code 20, crossover 2.516 MHz (missed, at most 2.5), margin 57.0 deg, 1.016 of the model's 2.477 MHz.
