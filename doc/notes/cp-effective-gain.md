# cp: the pump's charge per unit width was 6-12 % below its DC current

- What failed: charge per cycle over up-minus-dn width was 0.88-0.94 of the DC I_up at code 14.
- Run: scratch transients at tt of pfd into cp, and of cp with ideal pulses, vctrl through 100 Ohm and 100 pF.
- Cause: the dummy-node buffer (8 uA tails, x2 output) let the dummy node settle away from vctrl in proportion to the phase error; each source's drain node then shares charge when it steers back.
- Fix: buffer A with 16 uA tails and a x4 output, sources with two fingers (half the drain area), dummy MIM 2 pF.
- Run that shows the fix: cp_tb_match, kcp_ratio = 0.97 (tt), 0.96 (ss_hot), 0.98 (ff_cold).
