# Model: the bandwidth at tt moved by a pump code with the tuning table's last digits

- What failed: the model bench at tt read bw_mhz 2.251 MHz (codes 17, 17, 17 at 97.5, 100 and 102.5 MHz) after the tuning was split into a held sweep and four ramped bands, against 2.292 MHz (codes 18, 18, 17) in the CI run of 196e139; a run with five ramped bands read 2.176 MHz (codes 17, 17, 16).
- Run: `signoff sim signoff/lazor.toml model --corner tt` on cc762ed with loop.py of 5eb38c4, and on cd7a676 with 1cb2f28 (build/signoff/model2 and model3).
- Cause: at tt the trim's count difference sits at a rounding edge (TRIM_K N / dcount = 1128 / 64.5 = 17.5), and the co-simulated count of the 0.7 and 1.1 V taps is one higher or lower with the phase of the /2 clock when each window opens, which every earlier count of the search carries over. Frequencies that differ by 0.1 MHz in any band that the search visits move that phase, so the code changes by one and the crossover by 1/17 (6 %). The ramped bands' slopes agree with the whole sweep within 0.25 MHz/V (0.4 %).
- Fix: none needed for the row (every lock point stays within 1.5-2.5 MHz). The figure is compared with the same lock points and codes printed beside it (run_*_code, bw_*_lock_mhz).
- Run that shows it: model3's three cold starts rerun with the old whole-sweep table of 18f67e2 and model3's other block figures give codes 18, 17 and 17. So the 97.5 MHz code follows the table, and the 100 MHz code follows the other blocks' figures (loop.py's new divider and port deck gives t_first 10.15 against 10.22 ns, the start-up reads 63.25 against 65.8 ns). At code 17 the 100 MHz lock point reads 2.175 MHz, and at 18 it read about 2.29 MHz.
