# Test cases

Small inputs for the known-answer tests in tests/.

| file | what |
|---|---|
| triangle.raw (make_raw.py) | ngspice binary raw: time, v(a) a 1 GHz triangle of ±1 V rising through 0 V at 0.1 ns + k ns, V(B) = v(a)/2 + 0.9 V |
| cut_short.raw, wrong_count.raw, garbled_header.raw, ascii.raw, complex.raw | raw files that a reader must refuse: cut inside the data, four variables counted and three listed, a No. Points that is not a number, the ASCII format, an AC plot |
| sine.sp | a 1 GHz sine deck that writes sine.raw and measures its second rising 0.5 V crossing |
| fdiv_events.txt | an eprint listing in ngspice's layout: U, then rising edges at 3.1 + 10 k ns and falling edges 5 ns after each |
| tuning_tt.txt (make_tuning.py) | the logic testbench's oscillator: f in kHz by band at vctrl 0.45-1.35 V in 50 mV steps, from the osc bench's tuning.csv at tt (the run is named in its first line) |
| fdiv_garbled.txt | fdiv_events.txt with the time of the falling edge at 38.1 ns garbled (3.81000000oe-08) |

The raw files are not committed: tests/conftest.py writes them with make_raw.py into a fresh
folder for each test session, and each one's title line says that make_raw.py made it.
