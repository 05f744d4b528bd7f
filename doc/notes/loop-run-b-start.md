# Loop bench: run b pulled in towards the pump's own static phase error

- What failed: with the doubled pump, run b at ss_hot rose 9.8 and 8.4 ps over its two compared cycles before the step, and its fall after the 300 ps step read 0.79 of the model's (model_match missed; signoff sim of the loop bench at ss_hot on 638b40a). The loop step bench's errors at ss_hot rose from 0 to 37.6 ps over nine cycles after the release and were still falling 0.3 ps a cycle at its step (signoff sim on 71fefc2's tree before this change).
- Cause: run b's reference was aligned so that the first compared error was zero, but the pump balances its own mismatch only at a static phase error (+28 ps at ss_hot here, 27.5 ps in the loop step run), so every run began with a step of that size. A start from the transistor oscillator's own settled frequency with vctrl and c1top held while the oscillator starts (638b40a) did not change it: that start differed from run a's by 2 mV.
- Fix: the pump gain deck also gives the offset at which the pump's steady charge is zero (measure_pump_gain's zero-charge offset, spe0), run b's reference is aligned so that its first error is spe0, and the model's reference comes spe0 later so that its offset-free pump also starts at its own static error. The loop step bench aligns the same way.
- Shown by: the loop bench at ss_hot, tt and ff_cold and the loop step bench after this change (README's table names the runs).
