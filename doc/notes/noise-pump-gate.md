# noise: the pump read 1.73 ps of jitter by the white-times-d rule

- What failed: at tt the budget gave rj_ps = 1.77, over the jitter row's 1.5 ps, with the pump alone at 1.73 ps. The design review's estimate was about 0.4 ps.
- Run: the noise bench at tt (build/signoff/n2, tree of 6a1301d), replayed from its blocks and kick transient with the edge decks added.
- Cause: the pump's output noise with up and dn on is mostly its bias lines' (the current-matching loop's replica xmnr and its amplifier, through vbn into every nmos source): 139 pA/rtHz at 1 MHz, 94 at 10 MHz, 19 at 100 MHz. That noise is band-limited far below 1/t_on (t_on = 339 ps), so every pulse in a reference cycle sees the same current and its charge scales with d^2, as flicker does. The rule took the whole density at 1 MHz as white up to 1/t_on and scaled it with d, about 30 times too much.
- Fix: the pump's noise goes through its on-window as a gate: the density to 50 GHz, summed over the reference's images with sinc^2(pi f t_on), times d^2 (model/noise.py, pump_gated_sphi). Its limits are the rule's two terms, white d S and slow d^2 S (known-answer tests). The bench prints the rule's figure beside it (rj_pump_rule_worst_ps).
- Run that shows the fix: the same replay, rj_ps = 0.642 ps (pump 0.512 ps); by the rule 1.769 ps.
