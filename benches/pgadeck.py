"""Deck assembly for the project's command benches (trim, loops, noise).

A command bench runs once a corner and sample. It takes the corner's models from
$SIGNOFF_HEADER and the listed cells from $SIGNOFF_NETLIST, as the sign-off tool gives them,
adds the levels above those cells (stages, top) from cells/, and runs ngspice in $SIGNOFF_DIR.
Any failed simulation raises, so the bench exits non-zero.
"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
# ngspice lines that void a run (the same kinds the sign-off tool refuses in a deck)
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                     r"failed!|Unable to open|no such vector|Undefined parameter", re.M)


_BUILT = []


def rtl():
    """Build the decoder's .vvp files (make rtl) if they are missing or older than the RTL.

    A fresh clone has no build/rtl: the benches build it themselves, under a lock, since the
    sign-off runs several benches at once. Raises with the target to run when make fails.
    """
    if _BUILT:
        return
    done = subprocess.run(["flock", "/tmp/hacstep_rtl.lock", "make", "-s", "-C", str(ROOT), "rtl"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"the decoder's .vvp files could not be built: run `make rtl` in {ROOT} "
                           f"({(done.stdout + done.stderr)[-300:]})")
    _BUILT.append(True)


def run_dir():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def flat(path):
    """The text of a project file with its .includes read in, relative to the file, and $ROOT set."""
    path = pathlib.Path(path)
    text = path.read_text().replace("$ROOT", str(ROOT))

    def inline(match):
        return flat(path.parent / match[1])

    return INCLUDE.sub(inline, text)


def header(temp=None, vdd=None):
    """The corner's models and conditions; temp and vdd override the corner's (the last one wins)."""
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    return "\n".join(lines) + "\n"


def simulate(name, text):
    """Run one deck in the run folder; return its output. A failed run raises RuntimeError."""
    deck = run_dir() / f"{name}.sp"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir(), capture_output=True, text=True)
    out = done.stdout + done.stderr
    (run_dir() / f"{name}.log").write_text(out)
    bad = FAILURE.search(out)
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {deck}: {bad[0] if bad else 'exit code %d' % done.returncode}")
    return out


def values(text, name):
    """Every number printed as 'name = number', in order."""
    return [float(v) for n, v in VALUE.findall(text) if n.lower() == name.lower()]


TPER = 200e-9      # the bench clock's period (benches/clock.inc)
TADC = 196.4e-9    # the ADC instant in a cycle: the middle of p2e's fall
N0 = 3             # power-up cycles before the first code


def _pwl(levels, edges):
    """A 0/vdd PWL text: levels[m] holds from edges[m] on, with 0.2 ns transitions."""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for m in range(1, len(levels)):
        if levels[m] != levels[m - 1]:
            points += [f"{edges[m] - 0.2e-9:.4e} {{vdd*{levels[m - 1]}}}", f"{edges[m]:.4e} {{vdd*{levels[m]}}}"]
    return "pwl(" + " ".join(points) + ")"


def _stages(levels):
    """The enables of each stage, from the decoder's levels of one code."""
    return tuple(tuple(sorted((p, v) for p, v in levels.items() if p.startswith(prefix)))
                 for prefix in (("e1_",), ("e2b_", "e2t_"), ("e3b_", "e3t_", "t_")))


def schedule(codes, trim=16, startup=N0):
    """Cycle by cycle, the code loaded at the start of each cycle, for reading each code's gain.

    Sample m (taken by stage 1 in cycle m) is amplified by stage 1 with cycle m's enables, sampled
    and amplified by stage 2 across cycles m and m+1, and amplified by stage 3 in cycle m+1, where
    the ADC reads it. It belongs to a code when all of those enables are that code's. A code is held
    until two of its samples are known, so a change of stage 3 alone costs no flush cycle, and a
    change of stage 1 or 2 costs one. Returns (code of each cycle, [(code, [sample cycles])]).
    """
    enables = {code: _stages(enables_of(code, trim)) for code in set(codes)}

    def belongs(timeline, m, code):
        now, nxt, want = enables[timeline[m]], enables[timeline[m + 1]], enables[code]
        return now[0] == want[0] and now[1] == want[1] and nxt[1] == want[1] and nxt[2] == want[2]

    timeline = [codes[0]] * startup
    taken = []
    for code in codes:
        while True:
            timeline.append(code)
            mine = [m for m in range(startup, len(timeline) - 1) if belongs(timeline, m, code)
                    and all(m not in cycles for _, cycles in taken)]
            if len(mine) >= 2:
                taken.append((code, mine[:2]))
                break
    timeline.append(timeline[-1])
    return timeline, taken


_LEVELS = {}


def enables_of(code, trim=16):
    if (code, trim) not in _LEVELS:
        _LEVELS[code, trim] = enables(code, trim)
    return _LEVELS[code, trim]


def code_ramp(codes, trim, reltol=1e-3):
    """Stimulus and measures for a list of codes (0..511) at one trim code, on benches/pga.inc.

    The codes follow schedule(): each code's two samples take +0.4/G and -0.4/G differential
    (G its ideal gain), so the output sits at +/-0.4 V and the gain is a two-level gain with
    offsets cancelled; cycles that carry no code's sample take 0. The decoder's strobe is high at
    every cycle's p1 edge, and its inputs change 100 ns before. Returns (deck text, stop time); the
    deck echoes 'gain_ratio = G/G_ideal' for each code in order.
    """
    timeline, taken = schedule(codes, trim)
    edges = [k * TPER - 100e-9 for k in range(len(timeline))]
    lines = []
    for b in range(2):
        lines.append(f"vreg{b} dreg_{b} 0 " + _pwl([(c >> (7 + b)) & 1 for c in timeline], edges))
    for b in range(7):
        lines.append(f"vst{b} dstep_{b} 0 " + _pwl([(c >> b) & 1 for c in timeline], edges))
    for b in range(5):
        lines.append(f"vtr{b} dtrim_{b} 0 {{vdd*{(trim >> b) & 1}}}")
    lines.append(f"vstb dstrobe 0 pulse(0 {{vdd}} {TPER - 50e-9:.4e} 0.2n 0.2n 100n {TPER:.4e})")
    level = [0.0] * len(timeline)
    for code, cycles in taken:
        ideal = (1, 1.5, 2, 3)[code // 128] * (1 + (code % 128) / 64)
        level[cycles[0]], level[cycles[1]] = 0.4 / ideal, -0.4 / ideal
    points, last = ["0 0"], 0.0
    for k, new in enumerate(level):
        t = k * TPER - 50e-9
        if new != last and k > 0:
            points += [f"{t - 0.2e-9:.4e} {last:.6e}", f"{t:.4e} {new:.6e}"]
        elif new != last:
            points = [f"0 {new:.6e}"]
        last = new
    lines.append("vid vid 0 pwl(" + " ".join(points) + ")")
    stop = len(timeline) * TPER
    # A relative tolerance of 1e-3 halves the run time and moves a gain by 0.01 % against 1e-4
    # (code 128, tt: G/1.5 = 0.999146 at 1e-4, 0.999041 at 1e-3, 0.999010 at 3e-3; hand runs of the
    # trim's deck, 2026-12-22), 1/50 of the base-gain bound; the settling bench, which compares two
    # runs to 0.05 %, keeps the project's 1e-4.
    lines.append(f".option reltol={reltol:g}")
    control = [".control", "set num_threads=1", "set xtrtol=7", "save v(outp) v(outn)", f"tran 5n {stop:.4e}",
               "let vd = v(outp) - v(outn)"]
    for code, (ma, mb) in taken:
        control += [f"meas tran va find vd at={(ma + 1) * TPER + TADC:.6e}",
                    f"meas tran vb find vd at={(mb + 1) * TPER + TADC:.6e}",
                    "let ratio = (va - vb)/0.8", 'echo "gain_ratio = $&ratio"']
    control.append(".endc")
    return "\n".join(lines + control) + "\n", stop


def pga():
    """The whole PGA fixture (benches/pga.inc) with its includes read in.

    The decoder's .vvp is linked into the run folder and named there, as the sign-off does for its
    decks: ngspice lowercases the deck's text, so a project path with capitals would name no file.
    """
    rtl()
    vvp = ROOT / "build" / "rtl" / "hacstep_decoder_cosim.vvp"
    link = run_dir() / "hacstep_cosim.vvp"
    if not link.is_symlink():
        link.symlink_to(vvp)
    return flat(ROOT / "benches" / "pga.inc").replace(str(vvp), "./hacstep_cosim.vvp")


STAGES = ("hacstep_stage1", "hacstep_stage2", "hacstep_stage3")
# the stages amplify on these static phases: p2 high for stages 1 and 3, p1 high for stage 2
AMPLIFYING = {"p2": (1, 3), "p1": (2,)}
OTA_PORTS = "vdd vss inp inn outp outn cmfb rs rsb vbp vbpc vbnc vbn".split()


def enables(code, trim=16):
    """{port: 0 or 1} for one code, from the decoder's RTL (benches/hacstep_decoder_levels.sv)."""
    rtl()
    vvp = ROOT / "build" / "rtl" / "hacstep_decoder_levels.vvp"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+code={code}", f"+trim={trim}"], capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(\w+) ([01])$", done.stdout))
    if done.returncode != 0 or len(found) != 29:
        raise RuntimeError(f"the decoder's levels for code {code}: {done.stdout[-300:]} {done.stderr[-300:]}")
    return {port: int(level) for port, level in found.items()}


def ota_nodes(stage_text):
    """{port: node} of the one hacstep_ota instance in a stage's subcircuit."""
    lines = [line.split() for line in stage_text.split("\n") if line.strip().endswith(" hacstep_ota")]
    if len(lines) != 1:
        raise RuntimeError(f"expected one hacstep_ota instance in a stage, found {len(lines)}")
    return dict(zip(OTA_PORTS, lines[0][1:-1])), " ".join(lines[0])


def static_pga(code, phase, edit=None):
    """The whole PGA held in one phase ('p1' or 'p2' high) at one code, for AC and noise analyses.

    edit(k, text) may change stage k's subcircuit text (k = 1..3), e.g. to insert probes into a copy.
    The summing nodes and CMFB nodes, which only switching defines, get the test's own DC paths.
    """
    cells = ROOT / "cells"
    parts = [flat(cells / "hacstep.sp"), flat(cells / "hacstep_switch.sp")]
    for k, name in enumerate(STAGES, 1):
        text = flat(cells / f"{name}.sp")
        parts.append(edit(k, text) if edit else text)
    parts.append(flat(ROOT / "benches" / "dut.inc"))
    high = {"p1": ("p1", "p1e"), "p2": ("p2", "p2e")}[phase]
    parts.append("vid vid 0 0")
    parts += [f"v{name} {name} 0 {{vdd*{int(name in high)}}}" for name in ("p1", "p1e", "p2", "p2e")]
    parts += [f"v{port} {port} 0 {{vdd*{level}}}" for port, level in enables(code).items()]
    return "\n".join(parts) + "\n"


def dc_paths(k, text):
    """A copy of stage k with the DC paths that its clocked nodes lack in a static analysis.

    In a held amplify phase the summing nodes float and the SC CMFB's control node holds only
    charge. The copy ties each summing node to vcmi through a noiseless 100 MOhm and the control
    node to the SC CMFB's own DC law (outCM - vcm = cmfb - vbcm) through a noiseless 1 GOhm. With
    the summing nodes' 1.5-4.8 pF the 100 MOhm corner is at 0.3-1 kHz, a decade under the 10 kHz
    where the benches start to read (at most 6 deg of phase there), and the input pair's gate
    leakage (about 90 pA a node at ff_cold) moves a node by 9 mV. 1 GOhm was not stiff: the
    leakage lifted the nodes 90 mV at ff_cold, and stage 3 at code 511 found a railed operating
    point (build/benches/loops_op_ff_cold_511_p2, 2026-12-23). 1 MH inductors, tried next, made
    the operating point fail at ss_cold into a transient one that left stages 1 and 3 railed
    (CI run of 2026-12-23).
    """
    nodes, _ = ota_nodes(text)
    extra = [f"* DC paths of the static test copy (benches/pgadeck.py), not part of stage {k}",
             f"rdcp_{k} {nodes['inp']} vcmi 1e8 noisy=0", f"rdcn_{k} {nodes['inn']} vcmi 1e8 noisy=0",
             f"bdcq_{k} dcq_{k} vss v = v(vbcm) + (v({nodes['outp']}) + v({nodes['outn']}))/2 - v(vcm)",
             f"rdcq_{k} {nodes['cmfb']} dcq_{k} 1e9 noisy=0"]
    return re.sub(r"(?im)^\.ends\b", "\n".join(extra) + "\n.ends", text, count=1)


def held_code(code, trim=16):
    """Decoder inputs that load one code at the strobe across the p1 edge of cycle 1, and hold it."""
    lines = [f"vreg{b} dreg_{b} 0 {{vdd*{(code >> (7 + b)) & 1}}}" for b in range(2)]
    lines += [f"vst{b} dstep_{b} 0 {{vdd*{(code >> b) & 1}}}" for b in range(7)]
    lines += [f"vtr{b} dtrim_{b} 0 {{vdd*{(trim >> b) & 1}}}" for b in range(5)]
    lines.append("vstb dstrobe 0 pulse(0 {vdd} {0.75*tper} 0.2n 0.2n {0.5*tper} {100*tper})")
    return "\n".join(lines) + "\n"


def _ports(text, name):
    """The port list of .subckt name in text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    return [word for word in found[1].split() if "=" not in word]


def _instance(text, name):
    """The node list of the one instance of subcircuit `name` in text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    lines = [line.split() for line in text.split("\n") if line.split() and line.split()[-1] == name and line[0] in "xX"]
    return lines[0][0], lines[0][1:-1]


def stage_net(k, node):
    """The name ngspice gives, in the benches' decks (xdut = hacstep), to node `node` of stage k."""
    stage = (ROOT / "cells" / f"{STAGES[k - 1]}.sp").read_text()
    ports = _ports(stage, STAGES[k - 1])
    if node not in ports:
        return f"xdut.xs{k}.{node}"
    top = (ROOT / "cells" / "hacstep.sp").read_text()
    _, nets = _instance(top, STAGES[k - 1])
    net = nets[ports.index(node)]
    return net if net in _ports(top, "hacstep") else f"xdut.{net}"
