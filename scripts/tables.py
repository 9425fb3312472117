#!/usr/bin/env python3
"""make tables: gm/ID tables and switch figures of the sg13_lv devices, from ngspice.

For each corner (tt, ss_cold, ff_hot) one deck, written to build/tables/<corner>.sp and run
by one single-threaded ngspice (the three corners side by side), holds:
  - gm/ID devices: sg13_lv_nmos and sg13_lv_pmos, W = 5 um, L = 0.13, 0.25, 0.5, 1, 2 um,
    |VDS| = vdd/2, bulk at source, |VGS| swept 0..vdd in 5 mV. Figures come from the PSP103
    (OSDI) operating-point variables @n.xm.nsg13_lv_*[ids, gm, gds, vth, vdss, cgg, cgsol,
    cgdol], saved through the DC sweep: no finite differences. fT = gm / (2 pi (cgg + cgsol +
    cgdol)), intrinsic gate capacitance plus both overlaps (equal to the model's fug).
  - switch devices: W = 5 um, NMOS gate at vdd and bulk at vss, PMOS gate at vss and bulk at
    vdd, one terminal at the signal and the other 1 mV above it; Ron = 1 mV / I, swept over
    the signal 0..vdd in 10 mV. A transmission gate's Ron is that of its two halves in parallel.
Writes build/tables/{nmos,pmos}_<corner>.csv and ron_<corner>.csv, prints the switch and
headroom figures, and writes the summary docs/tables.md.
"""
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
DOC = ROOT / "docs" / "tables.md"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"

CORNERS = {            # name: (model section, vdd, temperature)
    "tt": ("mos_tt", 1.20, 27),
    "ss_cold": ("mos_ss", 1.08, -20),
    "ff_hot": ("mos_ff", 1.32, 85),
}
LENGTHS = [0.13, 0.25, 0.5, 1.0, 2.0]     # um
W = 5.0                                   # um, every device
SW_W = (5.0, 1.0)      # um, switch widths: wide (normalised Ron x W) and narrow (unit switches)
SWITCHES = {           # name: (type, L, W in um) of the single switch devices
    f"{k}{round(l * 100):03d}w{w:g}": (k, l, w)
    for w in SW_W for k in "np" for l in (0.13, 0.25, 0.5)
}
VCMI = [round(0.15 + 0.05 * k, 2) for k in range(7)]     # V, headroom grid
PAIR_L = (0.25, 0.5, 1.0)
DV = 1e-3              # V across a switch
OPVARS = ["ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol"]


def tag(length):
    return f"{round(length * 100):03d}"


def deck(corner):
    lib, vdd, temp = CORNERS[corner]
    lines = [f"* tables {corner}: gm/ID sweeps and switch Ron of sg13_lv, written by scripts/tables.py",
             f".lib cornerMOSlv.lib {lib}",
             f".temp {temp}",
             f".param vdd={vdd}",
             "vvdd vdd 0 {vdd}",
             "* gm/ID devices: |VGS| = v(sw), |VDS| = vdd/2, bulk at source",
             "vsw sw 0 0",
             "vdn dn 0 {vdd/2}",
             "vdp dp 0 {vdd/2}",
             "egp vdd gp sw 0 1"]
    saves = []
    for length in LENGTHS:
        t = tag(length)
        lines.append(f"xn{t} dn sw 0 0 sg13_lv_nmos w={W}u l={length}u ng=1")
        lines.append(f"xp{t} dp gp vdd vdd sg13_lv_pmos w={W}u l={length}u ng=1")
        for kind in "np":
            saves += [f"@n.x{kind}{t}.nsg13_lv_{kind}mos[{v}]" for v in OPVARS]
    lines += ["* switch devices: signal at sig, the other terminal 1 mV above it",
              "vsig sig 0 0"]
    for name, (kind, length, width) in SWITCHES.items():
        gate, bulk = ("vdd", "0") if kind == "n" else ("0", "vdd")
        lines.append(f"vr{name} r{name} sig {DV}")
        lines.append(f"xs{name} r{name} {gate} sig {bulk} sg13_lv_{kind}mos w={width}u "
                     f"l={length}u ng=1")
        saves.append(f"i(vr{name})")
    lines += ["* input-pair PMOS with its well at vdd: gate at vcmi, VSG = v(sg), |VDS| = vdd/2",
              "vsg sg 0 0"]
    for v in VCMI:
        vt = f"{round(v * 100):03d}"
        lines += [f"vg{vt} g{vt} 0 {v}", f"es{vt} s{vt} g{vt} sg 0 1", f"vd{vt} s{vt} d{vt} {{vdd/2}}"]
        for length in PAIR_L:
            t = tag(length)
            lines.append(f"xw{vt}_{t} d{vt} g{vt} s{vt} vdd sg13_lv_pmos w={W}u l={length}u ng=1")
            saves += [f"@n.xw{vt}_{t}.nsg13_lv_pmos[{p}]" for p in ("ids", "gm")]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save " + " ".join(saves),
              f"dc vsw 0 {vdd} 0.005",
              f"wrdata {corner}_gmid.dat " + " ".join(
                  s for s in saves if s.startswith("@") and not s.startswith("@n.xw")),
              f"dc vsig 0 {vdd} 0.01",
              f"wrdata {corner}_ron.dat " + " ".join(s for s in saves if s.startswith("i(")),
              f"dc vsg 0 {min(vdd, 0.9)} 0.005",
              f"wrdata {corner}_well.dat " + " ".join(s for s in saves if s.startswith("@n.xw")),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(corner):
    path = OUT / f"{corner}.sp"
    path.write_text(deck(corner))
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK)
    with open(OUT / f"{corner}.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, env=env,
                            stdout=log, stderr=subprocess.STDOUT).returncode
    text = (OUT / f"{corner}.log").read_text()
    for bad in ("rror", "Transient op", "singular", "failed"):
        if bad in text:
            rc = rc or 1
    if rc or not (OUT / f"{corner}_well.dat").exists():
        sys.exit(f"tables: ngspice failed at {corner}, see {OUT / (corner + '.log')}")


def read_dat(path):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    data = {n: [] for n in names}
    for row in rows[1:]:
        if row.strip():
            for n, v in zip(names, row.split()):
                data[n].append(float(v))
    return data


def gmid_tables(corner):
    """{(kind, L): list of row dicts}, one row per |VGS| point with ID above 1 pA/um."""
    d = read_dat(OUT / f"{corner}_gmid.dat")
    vgs = d[list(d)[0]]
    tables = {}
    for kind in "np":
        for length in LENGTHS:
            key = f"@n.x{kind}{tag(length)}.nsg13_lv_{kind}mos"
            rows = []
            for i, v in enumerate(vgs):
                ids, gm, gds = (abs(d[f"{key}[{p}]"][i]) for p in ("ids", "gm", "gds"))
                if ids < 1e-12 * W:
                    continue
                cg = d[f"{key}[cgg]"][i] + d[f"{key}[cgsol]"][i] + d[f"{key}[cgdol]"][i]
                rows.append(dict(l_um=length, vgs_v=v, id_ua=ids * 1e6, gm_id=gm / ids,
                                 id_w_ua_um=ids * 1e6 / W, gm_gds=gm / gds,
                                 ft_ghz=gm / (2 * math.pi * cg) * 1e-9,
                                 vth_v=abs(d[f"{key}[vth]"][i]),
                                 vdsat_v=abs(d[f"{key}[vdss]"][i])))
            tables[kind, length] = rows
    for kind, name in (("n", "nmos"), ("p", "pmos")):
        cols = ["l_um", "vgs_v", "id_ua", "gm_id", "id_w_ua_um", "gm_gds", "ft_ghz", "vth_v",
                "vdsat_v"]
        with open(OUT / f"{name}_{corner}.csv", "w") as f:
            f.write("# sg13_lv_%s, %s (%s, vdd %.2f V, %d C), W = %g um, |VDS| = vdd/2, bulk at "
                    "source; |VGS|, |VTH|, |VDSAT| (PSP vdss); gm/ID in 1/V; fT with overlaps\n"
                    % (name, corner, *CORNERS[corner], W))
            f.write(",".join(cols) + "\n")
            for length in LENGTHS:
                for r in tables[kind, length]:
                    f.write(",".join("%.6g" % r[c] for c in cols) + "\n")
    return tables


def ron_table(corner):
    """{switch: {signal: Ron x W in ohm um}}, TGs included; also written as CSV."""
    d = read_dat(OUT / f"{corner}_ron.dat")
    sig = [round(v, 3) for v in d[list(d)[0]]]
    g = {name: [abs(i) / DV for i in d[f"i(vr{name})"]] for name in SWITCHES}
    width = {name: sw[2] for name, sw in SWITCHES.items()}
    for w in SW_W:
        for tg, (n, p) in (("tg_n050_p025", ("n050", "p025")), ("tg_n013_p013", ("n013", "p013"))):
            g[f"{tg}w{w:g}"] = [a + b for a, b in zip(g[f"{n}w{w:g}"], g[f"{p}w{w:g}"])]
            width[f"{tg}w{w:g}"] = w
    ron = {name: {s: (width[name] / gg if gg > 0 else math.inf) for s, gg in zip(sig, gs)}
           for name, gs in g.items()}
    with open(OUT / f"ron_{corner}.csv", "w") as f:
        f.write("# Ron x W in ohm um, column suffix w5 / w1 = simulated width in um; %s (%s, vdd "
                "%.2f V, %d C); NMOS gate vdd, bulk vss; PMOS gate vss, bulk vdd; 1 mV across\n"
                % (corner, *CORNERS[corner]))
        f.write("signal_v," + ",".join(ron) + "\n")
        for s in sig:
            f.write("%.3f," % s + ",".join("%.6g" % ron[n][s] for n in ron) + "\n")
    return ron


def at_gmid(rows, target, col):
    """Linear interpolation of col where gm/ID crosses target, from strong inversion down."""
    for a, b in zip(rows[::-1], rows[-2::-1]):       # gm/ID rises as |VGS| falls
        if a["gm_id"] <= target <= b["gm_id"]:
            x = (target - a["gm_id"]) / (b["gm_id"] - a["gm_id"])
            return a[col] + x * (b[col] - a[col])
    return math.nan


def grid(lo, hi, step):
    return [round(lo + k * step, 3) for k in range(int(round((hi - lo) / step)) + 1)]


def kohm(x):
    return "open" if math.isinf(x) else "%.3g" % (x / 1e3)


def main():
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    shutil.copy(PDK_ROOT / PDK / "libs.tech/ngspice/.spiceinit", OUT / ".spiceinit")
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(run, CORNERS))
    tables = {c: gmid_tables(c) for c in CORNERS}
    rons = {c: ron_table(c) for c in CORNERS}
    out = []

    def say(line=""):
        print(line)
        out.append(line)

    # (1) switches: worst Ron over the signal range, and the width for 1 kOhm
    kinds = [("tg_n050_p025", "TG, NMOS L 0.5 + PMOS L 0.25", grid(0.3, 0.9, 0.05)),
             ("tg_n013_p013", "TG, both L 0.13", grid(0.3, 0.9, 0.05)),
             ("n013", "NMOS L 0.13 at vcmi", grid(0.2, 0.3, 0.05))]
    worst = {}
    say("Switch Ron x W (kOhm um; W = width of each device, simulated at 5 um and at 1 um), "
        "worst over the signal range (0.05 V grid):")
    say("| switch | signal (V) | corner | W 5 um: worst Ron x W | at (V) | W for 1 kOhm (um) "
        "| W 1 um: worst Ron x W | at (V) |")
    say("|---|---|---|---|---|---|---|---|")
    for name, label, sigs in kinds:
        for c in ("ss_cold", "ff_hot"):
            cells = []
            for w in SW_W:
                r = rons[c][f"{name}w{w:g}"]
                s_w = max(sigs, key=lambda s: r[s])
                worst[name, c, w] = (r[s_w], s_w)
                cells.append("%s | %.2f" % (kohm(r[s_w]), s_w))
            r5 = worst[name, c, 5.0][0]
            cells.insert(1, "none" if math.isinf(r5) else "%.3g" % (r5 / 1e3))
            say("| %s | %.2f..%.2f | %s %.2f V | %s |" % (
                label, sigs[0], sigs[-1], c, CORNERS[c][1], " | ".join(cells)))
    say()
    say("Single devices, Ron x W (kOhm um) at 0.3 / 0.6 / 0.9 V signal:")
    say("| device | W (um) | " + " | ".join("%s %.2f V" % (c, CORNERS[c][1]) for c in CORNERS) + " |")
    say("|---|---|" + "---|" * len(CORNERS))
    for name, (kind, length, width) in SWITCHES.items():
        say("| %s L %.2f | %g | " % ("NMOS" if kind == "n" else "PMOS", length, width) + " | ".join(
            "/".join(kohm(rons[c][name][s]) for s in (0.3, 0.6, 0.9)) for c in CORNERS) + " |")
    say()

    # (2) headroom of the PMOS input pair at ss_cold
    c = "ss_cold"
    vdd = CORNERS[c][1]
    p = {length: tables[c]["p", length] for length in LENGTHS}
    tail = at_gmid(p[1.0], 10.0, "vdsat_v")
    well = read_dat(OUT / f"{c}_well.dat")
    vsg_sweep = well[list(well)[0]]
    say("PMOS pair headroom at ss_cold (vdd %.2f V): margin = VDD - VSG(pair at gm/ID 14) - "
        "VDSAT(tail, L 1 um at gm/ID 10) - vcmi, in mV; VDSAT is the model's vdss, %.3f V "
        "(2/(gm/ID) would be 0.200 V); |VDS| = vdd/2." % (vdd, tail))
    say("| pair L | well | VSG pair | " + " | ".join("%.2f" % v for v in VCMI) +
        " | largest vcmi >= 50 mV (grid) | vcmi at 50 mV |")
    say("|---|---|---|" + "---|" * len(VCMI) + "---|---|")
    headroom = {}
    for lp in PAIR_L:
        for where in ("source", "vdd"):
            if where == "source":
                vsg = [at_gmid(p[lp], 14.0, "vgs_v")] * len(VCMI)
            else:
                vsg = []
                for v in VCMI:
                    key = f"@n.xw{round(v * 100):03d}_{tag(lp)}.nsg13_lv_pmos"
                    rows = [dict(gm_id=abs(gm / i) if abs(i) > 1e-12 else 0.0, vgs_v=x)
                            for x, i, gm in zip(vsg_sweep, well[key + "[ids]"], well[key + "[gm]"])
                            if abs(i) > 1e-12 * W]
                    vsg.append(at_gmid(rows, 14.0, "vgs_v"))
            margin = [vdd - g - tail - v for g, v in zip(vsg, VCMI)]
            ok = [v for v, m in zip(VCMI, margin) if m >= 0.05]
            at50 = math.nan
            for (v0, m0), (v1, m1) in zip(zip(VCMI, margin), zip(VCMI[1:], margin[1:])):
                if m0 >= 0.05 > m1:
                    at50 = v0 + (m0 - 0.05) / (m0 - m1) * (v1 - v0)
            headroom[lp, where] = (vsg, max(ok) if ok else math.nan, at50)
            say("| %.2f | %s | %s | " % (lp, where, "%.3f" % vsg[0] if where == "source" else
                                        "%.3f..%.3f" % (vsg[0], vsg[-1])) +
                " | ".join("%+.0f" % (m * 1e3) for m in margin) +
                " | %s | %.3f |" % ("none" if not ok else "%.2f" % max(ok), at50))
    say()

    # gm/ID summary at tt: figures at gm/ID = 10 and 15 for each L
    say("tt summary at |VDS| = 0.6 V: VTH, and |VGS|, ID/W (uA/um), gm/gds, fT (GHz) at "
        "gm/ID = 10 and 15:")
    say("| device | L | VTH | VGS@10 | ID/W@10 | gm/gds@10 | fT@10 | VGS@15 | ID/W@15 | "
        "gm/gds@15 | fT@15 |")
    say("|---|---|---|---|---|---|---|---|---|---|---|")
    for kind in "np":
        for length in LENGTHS:
            rows = tables["tt"][kind, length]
            say("| %s | %.2f | %.3f | " % ("nmos" if kind == "n" else "pmos", length,
                                          rows[-1]["vth_v"]) + " | ".join(
                "%.3g" % at_gmid(rows, g, col) for g in (10.0, 15.0)
                for col in ("vgs_v", "id_w_ua_um", "gm_gds", "ft_ghz")) + " |")

    write_doc(out, worst, headroom, rons, tail)


def write_doc(out, worst, headroom, rons, tail):
    tg5, tg1 = worst["tg_n050_p025", "ss_cold", 5.0], worst["tg_n050_p025", "ss_cold", 1.0]
    tg13 = worst["tg_n013_p013", "ss_cold", 5.0]
    n13 = worst["n013", "ss_cold", 5.0], worst["n013", "ss_cold", 1.0]
    mid = {(k, w): rons["ss_cold"][f"{k}w{w:g}"][0.6] for k in ("n013", "n050", "p025")
           for w in SW_W}
    w_tg = tg5[0] / 1e3
    own, atvdd = headroom[0.5, "source"], headroom[0.5, "vdd"]
    if w_tg < 100:
        switch_line = (
            "Mid-rail switches (sampling inputs, bottom plates to vcm, Cf to the output, the "
            "output short) are long-channel CMOS gates, NMOS L 0.5 um with PMOS L 0.25 um, not "
            "bootstrapped. Over 0.3..0.9 V at ss_cold the gate's worst Ron x W is %s kOhm um at "
            "W = 5 um (at %.2f V; %s kOhm um at W = 1 um), against %s kOhm um with both at L 0.13 "
            "um: no dead band. The stage-1 input switch needs W = %.0f um each for 1 kOhm; no "
            "bootstrap capacitor, no gate above vdd on the thin oxide, no extra phase. Narrow "
            "unit switches take the W = 1 um figure (NMOS narrow-width effect)."
            % (kohm(tg5[0]), tg5[1], kohm(tg1[0]), kohm(tg13[0]), w_tg))
    else:
        switch_line = ("The long-channel gate's worst Ron x W at ss_cold is %s kOhm um, so 1 kOhm "
                       "would need W = %.0f um each: the stage-1 input switch is bootstrapped."
                       % (kohm(tg5[0]), w_tg))
    estimate = {"n013": 1900e3, "n050": 38e3, "p025": 38e3}    # ohm um, the plan's first hand estimate
    agree = all(abs(mid[k, 1.0] / v - 1) <= 0.25 for k, v in estimate.items())
    vcmi_all = min(h[1] for h in headroom.values())
    decision = [
        "## Decision: mid-rail switches",
        "",
        "At ss_cold (1.08 V, -20 C) and 0.6 V signal, Ron x W at W = 1 um / 5 um: NMOS L 0.13 "
        "um %s / %s kOhm um, NMOS L 0.5 um %s / %s, PMOS L 0.25 um %s / %s. The first hand "
        "estimate (~1900, ~38, ~38 kOhm um) is %s at W = 1 um; at W = 5 um the NMOS L 0.13 um is "
        "%.1fx better (narrow-width effect: its threshold rises at 1 um). The minimum-length NMOS "
        "has the highest threshold (reverse short-channel effect), so that gate is open at "
        "mid-rail."
        % (kohm(mid["n013", 1.0]), kohm(mid["n013", 5.0]), kohm(mid["n050", 1.0]),
           kohm(mid["n050", 5.0]), kohm(mid["p025", 1.0]), kohm(mid["p025", 5.0]),
           "confirmed within 25%" if agree else "not confirmed (see the figures)",
           mid["n013", 1.0] / mid["n013", 5.0]),
        "",
        switch_line,
        "",
        "Switches at vcmi (0.2..0.3 V) are NMOS L 0.13 um: worst %s kOhm um (W 5 um), %s kOhm "
        "um (W 1 um) at ss_cold." % (kohm(n13[0][0]), kohm(n13[1][0])),
        "",
        "PMOS input pair at ss_cold (gm/ID 14, tail at gm/ID 10 with VDSAT %.3f V): pair L 0.5 "
        "um with its well at its source has VSG %.3f V and keeps 50 mV up to vcmi = %.3f V "
        "(%.2f V on the grid); with its well at vdd, up to %.3f V (%s). vcmi = %.2f V keeps "
        "50 mV for every pair L (0.25..1 um) and either well."
        % (tail, own[0][0], own[2], own[1], atvdd[2],
           "none on the grid" if math.isnan(atvdd[1]) else "%.2f V on the grid" % atvdd[1],
           vcmi_all),
    ]
    text = ["# sg13_lv gm/ID tables and switch figures",
            "",
            "Generated by `make tables` (`python3 scripts/tables.py`); do not edit. The CSV tables "
            "are under build/tables/: nmos_<corner>.csv and pmos_<corner>.csv (gm/ID, ID/W, "
            "gm/gds, fT, VTH, VDSAT against |VGS| at |VDS| = vdd/2, L = 0.13..2 um, W = 5 um, "
            "from the PSP103 operating-point variables), ron_<corner>.csv (switch Ron x W against "
            "the signal). Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C), ff_hot (ff, "
            "1.32 V, 85 C).",
            ""] + decision + ["", "## Figures", ""] + out
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
