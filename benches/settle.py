#!/usr/bin/env python3
"""settle: settling of a full-scale step at gain 8.95 (code 511) in one phase at 5 MS/s.

Specification, Part 2, row settling; design review DR-3. The input steps from -0.5/8.95 V to
+0.5/8.95 V differential at cycle NS (cycles 1..NS-1 sample the low level, after the decoder
loads code 511 at cycle 1). V1 is the output at the ADC instant (fall of p2e) of the first
stage-3 amplify phase that carries the new sample: cycle NS+1, with 1.5 cycles of latency.
Every stage resets each cycle, so later cycles are no settled reference: the same deck runs
again (a second ngspice run, since the decoder's co-simulation can't be reset) on a clock whose
cycles NS-1 .. NS+1, those that sample and amplify the two samples read, have every phase
stretched tenfold (a 2 us period; pgadeck.stretched_clock), the cycles before them running at
5 MS/s as in the first run; Vfinal(+) and Vfinal(-) are the same samples' outputs there, at the
ADC instants of its cycles NS+1 and NS. In both runs the input steps 50 ns before cycle NS starts.
The 5 MS/s run limits the time step to 1 ns, the reference to 10 ns, a hundredth of its stretched
phases. Against the reference stretched over all its cycles at 1 ns (`signoff sim ... settle`,
2026-12-23, the reference's run time in brackets, with other runs on the machine): tt error_pct
0.01251 (8.0 min) before, 0.01291 (4.5 min) with the last three cycles stretched at 1 ns, 0.01281
(2.7-3.3 min) at 10 ns, Vfinal(+) 500.0348, 500.0394 and 500.0384 mV; ss_cold 0.02911 (6.9 min)
before, 0.02831 (3.2 min) now, Vfinal(+) 499.9641 and 499.9559 mV. The 5 MS/s run (3.0-3.8 min)
is unchanged: V1, V2 and hold_ns as before to every printed digit. Under the fault cut_tail
error_pct is 13.89 % at tt.
The 5 MS/s run goes on one cycle: sample NS+1 is + again, so V2, its output at the ADC instant of
cycle NS+2, is a full-scale sample after one of the same sign, where V1 follows one of the other
sign (the memory row; an image sensor sees such a memory as pixel-to-pixel crosstalk).
Figures: error_pct = 100 abs(V1 - Vfinal(+)) / abs(Vfinal(+) - Vfinal(-)), a percentage of the
full-scale output step (about 1.0 V differential), not of the final value; memory_pct =
100 abs(V1 - V2) / 1.0 V (the ADC's full scale); hold_ns, the time after the ADC instant that the
output stays within 0.05 % of full scale (0.5 mV) of the value sampled there: the window the ADC's
own switch delay may use (second review of the plan, case 2).
Memory against leakage (ff_hot, hand runs of this deck with each stage's output read, 2026-12-23,
build/benches/sprobe_*): on f715086 (no OTA reset, the CM still settling) V1 - Vfinal(+) was
-601 uV (0.060 %). V(+ after -) - V(+ after +) in the same 5 MS/s run was -636 uV (0.064 %), of
which stage 3's own share was 490 uV, stage 2's 78 uV and stage 1's 68 uV (referred to the
output): the error was memory of the previous sample. V(+ after +) - Vfinal(+) was +35 uV, and
stretching twentyfold instead of tenfold moved Vfinal(+) by -80 uV (0.008 %): the stretched
phases' leakage is a tenth of the old error. With the OTA reset (b6ba604) and the start-up aid,
the memory is under 1 uV at every stage, and error_pct is 0.0007 % at ff_hot, V1 7 uV above Vfinal(+).
The first read is at cycle NS+1 = 5: the start-up aid (benches/aid.inc, included by pga.inc) has the output CM within
0.03 mV of its steady value from cycle 1 (tt, build/benches/cmstart_tt_aid, 2026-12-23).
"""

import sys

import pgadeck

NS = 4
STEP = 0.5 / 8.95
# the reference's clock: cycles 0 .. NS-2 at 5 MS/s, NS-1 .. NS+1 (those that process the two
# samples read) stretched tenfold
STRETCH = [1] * (NS - 1) + [10] * 3
TMAX = 10e-9       # the reference's limit on the time step (the docstring)


def run(name, cycles, control, stretch=None, tmax=1e-9):
    """One transient at code 511 over cycles 0 .. cycles-1, the input stepping 50 ns before cycle NS
    starts; on clock.inc's 5 MS/s clock, or with cycle k stretched stretch[k]-fold. control(adc)
    gives the measures from the ADC instants adc[k] of cycles k; tmax limits the time step."""
    text = pgadeck.header() + pgadeck.pga() + pgadeck.held_code(511)
    if stretch:
        text, starts, adc = pgadeck.stretched_clock(text, stretch[:cycles])
    else:
        starts = [k * pgadeck.TPER for k in range(cycles + 1)]
        adc = [t + pgadeck.TADC for t in starts]
    deck = (f"* settle, {name}\n" + text
            + f"vid vid 0 pulse({-STEP:.6e} {STEP:.6e} {(starts[NS] - 50e-9) * 1e9:.3f}n 0.2n 0.2n {{100*tper}} {{200*tper}})\n"
            + "\n".join([".control", "set num_threads=1", "set xtrtol=7", "save v(outp) v(outn)",
                         f"tran 1n {starts[cycles] * 1e9:.3f}n 0 {tmax * 1e9:g}n", "let vd = v(outp) - v(outn)",
                         *control(adc), ".endc"]))
    return pgadeck.simulate(f"settle_{name}", deck)


def main():
    t1 = (NS + 1) * pgadeck.TPER + pgadeck.TADC
    out = run("5msps", NS + 3, lambda adc: [
        f"meas tran v1 find vd at={t1:.6e}", 'echo "v1_v = $&v1"',
        f"meas tran v2 find vd at={adc[NS + 2]:.6e}", 'echo "v2_v = $&v2"',
        "let dev = abs(vd - v1)", f"meas tran tmove when dev=0.5e-3 rise=1 from={t1:.6e}",
        'echo "tmove_s = $&tmove"'])
    v1, v2, tmove = pgadeck.values(out, "v1_v"), pgadeck.values(out, "v2_v"), pgadeck.values(out, "tmove_s")
    out = run("reference", NS + 2, lambda adc: [
        f"meas tran vfp find vd at={adc[NS + 1]:.6e}", 'echo "vfp_v = $&vfp"',
        f"meas tran vfm find vd at={adc[NS]:.6e}", 'echo "vfm_v = $&vfm"'], stretch=STRETCH, tmax=TMAX)
    vfp, vfm = pgadeck.values(out, "vfp_v"), pgadeck.values(out, "vfm_v")
    if not (v1 and v2 and tmove and vfp and vfm):
        raise RuntimeError("a settling measure found nothing")
    print(f"V1 {v1[0]:.6f} V, V2 {v2[0]:.6f} V, Vfinal(+) {vfp[0]:.6f} V, Vfinal(-) {vfm[0]:.6f} V")
    print(f"error_pct = {100 * abs(v1[0] - vfp[0]) / abs(vfp[0] - vfm[0]):.5f}")
    print(f"memory_pct = {100 * abs(v1[0] - v2[0]) / 1.0:.5f}")
    print(f"hold_ns = {(tmove[0] - t1) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
