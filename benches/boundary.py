#!/usr/bin/env python3
"""boundary: step DNL at the 16 boundary steps of region 3, transistors, one mismatch sample a run.

Specification, Part 2, row boundary_dnl: the steps c -> c+1 where the binary part of the changing
stage rolls over or the stages hand over: c = 7, 15, 23 (stage 2), 31 (stage 2 to stage 3) and
c = 38, 46, ..., 126 (stage 3). The 32 codes 384 + c and 384 + c + 1 run in one transient, each
held as benches/pgadeck.py's schedule() needs for two samples of its own (+0.4/G and -0.4/G), so
G(c) is a two-level gain with offsets cancelled.
Figure: dnl_step = (G(c+1) - G(c))/(3/64) - 1, sixteen values a sample, in the order of c.
"""

import sys

import pgadeck

STEPS = [7, 15, 23, 31] + [8 * k + 6 for k in range(4, 16)]


def main():
    codes = [384 + c + d for c in STEPS for d in (0, 1)]
    # A relative tolerance of 3e-3 runs a sample in about 60 % of the time of 1e-3 and moves its
    # sixteen DNL values by at most 0.011 step, against the row's 0.5 (tt, mismatch sample 1, the
    # same deck at 1e-3 and 3e-3, hand runs of 2026-12-22); it keeps the 40 samples of this row
    # within the sign-off's time.
    stimulus, _ = pgadeck.code_ramp(codes, 16, reltol=3e-3)
    # The whole extracted stage 3 with its parallel fingers joined (pgadeck.join_fingers: 743 MOS
    # fingers as 473 devices), which keeps the 40 samples of this row within design review DR-6's
    # run time; a run that stops is run again on the fingers as extracted (simulate_joined).
    out = pgadeck.simulate_joined("boundary", pgadeck.pga() + stimulus)
    ratios = pgadeck.values(out, "gain_ratio")
    if len(ratios) != len(codes):
        raise RuntimeError(f"{len(ratios)} gains for {len(codes)} codes")
    for n, c in enumerate(STEPS):
        g0 = 3 * (1 + c / 64) * ratios[2 * n]
        g1 = 3 * (1 + (c + 1) / 64) * ratios[2 * n + 1]
        print(f"step {c} to {c + 1}: G {g0:.6f} to {g1:.6f}")
        print(f"dnl_step = {(g1 - g0) / (3 / 64) - 1:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
