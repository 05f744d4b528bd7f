# loop: the calibration's oscillator runs read a frequency still 8 ppm from settled

- What failed: every oscillator run of the calibration took 150 ns (about 25 s of one core), and its frequency, read over 100-150 ns, was still rising by 4 ppm in the last 10 ns (band 13 at 0.9 V: 2.396860 GHz over the window, 2.396883 GHz settled). A first hold on each slow node alone shifted the frequency by 4500 ppm while it was on and left a 10 ns drift after its release.
- Run: the loop bench at tt on 18f67e2 (its band and tuning decks), and scratch copies of the band 13 deck at 0.9 V with the nodes' cycle means printed every 10 ns.
- Cause: the start from .ic v(outp)=1.0 v(outn)=0.8 puts the tank's common mode 0.43 V high and 73 mA in the coil, and the growing swing moves the mean of every MIM-coupled node (the off bank unit 4 by 90-260 mV), which then settles through its resistor with up to 26 ns. A hold on one node of a pair loads the tank's swing through its low-pass.
- Fix: the tank starts from its true operating point with a 1.8 pC differential kick, and each pair's common mode is held at its operating point (frozen on a 1 mF capacitor) over the first 20 ns and for 6 ns after each vctrl step, released five edge widths before the read. The tuning points of a band are one run, each read over 15 ns.
- Run that shows the fix: the same deck, 0.9 V read at 22.5-37.5 ns: 2.396876 GHz; read over 80 ns: 2.396881 GHz; from 0.8 and from 1.0 V in a staircase: 2.396887 and 2.396879 GHz.
