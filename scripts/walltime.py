#!/usr/bin/env python3
"""Wall time of a sign-off run and of each bench, from its logs (design review DR-6).

Usage: walltime.py OUT, where OUT is the run's folder (build/signoff/hacstep). The whole run's
time is the sum of the checks' seconds in OUT/report.json; a bench run's time is from its netlist
(cells.spice, written when the run starts) to the last file it wrote. Prints, for each bench, the
number of runs, their total and their longest time; exits non-zero when nothing can be read.
"""

import json
import pathlib
import sys


def main(out):
    out = pathlib.Path(out)
    report = json.loads((out / "report.json").read_text())
    checks = report.get("checks", {})
    items = checks.items() if isinstance(checks, dict) else ((c.get("name"), c) for c in checks)
    total = 0.0
    for name, check in items:
        seconds = check.get("seconds") or 0
        total += seconds
        print(f"check {name}: {seconds:.0f} s")
    print(f"sign-off checks together: {total:.0f} s")
    benches = {}
    for run in sorted(out.glob("**/spec/*/*/cells.spice")):
        folder = run.parent
        end = max(path.lstat().st_mtime for path in folder.iterdir())  # lstat: a run's links may dangle in a fault's copy
        benches.setdefault((folder.parent.name, "fault " * ("faults" in folder.parts)), []).append(end - run.stat().st_mtime)
    if not benches:
        print("no bench runs found")
        return 1
    for (bench, kind), times in sorted(benches.items()):
        print(f"{kind}bench {bench}: {len(times)} runs, {sum(times) / 60:.1f} min in all, longest {max(times) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
