# cp: the pump gives back part of each pulse's charge as vctrl swings

- What failed: at ss_hot the transistor loop's phase error fell 131.7 ps over the ten reference cycles after a 300 ps step, the model's 191.8 ps (step_ratio 0.686, model_match missed) with the pump's DC current (192.8 uA at code 15) in the model.
- Run: the loop bench at ss_hot (`signoff sim signoff/lazor.toml loop --corner ss_hot`, clone of 2238601); a copy of its run a deck (transistor detector, pump, filter, taps and bias around the behavioural oscillator) stepped by 300 ps at 2.51 us fell 134.5 ps, so the oscillator and divider are not the cause; scratch decks of pfd, cp and a 0.95 pF port with the lpf cell, with ideal R and C in its place, and with and without vtap.
- Cause: each pulse pulls vctrl about 54 mV down, and within 1 ns after it the pump returns about 30 mV of it, with the filter cell or ideal R and C alike and with or without the taps: the pump's charge per unit phase error into the real node is 153.7 uA at +-150 ps and 143.7 uA at +-300 ps, against 198.6 uA into a held vctrl and 192.8 uA DC.
- Fix (model): the loop bench measures that gain into the real node (bias, pfd, cp, lpf, vtap and the oscillator's port, fdiv 150 ps late and early, charge through a 0 V source over ten cycles) and gives it to the model as its pump current. With it the same ss_hot start and step give a model fall of 158.0 ps, step_ratio 0.833. The pump itself is not changed yet: the trim sets the code from the DC current, so the bandwidth at ss_hot will read about 20 % low until the pump holds its charge; the model bench's bandwidth row, not built yet, will show it.
- Run that shows the fix: the behavioural loop with the run's figures and icp 153.7 uA (scratch, the loop bench's start and step at ss_hot); the whole run is in the CI run recorded in doc/notes/loop-lock-attempt2.md.
