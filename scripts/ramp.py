#!/usr/bin/env python3
"""The typ code ramp's results over corners or mismatch samples (make corners, make mc).

Usage: ramp.py OUT, where OUT is the folder of a `signoff sim ... typ` run. For each run of the
bench benches/typ.py under OUT/spec (one corner, region and sample; a region's two halves, runs
named ..._half_0 and ..._half_1, are read together), prints the gain error of
each code it read (steps c = 0, 2, ..., 126 of its region) and the lowest and highest step DNL.
The ramp reads every other step, so a step's DNL is taken over two steps:
dnl = (G(c+2) - G(c)) / (2 base/64) - 1, with G(c) = base (1 + c/64) (1 + error/100).
Exits non-zero when a run printed no gain, or not 64 of them.
"""

import pathlib
import re
import sys

BASES = (1, 1.5, 2, 3)
FIGURE = re.compile(r"^gain_error_pct = (\S+)", re.M)
STEP = re.compile(r"^step (\d+): ", re.M)


def region_of(log):
    """The region a run read, from the bench's own line 'region N, base B: ...'."""
    found = re.findall(r"(?m)^region (\d+), base ", log)
    if not found:
        raise ValueError("no region line")
    return int(found[-1])


def main(out):
    out = pathlib.Path(out)
    runs = {}
    for path in sorted(out.glob("spec/typ/*/command.log")):
        runs.setdefault(re.sub(r"_half_[\d.]+", "", path.parent.name), []).append(path)
    if not runs:
        print(f"no runs of the typ bench under {out}/spec/typ")
        return 1
    bad = 0
    summary = []
    for name, paths in sorted(runs.items()):
        log = "\n".join(path.read_text(errors="replace") for path in paths)
        pairs = sorted(zip((int(x) for x in STEP.findall(log)), (float(x) for x in FIGURE.findall(log))))
        steps, errors = [c for c, _ in pairs], [e for _, e in pairs]
        if len(pairs) != 64 or len(STEP.findall(log)) != len(FIGURE.findall(log)):
            print(f"{name}: {len(pairs)} gains of 64; see {', '.join(str(p) for p in paths)}")
            bad += 1
            continue
        region = region_of(log)
        base = BASES[region]
        gains = [base * (1 + c / 64) * (1 + e / 100) for c, e in zip(steps, errors)]
        dnl = [(gains[n + 1] - gains[n]) / (base * (steps[n + 1] - steps[n]) / 64) - 1 for n in range(63)]
        print(f"{name} (region {region}, base {base}): gain error at each code, %")
        for c, e in zip(steps, errors):
            print(f"  code {128 * region + c:3d} (step {c:3d}): {e:+.4f}")
        low, high = min(dnl), max(dnl)
        print(f"  step DNL (over two steps): lowest {low:+.4f} (steps {steps[dnl.index(low)]}-{steps[dnl.index(low)] + 2}), "
              f"highest {high:+.4f} (steps {steps[dnl.index(high)]}-{steps[dnl.index(high)] + 2})")
        summary.append(f"{name}: gain error {min(errors):+.4f} .. {max(errors):+.4f} %, "
                       f"step DNL {low:+.4f} .. {high:+.4f}")
    print("summary:")
    print("\n".join("  " + line for line in summary))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
