# loop: the 2 us whole transistor loop at tt (make lock-full)

- What was run: `python3 benches/loop.py full` at tt: every leaf cell for 2 us from vctrl = c1top = 0.9 V (the middle tap), the codes of the calibration arithmetic (band 13, code 13), the pump enabled, div_rstb released on the ref edge at 33 ns and pfd_rst 5 ns later; no phase step.
- First run (loop bench of f26a497, KLU, outside signoff's ngspice start-up file, so without ngbehavior=hsa): locked. Over the last 0.5 us the mean fdiv frequency was 3.97 ppm off with pe low; every period within 100 ppm from 0.59 us; the phase error was 136 ps at 0.1 us, 54.5 ps at 0.5 us, 21.1 ps at 1 us and 11.5 ps at 2 us, vctrl 0.876 V. 240,097 points, 2615 s of one core beside other runs.
- Attempt 1's failure (doc/notes/loop-no-lock-tt.md) does not come back: with the detector held until the release, the first pulses have the width of the real phase error and vctrl moves the right way from the start.
- Second run (`make lock-full` on b417aae's bench: signoff's start-up file, the default solver): locked. 3.01 ppm over the last 0.5 us, pe low, within 100 ppm from 0.45 us; phase error 99.8 ps at 0.1 us, 40.3 ps at 0.5 us, 18.2 ps at 1 us and 11.3 ps at 2 us, vctrl 0.894 V. 240,100 points, 4327 s of one core.
