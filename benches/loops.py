#!/usr/bin/env python3
"""loops: OTA and CMFB loop margins of each stage at its lowest and highest feedback factor.

Specification, Part 2, rows ota_pm and cmfb_pm; design review DR-2. Each stage is held in its
amplify phase inside the whole PGA (so its load is the next stage sampling it, or the ADC's 1 pF),
at code 0 (every stage at its lowest gain) and code 511 (every stage at its highest), with the
enables from the decoder's RTL. A copy of the stage's subcircuit gets Tian's loop probes
(a series voltage source and a shunt current source, each run once; "Striving for small-signal
stability", Tian et al., 2001) at the OTA's inputs for the differential loop, injected in
antiphase, and at the OTA's outputs, in phase, for the whole common-mode loop.
Figures: ota_pm_deg (six values: stage 1, 2, 3 at code 0, then at code 511), ota_fc_mhz,
cmfb_pm_deg (six), cmfb_fc_mhz. A margin that can't be read (a loop gain that never falls
through unity, or a differential loop that is not negative feedback at 10 kHz) prints its reason
and no figure, and the run exits non-zero: it never prints a margin of 0.
"""

import math
import re
import sys

import numpy as np

import pgadeck

START, STOP = 1e4, 10e9


def probes(k, text):
    """A copy of stage k with Tian's probes on its OTA (parameters lbd_k, lbc_k select the loop).

    The differential loop is broken at the OTA's inputs and injected in antiphase. The
    common-mode loop is broken at the OTA's outputs and injected in phase: every common-mode path
    meets there (the CMFB's, and the one through Cf, the floating summing nodes and the input
    pair's tail), so the margin read is that of the whole common-mode loop. The breaks are made by
    pgadeck.break_ota, by the OTA's nets: on a schematic stage its instance's pins move to the
    probes' nodes; on the flat extraction of stage 3 the input pair's gates (on sp, sn) and the
    output devices' drains and Miller caps (on outp, outn) do, each move checked against the OTA's
    schematic. The probes' network side keeps the stage's own nets.
    """
    nodes = pgadeck.ota_nodes(k, text)
    extra = [f"* Tian's loop probes of the loops bench (benches/loops.py), not part of stage {k}",
             f"vlbp_{k} lbip_{k} {nodes['inp']} dc 0 ac {{lbv*lbd_{k}}}",
             f"vlbn_{k} lbin_{k} {nodes['inn']} dc 0 ac {{lbv*lbd_{k}}} 180",
             f"ilbp_{k} 0 lbip_{k} dc 0 ac {{lbi*lbd_{k}}}",
             f"ilbn_{k} 0 lbin_{k} dc 0 ac {{lbi*lbd_{k}}} 180",
             f"vlcp_{k} {nodes['outp']} lbop_{k} dc 0 ac {{lbv*lbc_{k}}}",
             f"vlcn_{k} {nodes['outn']} lbon_{k} dc 0 ac {{lbv*lbc_{k}}}",
             f"ilcp_{k} 0 {nodes['outp']} dc 0 ac {{lbi*lbc_{k}}}",
             f"ilcn_{k} 0 {nodes['outn']} dc 0 ac {{lbi*lbc_{k}}}"]
    # the DC paths first, so that the CMFB's DC law reads the stage's output nets, on the network's
    # side of the common-mode break, and not the OTA's pins
    text = pgadeck.dc_paths(k, text)
    text = pgadeck.break_ota(k, text, {"inp": f"lbip_{k}", "inn": f"lbin_{k}", "outp": f"lbop_{k}", "outn": f"lbon_{k}"})
    return re.sub(r"(?im)^\.ends\b", "\n".join(extra) + "\n.ends", text, count=1)


def read(path, sign):
    """(frequency, v, i) of one run from a wrdata file of four complex vectors: the node and the
    probe current of the p half, then of the n half. The loop's own quantities are the halves'
    difference (sign -1, the differential loop) or their mean (sign +1, the common-mode loop):
    with the drawn array the two halves differ by a few fF, and reading the p half alone let the
    common-mode loop's large low-frequency gain into the differential reading (stage 3 read
    -1121 at 1 kHz against +9400 from the halves' difference; tt, 2026-12-23)."""
    data = np.loadtxt(path)
    col = [data[:, 1 + 3 * n] + 1j * data[:, 2 + 3 * n] for n in range(4)]
    return data[:, 0], (col[0] + sign * col[2]) / 2, (col[1] + sign * col[3]) / 2


class Unreadable(Exception):
    """A loop whose margin can't be read: the run fails, it never prints a margin of 0."""


def margin(f, t, sign_test=True):
    """(phase margin in degrees, crossover in MHz) of a loop gain t (t > 0 is negative feedback).

    The crossover is where |t| falls through 1. With the sign test (the differential loop), the
    loop must be negative feedback at the lowest frequency: its phase there, wrapped, within -150
    and +30 degrees (the dominant pole is below the sweep's 10 kHz, so up to about -100 degrees is
    normal there; stage 2 at code 511, ff_cold, had -95 and the old test of 90 degrees printed 0),
    and the margin is 180 + the phase followed down from that value, so a loop past -180 degrees
    at its crossover reads negative. The common-mode loop skips the test: the OTA's output reaches
    the vbp line through its PMOS loads' Cgd, a local path on the OTA's side of the break that
    turns the low-frequency phase by up to 160 degrees although the loop is negative (third OTA
    round, docs/blocks/ota.md); its margin is 180 - |phase| at the crossover, the phase wrapped to
    -180..180 degrees. Several crossovers give the lowest margin. Raises Unreadable.
    """
    mag = np.abs(t)
    phase = np.unwrap(np.angle(t))
    below = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if not len(below):
        raise Unreadable(f"|T| never falls through 1 (|T| {20 * math.log10(mag[0]):.1f} dB at {f[0]:g} Hz, "
                         f"at most {20 * math.log10(mag.max()):.1f} dB)")
    low = math.degrees(math.remainder(phase[0], 2 * math.pi))
    if sign_test and not -150 <= low <= 30:
        raise Unreadable(f"not negative feedback at {f[0]:g} Hz: phase {low:.1f} deg")
    found = []
    for n in below:
        x = math.log(mag[n]) / (math.log(mag[n]) - math.log(mag[n + 1]))
        fc = math.exp(math.log(f[n]) + x * (math.log(f[n + 1]) - math.log(f[n])))
        ph = math.degrees(phase[n] + x * (phase[n + 1] - phase[n]))
        if sign_test:  # the phase as it falls from its low-frequency value
            found.append((180 + ph - (math.degrees(phase[0]) - low), fc / 1e6))
        else:
            found.append((180 - abs(math.degrees(math.remainder(math.radians(ph), 2 * math.pi))), fc / 1e6))
    return min(found)


def main():
    folder = pgadeck.run_dir()
    results = {}
    for code in (0, 511):
        for phase, stages in pgadeck.AMPLIFYING.items():
            params = " ".join(f"lbd_{k}=0 lbc_{k}=0" for k in (1, 2, 3))
            control = [".control", "set num_threads=1"]
            for k in stages:
                pins, _ = pgadeck.ota_map(k)
                out, outn = pins["outp"], pins["outn"]
                for loop, nodes, sources in (("d", (f"xdut.xs{k}.lbip_{k}", f"xdut.xs{k}.lbin_{k}"), (f"vlbp_{k}", f"vlbn_{k}")),
                                             ("c", (pgadeck.stage_net(k, out), pgadeck.stage_net(k, outn)), (f"vlcp_{k}", f"vlcn_{k}"))):
                    for run, (lbv, lbi) in enumerate(((1, 0), (0, 1)), 1):
                        control += [f"alterparam lbd_{k}={int(loop == 'd')}", f"alterparam lbc_{k}={int(loop == 'c')}",
                                    f"alterparam lbv={lbv}", f"alterparam lbi={lbi}", "reset",
                                    f"ac dec 40 {START:g} {STOP:g}",
                                    f"wrdata {loop}{k}_{code}_{run}.txt v({nodes[0]}) i(v.xdut.xs{k}.{sources[0]}) "
                                    f"v({nodes[1]}) i(v.xdut.xs{k}.{sources[1]})"]
                control += [f"alterparam lbd_{k}=0", f"alterparam lbc_{k}=0"]
            control.append(".endc")
            deck = (f"* loops, code {code}, {phase} held high\n" + pgadeck.header()
                    + pgadeck.static_pga(code, phase, probes) + f".param lbv=1 lbi=0 {params}\n" + "\n".join(control))
            pgadeck.simulate(f"loops_{code}_{phase}", deck)
            for k in stages:
                for loop in "dc":
                    sign = -1 if loop == "d" else 1
                    f, v1, i1 = read(folder / f"{loop}{k}_{code}_1.txt", sign)
                    _, v2, i2 = read(folder / f"{loop}{k}_{code}_2.txt", sign)
                    t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
                    try:
                        results[loop, k, code] = margin(f, t, sign_test=loop == "d")
                    except Unreadable as why:
                        results[loop, k, code] = why
    failed = 0
    for loop, name in (("d", "ota"), ("c", "cmfb")):
        for code in (0, 511):
            for k in (1, 2, 3):
                if isinstance(results[loop, k, code], Unreadable):
                    failed += 1
                    print(f"stage {k} code {code}: {name} loop margin can't be read: {results[loop, k, code]}")
                    continue
                pm, fc = results[loop, k, code]
                print(f"{name}_pm_deg = {pm:.2f}")
                print(f"{name}_fc_mhz = {fc:.3f}")
                print(f"stage {k} code {code}: {name} loop margin {pm:.1f} deg at {fc:.1f} MHz")
    if failed:
        print(f"{failed} of 12 margins can't be read: the run fails", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
