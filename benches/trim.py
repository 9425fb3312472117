#!/usr/bin/env python3
"""trim: the production trim, and the gain at the four region bases after it.

Specification, Part 1 and Part 2, row base_gain. At 27 C and 1.2 V, with the corner's process
(the corner's device and passive models), the 5-bit trim code is bisected at the region-1 base
(code 128, gain 1.5): from the top bit down, a bit stays set while the gain is still above 1.5,
since a larger code adds feedback capacitance beside Cf3 and lowers the gain; then the better of
the code found and the next is kept. That code is then held at the corner's own supply and
temperature, and the gain is measured at codes 0, 128, 256 and 384.
Figures: trim_code, and base_error_pct = 100 (G/base - 1) at the four codes, in that order.
Each gain is the two-level gain of benches/pga.inc (output at +/-0.4 V differential).
"""

import sys

import pgadeck


def gains(codes, trim, temp=None, vdd=None, name="trim", reltol=1e-3):
    stimulus, _ = pgadeck.code_ramp(codes, trim, reltol=reltol)
    out = pgadeck.simulate(name, f"* {name}\n" + pgadeck.header(temp, vdd) + pgadeck.pga() + stimulus)
    found = pgadeck.values(out, "gain_ratio")
    if len(found) != len(codes):
        raise RuntimeError(f"{name}: {len(found)} gains for {len(codes)} codes")
    return found


def main():
    tried = {}

    def ratio(code):
        if code not in tried:
            # The search's runs at reltol 3e-3: it moves G/1.5 by 0.003 % against 1e-3 (code 128,
            # tt, pgadeck.code_ramp's note), 1/40 of a trim step, and halves their time; the
            # bases, the row's figures, stay at 1e-3.
            tried[code] = gains([128], code, temp=27, vdd=1.2, name=f"bisect_t{code}", reltol=3e-3)[0]
            print(f"bisection: trim {code}: G/1.5 {tried[code]:.6f}")
        return tried[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if ratio(code | bit) > 1:
            code |= bit
    if code < 31 and abs(ratio(code + 1) - 1) < abs(ratio(code) - 1):
        code += 1
    print(f"trim_code = {code}")
    for base_code, value in zip((0, 128, 256, 384), gains([0, 128, 256, 384], code, name="bases")):
        print(f"base_error_pct = {100 * (value - 1):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
