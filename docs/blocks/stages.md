# Gain stages and trim

The three stages are written by hand; their repeated subcircuit is `hacstep_grp` (one enable
group's driver and the two TGs of each side, `cells/hacstep_switch.sp`), one instance a group.
Stage 3's unit array, Cf3, base, binary, thermometer and trim units of both sides with its ring of
dummies, is one subcircuit and one drawn cell, `hacstep_array3` (`cells/hacstep_array3.sp`,
design review DR-11; docs/blocks/layout.md).

Files: `cells/hacstep_stage1.sp`, `cells/hacstep_stage2.sp`, `cells/hacstep_stage3.sp`,
`cells/hacstep_array3.sp`, `cells/hacstep_switch.sp` (shared leaf cells); bench `benches/stage3.sp`
(in signoff/stage3.toml). The stages use `hacstep_ota` and `hacstep_cmfb` as they are in `cells/`
(docs/blocks/ota.md). No cell `.include`s another.

## How a stage works
All three stages are the same circuit (architecture, "One stage"): non-flip-around, bottom-plate
sampling, constant feedback factor.

- **Sampling phase `ps`**: the bottom plates (cap_cmim MINUS) of the enabled units take the stage
  input through TGs; the summing nodes (top plates, PLUS) go to vcmi through NMOS switches driven by
  the early phase `pse`, so the top plates are isolated 1 ns before any bottom-plate switch opens;
  Cf's outer plate goes to vcm; the outputs are shorted and the OTA's first-stage outputs reset
  (its rs/rsb ports, a TG across o1a-o1b), so no trace of the previous sample is kept.
- **Amplify phase `pa`**: every bottom plate goes to vcm and Cf's outer plate goes to the output.
  G = C_enabled / Cf.
- **Disabled units** keep their bottom plates at vcm in both phases and their top plates on the
  summing node, so β is the same at every code. One `hacstep_grp` per enable group, shared by the p
  and n halves: its driver makes gi = ps AND en (to the input) and gv = pa OR NOT en (to vcm), two
  NAND2 and two inverters (`hacstep_drv`).
- **Sense**: array p (input inp) sits on the OTA's **inn** node with Cf to **outp**, and array n on
  the OTA's inp with Cf to outn: outp − outn = +G (inp − inn).
- **Trim** (stage 3 only): 5 bits beside Cf3 on each side, in the array. An enabled bit switches
  like Cf (outer plate to vcm in ps, to the output in pa): the same `hacstep_grp` with ip/in = the
  outputs, ph = pa and othb = psb; a disabled one keeps its outer plate at vcm, so β is constant.
- **Output short and OTA reset**: the short (stage 1 20 µm, stages 2 and 3 2 µm) and the OTA's
  10 µm reset TG together clear the differential state of the OTA and its Miller caps in ps. Before
  the reset was added the output short alone left about 0.47 of the previous sample on stage 3's
  output, and the settling error at ff_hot was 0.060 % (docs/failures.md). Settling errors in these
  notes are settle.error_pct: a percentage of the full-scale output step, 1.0 V differential, not
  of the final value (the README's Results).

Phases: stages 1 and 3 get ps = p1, pse = p1e, pa = p2, pae = p2e; stage 2 gets ps = p2, pse = p2e,
pa = p1, pae = p1e. `pae` is a port but is not used inside a stage. The CMFB gets pa = the stage's
pa and pb = the stage's ps. Each stage buffers ps, pa and pse with two inverters each
(`hacstep_phbuf`) for the large shared switches (base, Cf, summing node, reset).

## Arrays (each side)
cmim: 1.5 fF/µm² plus 40 aF/µm of edge; the kit's smallest cmim is 1.14 µm a side and 1.3 µm².
Every unit is its own instance, so every unit has its own mismatch draw (no `m`).

| | unit | Cf | base | switched |
|---|---|---|---|---|
| stage 1 | Cu1 = 576.4 fF, 19.55 µm square | 2 Cu1 | 2 Cu1 | 1 (e_0), 1 (e_1), 2 (e_2) |
| stage 2 | Cu2 = 10.01 fF, 2.53 µm square | 64 Cu2 (8 × `hacstep_cu2x8`) | 64 Cu2 (8 × `hacstep_cu2x8`) | binary 1, 2, 4; thermometer 3 × 8 |
| stage 3 | Cu3 = 5.01 fF, 1.775 µm square | 93 Cu3 + Ct quad + trim | 95 Cu3 | binary 1, 2, 4; thermometer 12 × 8 |

Trim: Ct = 1.205 µm square = 2.371 fF = 4 LSB (LSB = 0.125 % of 95 Cu3 = 0.595 fF). Bit 0 = Ct/4
(series quad), bit 1 = Ct/2 (series pair), bit 2 = Ct, bit 3 = 2 Ct, bit 4 = 4 Ct. Cf3 also holds
one fixed Ct quad, so Cf3 = 93 Cu3 + Ct/4 + t × LSB ≈ 95 Cu3 at t = 16. The series caps' 14 inner
nets (cqp1-3, cqn1-3, qa1-3, qb1-3, pa1, pb1) are named in the array and labelled in its layout;
they have no DC path of their own (the cmim model has none): every deck gives one by the project's
global shunt, `rshunt=1e12` in signoff/hacstep.toml's [spice] options (design review DR-9).

Wire loads: stages 1 and 2 are not drawn and keep explicit estimates under `* estimate` lines.
Stage 3 carries none: it is drawn whole (docs/blocks/layout.md), hacstep_stage3 is a listed drawn
leaf, and every whole-circuit bench (the deck power, the typ, settle, trim, loops, noise and
boundary benches) simulates its flat C-only extraction; the typ and boundary benches join its parallel
fingers (below, "Benches on the extracted stage 3").

## Switches and drivers
Ron at ss, −20 C, 1.08 V, W = 1 µm, 10 mV across (first cut, `make tables`): the TG (NMOS L 0.5 µm,
PMOS L 0.25 µm, Wn = Wp = W) is at most 19 kΩ·µm/W from 0.2 to 1.0 V; NMOS L 0.13 µm at 0.25 V:
2.33 kΩ·µm. Sizing rule: W ≥ 19 kΩ·µm × C / τ with τ ≈ 0.5–0.6 ns for every switch in an amplify
loop.

| switch | stage 1 | stage 2 | stage 3 |
|---|---|---|---|
| input TG | 7.5 µm a unit (15 µm base) | 0.4/0.75/1.5/3 µm (1, 2, 4, 8 units), base 24 µm | 0.3/0.4/0.75/1.5 µm, base 16 µm |
| bottom plate to vcm TG | 18 µm a unit | as input | as input |
| Cf to output TG | 64 µm | 24 µm | 16 µm |
| Cf to vcm TG | 18 µm | 12 µm | 8 µm |
| summing node to vcmi, NMOS L 0.13 µm | 36 µm | 8 µm | 8 µm |
| output short TG | 20 µm | 2 µm | 2 µm |
| trim bit TGs | | | 0.3 µm (bit 4: 0.5 µm) |

## Figures
Stage 3 alone (`benches/stage3.sp`: real bias, OTA and CMFB of cells/, 1 pF on each output, ideal
differential DC inputs at ±0.4/G_ideal, enables from plain sources, read at the fall of p2e; its
array extracted from the layout), `signoff run signoff/stage3.toml`, 2026-12-23 05:18 UTC:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| g_l0_err_pct | −0.107 | −0.096 | −0.125 |
| g_l1_err_pct | −0.097 | −0.087 | −0.115 |
| g_l8_err_pct | −0.095 | −0.085 | −0.113 |
| g_l96_err_pct | −0.080 | −0.072 | −0.096 |
| trim_lsb_pct (ideal 0.125) | 0.1300 | 0.1292 | 0.1310 |
| output CM at the read | 0.6026 V | 0.6089 V | 0.5975 V |

With the first-cut OTA and the schematic array the same bench read g_l0 −0.034 %, g_l96
−0.033 % and a trim LSB of 0.1242 % at tt (layout helper's runs, 03:15–03:30 UTC); the OTA and the
array's extraction both changed since, so the difference is not the array's alone. The drawn array adds 0.26-0.35 fF a unit from each bottom
plate to its own summing node beyond the cmim model, and about 13 % to each Ct through its
TopMetal1 pad (docs/blocks/layout.md); the trim removes the part common to all codes.

### Region error after trim (issue 12, item 4)
Stage 1's input settles through the source's 2.5 kΩ with the pin's 0.5 pF, the enabled units and
their switches' capacitance, so its time constant grows with the region and its error differs from
region to region: the trim, set at region 1, removes only the part common to all regions. Gain of
region 3 against region 0 at equal steps after trim (`make regions`: `signoff sim
signoff/hacstep.toml trim --corner ss_hot,ss_cold --at region_step=64`, 2026-12-24 06:57–07:09 UTC):

| corner | trim code | region 3 / region 0 − 1, step 0 | step 64 | the same with the input TGs twice as wide (a copy, 07:10–07:25 UTC) |
|---|---|---|---|---|
| ss_hot | 15 | −0.040 % | −0.040 % | −0.054 % / −0.052 % |
| ss_cold | 15 | −0.048 % | −0.045 % | −0.056 % / −0.054 % |

Budget: the plan's gain budget gives region 3 about 2/A = 0.04 % against region 0 from the OTA's
finite gain (architecture, "Budgets"); the measured difference, which holds that and the input
settling together, is 0.040–0.048 %, a tenth of base_gain's ±0.5 % band, and it falls between regions,
where no step is judged (the regions overlap). No change: Cu1 is set by the noise row, the window
is the bench clock's, and wider input switches made it worse (the source's 2.5 kΩ, not the
switch's 0.42 kΩ, sets the time constant; a wider switch adds capacitance and charge).

Stages 1 and 2 alone were not rerun this round (their hand benches were in a build folder of the
first cut); they are measured in the whole PGA: the typ ramp and `make corners`/`make mc`
(README), and the loops, noise and settling benches.

## Benches on the extracted stage 3 (issue 6, part B, items 10 and 11)
Once the OTA is drawn, hacstep_stage3 is the listed drawn leaf of signoff/hacstep.toml (layout
build/layout/stage3_core.gds, parasitics "c") in place of hacstep_array3, and every whole-circuit
bench simulates its flat C-only extraction, in which the schematic's net names stay (x1/n becomes
x1_n: the series caps' inner nets are xarr_cqp1 ..) and the devices are renumbered. What the
benches do for that (benches/pgadeck.py, loops.py, noise.py, typ.py, power.sp), in both
configurations (array only, or the whole stage):
- **A listed cell comes from the netlist alone.** For a deck bench the tool drops the deck's own
  copy (cells/hacstep_stage3.sp through pga.inc); the command benches drop from pga.inc and their
  static copies every subcircuit that $SIGNOFF_NETLIST defines, and fail by name when a project
  subcircuit is used but defined nowhere, or defined twice with two texts (ngspice keeps the first
  and only warns). Identical copies count as one: the tool's netlist repeats hacstep_ota when a
  listed cell uses another.
- **Named nets by name.** cmfb and the summing nodes of each stage, and stage 3's 14 series-cap
  inner nets (xarr_cqp1 .. flat, xarr.cqp1 .. in the schematic), are looked up in the netlist the
  run has; a missing one fails the bench with its name. The deck benches run the same check from a
  `shell` line (pgadeck.py in the run folder prints an ngspice-style `Error:` line, which the tool
  takes as a failed run: tried on a test deck).
- **Probes by the OTA's nets, not its instance.** The OTA's pins are the nets of the stage
  schematic's hacstep_ota instance (stage 3: sn, sp, outp, outn, cmfb), which the extraction keeps.
  With an OTA instance its pins move to the probes' nodes, as before. In a flat stage the OTA is
  found from its nets: every MOS whose gate is on sp/sn (its input pair), then every device reached
  from those through device terminals, stopping at the OTA's pins (parasitic capacitors are not
  followed), and every device on the bias lines that only the OTA uses; it must have the MOS
  fingers of cells/hacstep_ota.sp and their width within 1 % (a dummy, drain on source, is not
  counted). The differential break moves the input pair's gates to the probe nodes, the
  common-mode break the output devices' drains and Miller caps, each checked the same way. The
  probed copy is defined as hacstep_stageK_bench and the top's instance points at it, so the tool's
  netlist is included as it is. On a flat stage the noise bench's shares are the input pair's and
  the rest of the OTA's only (no instance names).

Tried (2026-12-23, build/x/ of a separate worktree) on a stand-in: the drawn part
(everything but the OTA) extracted against the hand-written stage without its xota line
(`signoff extract build/x/part.toml --out build/x/lvs --to build/x/extracted`: matched, 499 MOS,
791 cmim, 3683 coupling caps), with the OTA instance line put back
(build/x/hacstep_stage3_ext.sp), listed as the schematic of hacstep_stage3 in a copy of
signoff/hacstep.toml (build/x/dev.toml). Two hand-made copies test the flat case: the OTA's 33
devices flat in the stage with their finger counts (hacstep_stage3_flatng.sp), and split into 244
fingers as Magic extracts them (hacstep_stage3_flat.sp). The loops bench gave stage 3 the same
margins on the instance and on the flat copy with finger counts (86.9 deg OTA, 78.2 deg CMFB, tt),
so the net-found breaks are the instance's breaks; split into fingers the margins read 85.1 and
76.0 deg (the fingers' own junctions). Unit cases of the checks (build/x/unit/neg.py): a renamed
cmfb, xarr_cqp1 or sp, two texts of hacstep_stage3, a missing hacstep_ota, a finger missing from the
input pair or the output, one more gate on sp: each fails with its name or its counts.

DR-9 on the stand-in, whole PGA at code 511 (build/x/dr9): the operating point converges with the
global shunt, the 14 inner nets at 0 V (their only DC path, 1 TOhm to ground), sp and sn at
vcmi = 0.25 V (p1 high), xdut.xs3.cmfb 0.3137 V (0.35 V with the benches' .ic, transient operating
point by dynamic gmin, no fallback); without the shunt the matrix is singular at
xdut.xs3.xarr_qa2/qa3 and only the transient fallback converges, leaving the inner nets at
0.20-0.43 V.

Figures at tt, `signoff sim CONFIG BENCH --corner tt -j 1 --out build/runs/NAME`, 07:47-08:52 UTC,
with the array-only configuration of the same commit (signoff/hacstep.toml) beside them:

| bench: figure | array only | stand-in (whole stage but its OTA extracted) |
|---|---|---|
| settle: error_pct, memory_pct, hold_ns | 0.00901 %, 0.0008 %, 1.06 ns | 0.00931 %, 0.0006 %, 1.11 ns |
| loops: ota_pm_deg (stage 2 at 511 / stage 3) | 82.1 .. 88.4 (82.1 / 87.8) | 80.1 .. 86.9 (80.1 / 86.9) |
| loops: cmfb_pm_deg (stage 2 at 511 / stage 3) | 74.9 .. 80.0 (74.9 / 78.6) | 73.6 .. 80.0 (73.6 / 78.2) |
| noise: input_uv (ota2_uv, ota3_uv, ktc3_uv), 85 C | 124.81 (58.43, 29.38, 29.66) | 123.36 (55.10, 29.12, 29.70) |
| trim: trim_code, base_error_pct | 15, 0.029 .. 0.040 % | 15, 0.004 .. 0.015 % |
| boundary: dnl_step, mismatch samples 1 and 2 | -0.068 .. 0.019 | -0.085 .. 0.016 |
| typ: gain_error_pct | region 1: -0.159 .. -0.072 % | region 1: -0.186 .. -0.091 %; all four: -0.195 .. -0.090 % |
| power: supply_mw | 2.824 | 2.832 |

The array-only figures equal the last CI's (docs/review.md: noise 125.0 uV, ota_pm 82.1-88.4 deg,
cmfb_pm 74.9-80.0 deg at tt); the README's table predates the OTA's fourth round. The drawn
routes load stage 2 (its margins at code 511 fall 2.0 and 1.3 deg, its OTA noise term is 3.3 uV lower) and add gain loss (typ 0.02-0.03 % lower, trim base error 0.025 % lower at
the same trim code). The boundary samples draw their mismatch on other devices, so they are not
comparable one to one. The ota bench does not hold stage 3.

Run time (design review DR-6). The same decks run side by side under the same load (ngspice
alone, build/x/timing, 08:41-09:22 UTC), array only against the flat copy with the OTA split into
fingers, the nearest to the final extraction: a boundary sample 242 s against 410 s (1.69x; the
stand-in with its OTA instance 330 s, 1.37x), settle's two runs 235 s against 406 s (1.73x), one
loops deck 138 s against 196 s (1.42x), one noise deck 84 s against 112 s (1.34x), trim's bases
run 83 s against 132 s (1.59x). Weighted by each bench's share of the sign-off's core time (from
the array-only runs at tt: boundary 40 samples 162 core-min, settle 10 runs with the cut_tail
fault 50, typ 40, loops 30, trim 22, noise 14, ota 14, power 3), the whole sign-off takes 1.62
times the array-only core time: about 107 min on 8 cores from the last CI's 66 min (92 min at the
stand-in's ratios), against the 75 min budget. Tried on the boundary sample (flat copy, same load):
a 20 ns step limit instead of 5 ns -4 %; parallel fingers merged -7 % (and other mismatch draws);
couplings under 0.1 fF lumped to ground -6 %; reltol 1e-2 instead of 3e-3 -26 % with every step
DNL within 0.017 step of 3e-3, but reltol 6e-3 stopped twice at 71 ns with "timestep too small"
at node iref, so no looser tolerance is taken; 20 AC points a decade in place of 40 in loops saved
nothing (the operating point of each sweep dominates). Since done, each shortening only what is
simulated (2026-12-23, evening): the settling reference stretched only over the cycles that carry
its two samples (benches/settle.py: a whole bench 6.8 min against 11.0 at tt, error_pct 0.01281 %
against 0.01251 %); the loops bench's p2 decks started from .nodeset lines of one operating point,
10 AC points a decade (7.0 min against 15.3 at tt, every margin within 0.08 deg); the trim's search
at reltol 3e-3; the typ ramp as a command bench (benches/typ.py) on pgadeck's schedule (149 cycles
a region in place of 197); and the typ and boundary benches on the whole extraction with its
fingers joined (below).

On the whole drawn stage (its OTA drawn too; `signoff sim signoff/hacstep.toml BENCH --corner tt
-j 1`, commit d3101ce's configuration, 2026-12-23, three or four runs side by side):

| bench: figure | whole stage 3 extracted | run time |
|---|---|---|
| noise: input_uv (ota2_uv, ota3_uv, ktc3_uv), 85 C | 122.65 (55.69, 29.11, 29.90) | 09:38-09:43 UTC |
| loops: ota_pm_deg, cmfb_pm_deg | 80.56 .. 86.97, 74.18 .. 80.46 (all twelve read) | 09:38-10:03 UTC |
| settle: error_pct, memory_pct, hold_ns | 0.01251 %, 0.0015 %, 1.08 ns | 09:38-09:50 UTC |
| power: supply_mw | 2.831 (252 s; 131 s with the array alone, 4 % more time points) | 09:15-09:19 UTC |
| boundary: dnl_step, 2 mismatch samples | -0.0896 .. 0.0175 (11.4 and 9.0 min a sample, against 5.3-6.3 min with the array alone) | 09:40-10:00 UTC |

The flat extraction has 743 MOS (every finger its own device; the OTA's 33 become about 250),
793 cmim and 5,021 coupling capacitors. The KLU solver (`.options klu`) made the power bench slower
(397 s). So the boundary bench, 40 runs a sign-off, stayed on the drawn array alone until its
fingers were joined (next section).

### The boundary bench on the whole extraction
The boundary bench runs the whole extracted stage 3 with its parallel fingers joined
(benches/pgadeck.py, join_fingers): fingers of one model, finger width and length, on one gate,
bulk and pair of source/drain nets become one device with ng fingers and their total width, each
net's junction area and perimeter the sum of the fingers' on it (the kit's model takes given areas
as they are). 743 MOS fingers become 473 devices; parasitic capacitors are untouched. Its mismatch
is one draw over the total area, the spread of the fingers' own draws averaged.
Joining, measured earlier on the same extraction (hand runs, tt, 2026-12-23, commit 48caff0's
circuit, not rerun here): the nominal gain moved +0.0023 %, stage 3's loop margins +1.3 deg
(OTA) and +1.4 deg (CMFB), and a 12-cycle deck ran in 57.7 s against 78.1 s.
The stimulus edges of the code ramp lie on clock edges (the input and the decoder's inputs on
p2's rise, the strobe from p2's rise to p1's fall), so they add no time points.
With a 0.75 pF output cap on stage 2 (a noise attempt, since reverted) the joined deck stopped
with "Timestep too small" at node iref in 4 of 8 ss_cold draws, 13.5-15.3 ns after a rise of p1,
at the end of stage 2's slewing; without the cap the same draws ran through (docs/failures.md).
The bench keeps one fallback: a sample whose joined run stops so runs again on the fingers as
extracted, and prints which run it reports.


## Open
- Charge injection per code is cancelled by the ± method and not measured on its own.
