# cp bench: the pfd's output stage as the pump's driver stalled the dc sweeps

- What failed: with up, upb, dn and dnb of every pump driven by a copy of the pfd's output stage, the bench ran for more than 5 CPU minutes without finishing its first sweep, against 2.8 minutes for the whole bench before.
- Run: `signoff sim signoff/lazor.toml cp_tb_match --corner tt`, and scratch decks of its op and first sweep with the stage on the pulsed pumps alone (80 s for that part) and with larger iteration limits (180 s).
- Cause: not found. Every point of the vctrl sweep already needs dynamic gmin stepping with ideal drivers; with the stage on the pump inputs that stepping fails and ngspice falls back to true gmin and source stepping at most points.
- Fix: none yet. The bench keeps ideal levels and pulses on the pump inputs, and the pump's driver is exercised in pfd_tb_pe (steering gates) and in the polarity, spur and loop benches, where the pfd drives it.
- Run that shows the state: the same command on the committed deck, 2.8 CPU minutes at tt as before.
