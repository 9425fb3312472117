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
  output, and the settling error at ff_hot was 0.060 % (docs/failures.md).

Phases: stages 1 and 3 get ps = p1, pse = p1e, pa = p2, pae = p2e; stage 2 gets ps = p2, pse = p2e,
pa = p1, pae = p1e. `pae` is a port but is not used inside a stage. The CMFB gets pa = the stage's
pa and pb = the stage's ps. Each stage buffers ps, pa and pse with two inverters each
(`hacstep_phbuf`) for the large shared switches (base, Cf, summing node, reset).

## Arrays (each side)
cmim: 1.5 fF/µm² plus 40 aF/µm of edge; the kit's smallest cmim is 1.14 µm a side and 1.3 µm².
Every unit is its own instance, so every unit has its own mismatch draw (no `m`).

| | unit | Cf | base | switched |
|---|---|---|---|---|
| stage 1 | Cu1 = 550.3 fF, 19.1 µm square | 2 Cu1 | 2 Cu1 | 1 (e_0), 1 (e_1), 2 (e_2) |
| stage 2 | Cu2 = 10.01 fF, 2.53 µm square | 64 Cu2 (8 × `hacstep_cu2x8`) | 64 Cu2 (8 × `hacstep_cu2x8`) | binary 1, 2, 4; thermometer 3 × 8 |
| stage 3 | Cu3 = 5.01 fF, 1.775 µm square | 93 Cu3 + Ct quad + trim | 95 Cu3 | binary 1, 2, 4; thermometer 12 × 8 |

Trim: Ct = 1.205 µm square = 2.371 fF = 4 LSB (LSB = 0.125 % of 95 Cu3 = 0.595 fF). Bit 0 = Ct/4
(series quad), bit 1 = Ct/2 (series pair), bit 2 = Ct, bit 3 = 2 Ct, bit 4 = 4 Ct. Cf3 also holds
one fixed Ct quad, so Cf3 = 93 Cu3 + Ct/4 + t × LSB ≈ 95 Cu3 at t = 16. The series caps' 14 inner
nets (cqp1-3, cqn1-3, qa1-3, qb1-3, pa1, pb1) are named in the array and labelled in its layout;
they have no DC path of their own (the cmim model has none): every deck gives one by the project's
global shunt, `rshunt=1e12` in signoff/hacstep.toml's [spice] options (design review DR-9).

Wire loads: stages 1 and 2 are not drawn and keep explicit estimates under `* estimate` lines.
Stage 3 carries none: its array is simulated from its C-only extraction, and the rest of stage 3
(still a schematic in the benches, since its OTA is not drawn) has no wire load yet.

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

Stages 1 and 2 alone were not rerun this round (their hand benches were in a build folder of the
first cut); they are measured in the whole PGA: the typ ramp and `make corners`/`make mc`
(README), and the loops, noise and settling benches.

## Open
- The rest of stage 3 (switches, drivers, CMFB) is drawn but not yet in the benches: its OTA is not
  drawn, so the whole stage is not a listed drawn leaf (signoff/pending, stage3-layout).
- Charge injection per code is cancelled by the ± method and not measured on its own.
