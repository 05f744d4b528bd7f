"""linmath: the model's linear math (model/loopmath.py) on the 130 nm worked example and on the
closed form of the sampling delay (design review R5). Command bench, no corners.

Prints:
    fc_khz, pm_deg             the 130 nm worked example, continuous form as that design computed it
                               (7 uA, 310.8 MHz/V, N = 433, 300 kOhm, C1 10.613 pF, C2 663 fF)
    delay_check_err_deg        |PM(tau) - (PM(0) - w_c tau)| on LAZOR's first-cut loop: a pure
                               delay leaves |G| and so w_c alone and removes w_c tau of margin
    lazor_fc_mhz, lazor_pm_deg LAZOR's first cut with tau = T_ref/2 + t_div = 5 ns + 1 ns

Exits non-zero if a figure is not finite or a pure delay moved the crossover (the model could not
be evaluated); the limits themselves are signoff's rows (example_crossover, example_phase_margin,
delay_check).
"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import loopmath  # noqa: E402  (model/loopmath.py)

# The 130 nm worked example (the 130 nm thesis, section 3.3.1, Table 3.3; K_vco as the
# specification states it, requirement 3).
EXAMPLE = dict(icp=7e-6, kvco_hz=310.8e6, n=433, r=300e3, c1=10.613e-12, c2=663e-15)

# LAZOR's first cut (the architecture, section Frequency plan and loop).
F_REF = 100e6
T_DIV = 1e-9
LAZOR = dict(icp=220e-6, kvco_hz=48e6, n=24, r=30e3, c1=13e-12, c2=0.53e-12)


def main():
    failures = []

    fc, pm = loopmath.margin(**EXAMPLE)
    print(f"fc_khz = {fc / 1e3:.2f}")
    print(f"pm_deg = {pm:.2f}")

    tau = loopmath.sampling_delay(F_REF, T_DIV)
    fc0, pm0 = loopmath.margin(**LAZOR, tau=0.0)
    fc1, pm1 = loopmath.margin(**LAZOR, tau=tau)
    wc = 2.0 * math.pi * fc0
    err = abs(pm1 - (pm0 - math.degrees(wc * tau)))
    print(f"delay_check_err_deg = {err:.3e}")
    print(f"lazor_fc_mhz = {fc1 / 1e6:.4f}")
    print(f"lazor_pm_deg = {pm1:.2f}")
    if fc1 != fc0:
        failures.append("a pure delay moved the crossover: the model is broken")

    for name, value in (("fc", fc), ("pm", pm), ("err", err), ("lazor_fc", fc1),
                        ("lazor_pm", pm1)):
        if not math.isfinite(value):
            failures.append(f"{name} is not finite")

    for f in failures:
        print(f"linmath: FAIL: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
