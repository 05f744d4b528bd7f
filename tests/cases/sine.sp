sine: 1 V, 1 GHz into 1 kOhm, for tests/test_spice.py
V1 a 0 sin(0 1 1g 0 0 0)
R1 a 0 1k
.control
set num_threads=1
tran 5p 5n 0 5p
meas tran trise when v(a)=0.5 rise=2
set filetype=binary
write sine.raw v(a)
.endc
.end
