#!/usr/bin/env python3
"""typ: code ramp of the whole PGA at typical, one region a run (the project's own row).

64 codes of one region (steps c = 0, 2, ..., 126; the region is the sign-off's parameter region,
$SIGNOFF_REGION), in two runs of 32 codes (parameter half, $SIGNOFF_HALF: steps 0-62 or 64-126;
both when it is not set), so that no run of this row is the sign-off's longest. Held on
benches/pgadeck.py's schedule: each code takes two samples of its own, +0.4/G and -0.4/G volts
differential (G its ideal gain), so the output sits at +/-0.4 V and the
gain is a two-level gain with offsets cancelled (specification, Part 2); a flush cycle comes only
where stage 1 or 2 changes (codes 0 to 32 of a region), none where stage 3 alone does. The
decoder's RTL loads each code at a strobe, as a frame edge would.
Stage 3 is its whole extraction with the parallel fingers joined, as in the boundary bench
(pgadeck.simulate_joined).
Figure: gain_error_pct = 100 (G/G_ideal - 1) at each code, before trim (t = 16).
"""

import os
import sys

import pgadeck

BASES = (1, 1.5, 2, 3)


def main():
    region = int(float(os.environ.get("SIGNOFF_REGION", "0")))
    half = os.environ.get("SIGNOFF_HALF")
    steps = list(range(0, 128, 2)) if half is None else list(range(64 * int(float(half)), 64 * int(float(half)) + 64, 2))
    codes = [128 * region + c for c in steps]
    # The relative tolerance of the boundary bench: 3e-3 moves a gain by 0.014 % against the
    # project's 1e-4 (code 128, tt, pgadeck.code_ramp's note), 1/70 of this row's bound.
    stimulus, stop = pgadeck.code_ramp(codes, 16, reltol=3e-3)
    out = pgadeck.simulate_joined("typ", pgadeck.pga() + stimulus)
    ratios = pgadeck.values(out, "gain_ratio")
    if len(ratios) != len(codes):
        raise RuntimeError(f"{len(ratios)} gains for {len(codes)} codes")
    print(f"region {region}, base {BASES[region]}: steps {steps[0]} to {steps[-1]}, {len(codes)} codes in {stop * 1e6:.1f} us")
    for c, ratio in zip(steps, ratios):
        print(f"gain_error_pct = {100 * (ratio - 1):.4f}")
        print(f"step {c}: G {BASES[region] * (1 + c / 64) * ratio:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
