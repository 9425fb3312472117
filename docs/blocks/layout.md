# Stage 3 drawn: the unit array, the switches, drivers, phase buffers, CMFB and OTA (seventh cut: the CMFB's cmfb net alike to both outputs)

Issue 6, part B. One KLayout script on the kit's PCells (cmim, nmos, pmos, rppd, ptap1, ntap1),
`layout/stage3.py`, draws three things:
- `hacstep_array3` (`cells/hacstep_array3.sp`), stage 3's whole capacitor array, alone in
  `build/layout/stage3.gds`: the drawn leaf that signoff/hacstep.toml lists (unchanged by the second
  cut: XOR against the first cut's GDS is empty);
- `hacstep_ota` (`cells/hacstep_ota.sp` at s = 1), alone in `build/layout/ota.gds` for its own checks;
- `hacstep_stage3` in `build/layout/stage3_core.gds`, the drawn cell that signoff/stage3.toml lists:
  the array as one instance, with below it the 20 `hacstep_grp` (a cell per size), the fixed
  switches, the three phase buffers, the output short and the CMFB's switches, beside it the two
  summing-node switches and the CMFB's caps, at the bottom a channel for the OTA and under it the
  OTA, as wide as the stage.

    make layout CORE=stage3     # draw all three, kit DRC of the array and of the whole stage (one thread), the whole stage's LVS and C-only extraction, picture

The target writes the GDS, runs the kit's `run_drc.py --mp=1 --density_thr=1 --no_density` into
`build/layout/drc_stage3/` (top hacstep_array3) and `build/layout/drc_stage3_core/` (top
hacstep_stage3), then `signoff extract signoff/stage3.toml` (the whole stage, flat) into
`build/extracted/hacstep_stage3.spice`, and the picture `docs/layout_stage3.png` (the whole drawn
stage). `--density_thr=1` is what makes the kit's deck run on one thread: `--mp` only splits the
deck, and without it the main and maximal decks use every core ("Klayout will use 8 thread(s)" in
their logs). Last it prints, from that extraction, each series chain's inner-net couplings and the
summing nodes' couplings to the outputs (`STAGE3_EXTRACTED=... python3 layout/stage3.py`).

**Why `--no_density`.** The kit's density rules (global Activ, GatPoly, Metal1-5 and TopMetal1-2
densities, AFil / MFil over any 800 x 800 um area: `density.drc`) judge a whole chip with its fill.
A 165 x 242 um core cannot meet them alone, and its fill is added at chip level: the density deck
alone on the core (`run_drc.py ... --density_only`, 3 s) flags only the global minimum densities
(AFil.g, GFil.g, M1.j to M5.j, TM1.c, TM2.c), nothing else (no maximum, no slit rule). The core keeps
that fill off what it must not touch: the kit's NoMetFiller layer (160/0), which the kit's fill
scripts (`sg13g2_filler_Metal.lym`, `sg13g2_filler_TopMetal.lym`) honour on Metal1 to TopMetal2
alike, covers the whole array, the summing-node lanes and pads and their switches, and the OTA's
input lines, guards, bottom channel and input-pair row. Not the per-layer no-fill datatype (8/23 ..
134/23): Magic reads those as metal obstructions, and with them its extraction lost nearly every
coupling (each series inner net 0.06 fF in all, Cf3 485 fF against 504): tried, not kept.

![stage 3 as drawn](../layout_stage3.png)

## Seventh cut: the CMFB's cmfb net alike to both outputs (issue 12; 2026-12-24)
The switched-capacitor CMFB holds the output CM at cmfb - vbcm; a cmfb coupling to outn larger than
to outp turns a differential output into a CM error of its sign. The sixth cut's extraction had
cmfb-outp 2.360 and cmfb-outn 4.806 fF (powerup bench on it: stage 3's CM split by 7-9 mV between
the two signs). Found by splitting cmfb into labelled pieces on a scratch copy of the script (the
CMFB cell with its drop, the channel line with the OTA, the cap line with the caps' top plates)
and reading Magic's extraction of each piece. Where the difference was, and what was done:
- **cmfb's drop to the OTA channel** (Metal3) stood 0.45 um beside outn's drop for 15 um (about
  1.1 fF of the 2.4). It now leaves cmfb's track past the CMFB's right end and drops 6.2 um right of
  outn's (X_DROP cmfb 24.3; outp's drop 8.5 um away).
- **The caps' Metal4 lines**: outn's line ran up to Csb (the second cap), outp's to Csa only, so outn
  ran 12.4 um further beside cmfb's and rb2's lines (and cmfb's second tongue sat over outn's line
  alone). outp's line now goes up as far as outn's (its Via4 still at Csa): ra2-outp 13.58 against
  rb2-outn 13.46 fF (were 10.89 / 12.75).
- **The CMFB's switches**: the cmfb-side switches of side b stood between side a's and the outputs'
  (cmfb's strips 2.3 um from outn's TG, far from outp's). Side b now mirrors side a about the two cmfb
  switches (ra1/vcm, ra1/outp, ra2/vbcm, ra2/cmfb | rb2/cmfb, rb2/vbcm, rb1/outn, rb1/vcm), the ntap
  beside ra2's switches; vbcm-outp / -outn 0.168 / 0.149 fF (were 0.034 / 0.169).
- **The channel**: what was left after these, 0.134 fF more to outn (on the pieces, with the drop at 24.6 um then: the CMFB cell
  0.024, the channel line with the OTA's risers 0.030, the cap line and caps 0.010, the drop itself
  0.072, outp 0.022 / outn 0.094 fF, whose cause was not found), is taken up by cmfb's Metal2 line
  0.3 um above the middle of the outp-outn gap (0.05 um moved it by 0.018 fF; 0.3 um: 0.027 left).
  A trim by measurement, not a symmetry: it holds for this extraction.
The script prints the CMFB nets' couplings to outp / outn after `make layout`'s extraction:

| what | figure | command, time (UTC, 2026-12-24) |
|---|---|---|
| cmfb to outp / outn | 2.101 / 2.128 fF (difference 0.027; limit 0.1; was 2.360 / 4.806) | `make layout`, 09:15-09:16 |
| vbcm to outp / outn | 0.168 / 0.149 fF (was 0.034 / 0.169) | same |
| cmfb-side plates ra2, rb2 to outp / outn | ra2 13.582 / 0.430, rb2 0.333 / 13.464 fF (were 10.887 / 0.766, 0.334 / 12.747) | same |
| output-side plates ra1, rb1 to outp / outn | ra1 16.150 / 0.438, rb1 0.618 / 14.458 fF (driven nodes at every phase) | same |
| both GDS, DRC | clean; whole stage 39,889 um2 (unchanged), LU.b nothing beyond 15 um | same |
| chains, summing nodes | unchanged: qa / qb 0.041 / 0.036 fF outside the T; sn-outp 0.044, sp-outn 0.005 fF | same |
| LVS, whole stage | matched | `signoff run signoff/stage3.toml --only lvs --out build/c3/lvs`, 09:17 |
| stage-3 bench on the extraction, tt / ss_cold / ff_hot | 31 steps 0.076-0.147 / 0.080-0.146 / 0.072-0.149 % (row 0-0.19 %); mean 0.1362 / 0.1350 / 0.1376 %; g_l0 -0.179 / -0.150 / -0.200 %, g_l96 -0.183 / -0.151 / -0.204 %; drc, lvs, pex, lock, area pass; SIGNOFF FAIL only on the stale pending row ('nothing fails under the pending row stage3:spec:stage3_trim_lsb') | `signoff run signoff/stage3.toml -j 2 --out build/so4`, 09:18-09:39 (1,263 s of benches) |
| whole PGA powered up, ff_hot (main's bias and powerup files, this script; code 511) | stage 3's output CM 591.734 / 591.945 mV (odd / even cycle: the two signs), CM - vcm -8.160 mV; cm_off_mv 8.055 / 8.266 (budget 10; the sixth cut's stage 3: -12.35 / -3.81 mV a sign); code 0: 591.918 / 592.201 mV; supply within 0.053 %, gain 0.0001 %, CM 0.003 mV of steady, kick 0.001-0.074 mV | `signoff sim signoff/hacstep.toml powerup --corner ff_hot -j 1 --out build/pu_ff_hot` in a scratch worktree of main with this layout/stage3.py (`make rtl build/layout/stage3.gds` there), 09:28-09:36 |

## Sixth cut: trim bit 0 as a T, and the script cut (issue 12, DR-21 and finding 5; 2026-12-24)
- **Bit 0 without a four-deep chain (DR-21)**: a capacitive T in place of the series quad, on the
  quad's four places in trim row B (3 / 30): Ct from the summing node to a node qa (qb), Ct from qa
  to the bit's outer plate xa0 (xb0), and two Ct from qa to vss. Weight Ct * Ct / (4 Ct) = Ct / 4
  as before; a parasitic Cp from qa to vss scales it by about 1 - Cp / (4 Ct) only (the quad
  multiplied each of its three inner nets' parasitics). The shunt caps' top plates are on qa's
  TopMetal1 (carried on from the pair's link over them), their Metal5 bridged to the ring as the
  fillers'. qa / qb couple 0.041 / 0.036 fF to anything outside the T (xa2 0.028; to the other side
  0); to their own ends sp 0.349, xa0 0.511, vss 2.291 fF (the shunt's fringe: it only scales the
  bit). By charge on the extraction, bit 0 is now 1.22 / 1.17 LSB (side p / n; the quad's 0.98 /
  0.94): 0.62 fF through the T with its sp and xa0 couplings, and 0.14 fF of direct sp-xa0
  coupling (xa0's track under the sp strip), which the quad had too. cells/hacstep_array3.sp (its
  header's dummy and trim-row comments now as drawn, and its dummy instances as drawn: 186 Cu3,
  34 Ct), the layout, benches/pgadeck.py's INNER3 (qa qb in place of qa1..qa3, qb1..qb3).
- **Script**: one row generator, `island()`, draws the switch cells' devices (one multi-finger
  PCell a device) and the OTA's islands (one PCell a finger, interdigitated) alike: PCells,
  source/drain strips to their tracks, gate poly pads and contacts; one `tie()` for their taps, one
  `psd()` for pSD over runs of PMOS between ntaps; the switch cells' same-net joins from the strips
  as drawn (the precomputed `geom()` removed); one layer table and one box/label pair for the three
  cells; via stacks as lists (`sq()`); the caps' top-plate tongue one function (CMFB caps, Miller
  caps); the array's units keyed by their centres from the start; the OTA's leftover 'x|y' net swap
  and the CMFB caps' duplicate order list removed. Each step left the GDS (every layer, and every
  label) identical by XOR against the T's GDS. layout/stage3.py: 1,539 lines before the issue,
  1,697 after the fifth cut, 1,709 with the T, **1,601 now** (1,263 code lines, 1,237 before the
  issue; the repairs added the tap ring, rails, no-fill, dummy rows, the LU.b check and the
  extraction report).

| what | figure | command, time (UTC, 2026-12-24) |
|---|---|---|
| both GDS, DRC | clean (kit deck, no density, one thread); whole stage 39,889 um2, array 18,352 um2, LU.b: nothing beyond 15 um (all unchanged) | `make layout`, 08:01-08:02 (the T) and 08:22-08:23 (the cut script: GDS identical) |
| LVS, whole stage | matched, with the T and with the netlist's dummies as drawn | `signoff run signoff/stage3.toml -j 2 --out build/so3` (08:02) and `signoff run signoff/stage3.toml --only lvs --out build/c2/lvs` (08:23) |
| bit 0's T node, coupling outside the T | qa 0.041, qb 0.036 fF (plan: at most 0.1; the quad's qa1-3 / qb1-3 0.64-0.70); to its ends sp 0.349, xa0 0.511, vss 2.291 | `make layout` (printed from the extraction), 08:02 and 08:23 |
| other chains | Cf's quads 0.86-0.93 fF, bit 1's pairs 0.50 fF outside (unchanged) | same |
| trim bits by charge on the extraction | side p 1.22, 2.33, 4.38, 8.71, 17.20 LSB; side n 1.17, 2.33, 4.34, 8.70, 17.17; steps 0.069-0.153 % (before 0.097-0.174) | charge on the extracted array (a scratch script, not committed), 08:02 |
| stage-3 bench on the extraction, tt / ss_cold / ff_hot | 31 steps 0.077-0.147 / 0.080-0.145 / 0.074-0.150 % (before 0.104-0.175 / 0.106-0.171 / 0.103-0.180; row 0-0.19 %); mean 0.1362 / 0.1350 / 0.1376 % (before 0.1353 / 0.1341 / 0.1366); g_l0 -0.180 / -0.151 / -0.200 %, g_l96 -0.184 / -0.152 / -0.206 %; spec: area and both rows met at three corners, the run ends SIGNOFF FAIL only on the stale pending row ('nothing fails under the pending row stage3:spec:stage3_trim_lsb') | `signoff run signoff/stage3.toml -j 2 --out build/so3`, 08:02-08:22 (1,029 s of benches) |
| whole PGA on the new extraction (the T's nodes reached as INNER3 qa, qb), settle, tt | settling 0.0130 % (of the 1.0 V full-scale output step, as everywhere here), memory 0.0004 %, hold 1.08 ns (fifth cut 0.0131 / 0.0003 / 1.08) | `signoff sim signoff/hacstep.toml settle --corner tt -j 1 --out build/settle_tt2`, 08:23-08:29 |

## Fifth cut: the design review's repairs (issue 12, findings 5 and 6; 2026-12-24)
Branch i12-layout, layout/stage3.py 1,539 lines before, 1,697 after (more drawn: rows, ring, rails, reports; nothing searched).

- **Trim rows mirrored** (point mirror, row r to 33 - r, column c to 26 - c): side p's trim rows at
  1 (A: bits 4, 3, Cf3's quad), 2 (C: bit 1's pair), 3 (B: bits 4, 3, 2, bit 0's quad); side n's at
  32, 31, 30. Each side's chains lie beside its own rows and the dummy rows; nothing of side n's
  trim faces sp and no chain faces another chain (before: cqp2-qa1 0.54 fF, qb1-sp 0.23 fF).
- **Chains**: 4.7 um pitch (the TopMetal1 link 3.2 um long, was 4.8), fillers 3 um clear of any
  chain in its row or the rows beside, 1.5 um more between the chain rows and their neighbours.
- **Dummy rows** 4 and 29 (Cu3, every column): every edge unit of the block has a unit-size dummy.
- **No metal fill** over the array, the summing-node lanes and the OTA's inputs (NoMetFiller, above).
- **Supply rails** by the kit's current densities (SG13G2 process specification, section 2.15, at
  105 C and so above what 85 C allows: Metal2-Metal5 2 mA/um for w > 0.3 um, 0.6 mA for 0.2-0.3 um;
  Via1-Via4 0.4 mA each; TopMetal1 15 mA/um): the OTA draws about 0.57 mA. The ports vdd and vss are
  the OTA channel's 0.8 um Metal4 rails (1.6 mA) run out to the stage's left edge; from each rail
  two 0.8 um Metal3 drops with a 2 x 2 Via3 array at the rail reach two 0.8 um Metal4 OTA pins
  (Via3 and Via2 in pairs at each end); in the OTA, C1's two vdd tracks (row 1's and row 2's) and
  C2's two vss tracks are one 0.72 um Metal2 bar each (1.4 mA). The phase buffers (fixed part) take
  their rails straight from the channel's by two Metal3 drops a rail (two vias a level; their mean
  current is about 20 uA: 3.4 pF switched at 5 MHz and 1.2 V).
- **Substrate ties**: a tap ring around the OTA (Activ + pSD band with a contact row and Metal1,
  0.6 um wide, along its bottom, its top and both guards, tied to the bottom and C2 vss tracks and
  to the guards) and a ptap in the middle of row 3. LU.b as written (any portion of N+ Activ within
  20 um of a tie): the kit's deck only flags an Activ polygon that no sized tie touches, so the
  script checks it itself: no N+ Activ of the stage farther than 15 um from a tie (before: 20 um2 of
  the OTA's middle NMOS beyond 20 um).
- **Summing node to output**: the OTA's bottom channel is inn, vss, inp, vss (was inn, vss, inp: inp
  the top track, 0.84 um nearer the Miller caps than inn, coupled 0.094 fF to outp's cap plate in the
  OTA alone). Now the OTA alone has inp-outp = inn-outn = 0; the stage sn-outp 0.044, sp-outn 0.005 fF.
- **Script**: the switch cells' devices at written coordinates (the stepping placer and its clash
  search removed); the stage's joins, cap lines, exits and channel drops at written x (tables X_JOIN,
  X_CAP, X_EXIT, X_EXIT_FIX, X_DROP; the free-x search find_x with its Metal3/Metal4 bookkeeping
  removed); J1's join order written out (the search over 5,040 orders removed); the OTA's risers
  and pins at the middle of their ranges or at a written x (its free-track search removed); no
  reused globals (Y_TRIM, the OTA rows' y_t, the array centre CX0/CY0, centroid()); the OTA's
  channel tracks as data ({"b": .., "a": ..} parts in place of the "x|y" / "m/s" strings); a part a
  function (draw_array, draw_stage, draw_ota, place_ota, picture; each returns what the next take,
  the switch cells a small library of functions above them). Each step left
  the GDS identical by XOR but the switch cells' (three more same-net Metal1 joins in hacstep_fix3).
- **The stage-3 bench** (benches/stage3.sp) biases the drawn stage from the bench: ideal currents
  into bench diodes that are the bias cell's own reference devices (vbn 10 uA into xMn0 with its
  rppd, vbp 10 uA out of the wide-swing PMOS diode, vbpc 5, vbnc 5, vbcm 10), so that no undrawn cell
  runs beside the stage. It sweeps the trim at L = 0 (input held, one cycle a code, t = 0..31) and
  prints the 31 steps of Cf3 (trim_step_pct) and their mean (trim_lsb_pct); signoff/stage3.toml has
  the row stage3_trim_step (each step from 0 to 0.19 %, 1.5 LSB).

| what | figure | command, time (UTC, 2026-12-24) |
|---|---|---|
| whole stage | 165.0 x 241.8 um = 39,889 um2 (budget 40,000; fourth cut 37,861: the dummy rows +1,155; the chain rows' six 1.5 um gaps in place of five p-n gaps +250; the OTA 3.8 um taller +630: the ring's bands, the bottom channel's vss track, the rails' spacing) | `make build/layout/stage3.gds`, 07:38 |
| array alone | 132.3 x 138.7 um = 18,352 um2 (fourth cut 132.3 x 130.2); 34 unit groups, worst centroid 0.47 um off the centre (bbn), as before | same (printed) |
| OTA | 165.0 x 50.7 um (was 46.9: the ring's bands and the bottom channel's vss track) | same |
| DRC, both GDS | clean (kit deck, no density, one thread) | `build/c/drc.sh` (run_drc.py as `make layout`), 07:25 |
| density deck alone, whole stage | only AFil.g, GFil.g, M1.j-M5.j, TM1.c, TM2.c (global minima) | `run_drc.py --path=build/layout/stage3_core.gds --topcell=hacstep_stage3 --density_only --mp=1 --density_thr=1`, 07:37 (3 s) |
| LVS, whole stage | matched (signoff lvs PASS) | `signoff run signoff/stage3.toml -j 2 --out build/so2`, 07:39 |
| LU.b as written | no N+ Activ farther than 15 um from a tie (fourth cut: 20.1 um2 of the OTA's middle NMOS beyond 20 um) | printed by the script, 07:38 |
| series chains, coupling outside the chain (plan: at most 0.1 fF) | NOT MET: bit 0 (qa1-3, qb1-3) 0.64-0.70 fF, of it 0.63-0.70 to vss; bit 1 (pa1, pb1) 0.50 (vss 0.35, xa4 0.11); Cf's quads 0.86-0.93 (vss). Fourth cut: 0.94-1.55 fF, with qb1-qb3 0.23-0.30 to sp, cqp2/3-qa1/2 0.54 | `STAGE3_EXTRACTED=build/extracted/hacstep_stage3.spice python3 layout/stage3.py`, 07:39 |
| summing nodes to outputs | sn-outp 0.044, sp-outn 0.005 fF (equal within 0.039; was 0.23 / 0.005); sp-outp 0.005, sn-outn 0.020 | same |
| sp, sn wiring | 200.9 / 189.2 fF (fourth cut 192.9 / 188.2) | same extraction |
| trim bits by charge on the extraction (LSB = 0.125 % of Cf3 at t = 16) | side p 0.98, 2.33, 4.40, 8.71, 17.20; side n 0.94, 2.33, 4.35, 8.70, 17.17; steps 0.097-0.174 % | charge on the extracted array (build/c/weights.py, not committed), 07:25 |
| stage-3 bench on the extraction, tt / ss_cold / ff_hot | trim steps 0.1041-0.1750 / 0.1065-0.1709 / 0.1026-0.1797 % (row 0-0.19 %, 1.5 LSB); mean LSB 0.1353 / 0.1341 / 0.1366 %; g_l0 -0.180 / -0.151 / -0.200 %, g_l96 -0.185 / -0.152 / -0.206 %; output CM 0.605 / 0.615 / 0.596 V; SIGNOFF PASS (drc, lvs, pex, lock, spec: area and both rows at three corners) with signoff/pending's row stage3:spec:stage3_trim_lsb taken out for the run (with it: SIGNOFF FAIL, 'nothing fails under the pending row: remove the row', build/so1) | `signoff run signoff/stage3.toml -j 2 --out build/so2`, 07:39-07:58 (1,150 s of benches) |
| same, fourth cut's layout on this bench, tt | steps 0.060-0.272 % (bit 0 at 0.48 LSB: its quad coupled to Cf's quad and sp), 7 of 31 outside | `signoff sim signoff/stage3.toml stage3 --corner tt -j 1 --out build/s3_tt0`, 06:55-07:08 |
| whole PGA on the new extraction, settle, tt | settling 0.0131 %, memory 0.0003 %, hold 1.08 ns | `signoff sim signoff/hacstep.toml settle --corner tt -j 1 --out build/settle_tt`, 07:28-07:35 |

## Hierarchy (design review DR-11)
One subcircuit is one cell: `hacstep_array3` holds every capacitor of both sides (Cf3, base,
binary, thermometer and trim units) and its dummies, with one port a group and side plus sp, sn,
cfp, cfn, the trim bits' outer plates xa0..xa4 / xb0..xb4 and vss. The repeated subcircuit of the
stage is `hacstep_grp` (a group's driver and the two TGs of each side, `cells/hacstep_switch.sp`),
one instance a unit group (3 binary, 12 thermometer) and a trim bit (5). Every unit is its own
cmim instance (its own mismatch draw, no `m`); groups of eight are `hacstep_a3u8` (eight separate
instances). The series caps of the trim (bit 0's T, bit 1 pair) and Cf3's quad are written at
the array level with named inner nets, the same names as the layout's labels:

| inner nets | what |
|---|---|
| cqp1 cqp2 cqp3, cqn1 cqn2 cqn3 | Cf3's quad of Ct, side p / n |
| qa, qb | trim bit 0 (a T: Ct to the summing node, Ct to xa0 / xb0, 2 Ct to vss), side p (a) / n (b) |
| pa1, pb1 | trim bit 1 (pair) |

A bench reaches them as `v(xdut.xarr.cqp1)` on benches/stage3.sp, `v(xdut.xs3.xarr.cqp1)` in a
whole-PGA deck, in the schematic and in the extraction alike. They have no DC path: every deck needs the project's global shunt
(`.option rshunt=1e12`, DR-9), as benches/stage3.sp has.

## Floorplan of the array (layout/stage3.py, first part)
- Cells on a 3.4 um (columns) x 3.5 um (rows) grid, 27 x 34 cells, with 1.5 um more wherever a p
  row meets an n row and on both sides of the chain rows (2-3, 30-31). Cu3 = 1.775 um square,
  Ct = 1.205 um square; 12 Ct places a trim row.
- Each row holds one side. Its top plates (TopMetal1) are one strip over the row; it leaves through
  TopVia2 to a TopMetal2 bus over the ring, sp on the left, sn on the right. A summing node's strip
  runs over its own plates and over its row's bottom-plate tracks (Metal2 / Metal3 under the row,
  below the Metal5 plates: every row's plate tracks run under its sp / sn strip; the third cut's
  text said "never over a bottom-plate line", which was wrong), over the grounded ring, and never
  over a clock line or the other side's strip.
- Bottom plates (Metal5) drop through Via4 + Via3 (+ Via2) to tracks under their row, on Metal3
  and Metal2 by turns (up to seven, one per group present), which run out under the ring to one
  Metal4 bus a net (0.9 um pitch; p nets on the left, n nets on the right). The buses end 4 um
  below the array as its ports. In a row the base's and Cf's free places are one run each, and
  their tracks are never side by side: in ps the base plates follow the input while Cf's sit at
  vcm, and alternating them had coupled the two by 122 fF a side, all of it stage 2's load.
- Ring: every cell of columns 0 and 26 and rows 0 and 33 is a Cu3 dummy; the ring's Metal5 and
  TopMetal1 are each one loop, shorted by TopVia1 and tied to the substrate by two ptap1 under the
  corners (vss). The 9 spares a side (row ends) and the trim rows' fillers join the ring.
- Dummy rows 4 and 29 (issue 12): a Cu3 dummy at every column, so that every edge unit of the block
  has a unit-size dummy beside it (before, rows 4 and 27 faced trim rows: 8 units of t10p and t11p
  and 16 each of side p's base and Cf were edge units); their plates are one Metal5 and one
  TopMetal1 band each, into the ring.
- Unit rows 5..28 hold the Cu3 units in side runs p3 n6 p6 n6 p3. Every group is point-symmetric
  about the array's centre, on its own side (a unit at column c, block row i has its partner at
  26 - c, 23 - i): common centroid for every group, Cf3 and base included. Thermometer groups take
  four places in a row and four in its mirror; b0, b1, b2 sit in each side's rows nearest the
  centre (rows 12-13 for p, 9 and 16 for n); b0's partner place is Cf3's 93rd unit and one spare's
  partner place the base's 95th.
- Trim rows (issue 12): side p's at 1 (A: bits 4, 3 and Cf3's quad), 2 (C: bit 1's pair) and 3 (B:
  bits 4, 3, 2 and bit 0's T: a pair sp-qa-xa0 and two shunt caps qa-vss on the quad's places); side n's are their point mirror at 32, 31, 30 (row r to 33 - r,
  column c to 26 - c), so each side's chains lie beside its own rows and the dummy rows only (before,
  side n's bit-0/1 chains sat beside sp strips). In each the parallel bits come first (on the
  strip), then the series head and its chain at 4.7 um pitch (was 7.1: the link's TopMetal1 is 3.2
  um long, was 4.8), then fillers, 3 um clear of any chain in the row or the rows beside. A link is
  cap k's Metal5 out to a TopVia1 1.75 um before cap k + 1 and TopMetal1 over cap k + 1's top plate.
- Why these runs: with p and n rows alternating (p n n p), the TopMetal1 strips' edges coupled sp to
  sn by 75 fF; runs p3 n6 p6 n6 p3 keep both sides' centroids at the centre with 27 fF, and the
  1.5 um more at each p-n boundary brings it to 16 fF. The script prints each group's centroid:
  34 unit groups, the worst 0.47 um from the centre (bbn, its 95th unit); the single b0 units sit
  1.75 um (p) and 13.75 um (n) from it.

## The switch part and the CMFB, compacted (layout/stage3.py, second part; 2026-12-23 07:45-08:20 UTC)
Third cut (branch stage3-compact): the same devices as the second cut (cells/hacstep_stage3.sp,
cells/hacstep_switch.sp, cells/hacstep_cmfb.sp, no value changed), drawn in 165.0 x 182.6 um =
30,127 um2 instead of 165.0 x 234.9 um = 38,752 um2, with a strip for the OTA reserved under it.

    x (um)  -36.6                                                                             128.4
    y 126.2 |      [array hacstep_array3, its Metal4 buses beside it]   [CMFB caps, one column] |
    y -0.4  | [nsw3p]                                                              [nsw3n]      |
    y -1..-3| sp on TopMetal2 out to the edge   (Metal2 lines vss psebuf vcmi vdd)   sn likewise |
    y -4    | row A: b0 b1 b2 t0..t4 (8 groups)       \   Metal5 over rows A and B: a line a   |
            | row B: t5..t11 (7 groups)                >  bottom-plate net and a unit enable    |
            | row C: r0..r4 | J1 | hacstep_fix3 | hacstep_cmfb3s                                |
    y -47.4 | the OTA's channel: 11 tracks                                                      |
    y -56.4 |== hacstep_ota, 165 x 46.9 um (fourth cut; the strip was reserved 57 um tall) =====|
    y-103.4   (the sp lane and pad down the left edge, sn down the right, over a vss shield, on
              into the OTA's inn / inp TopMetal2 pins)

- **One cell style, stacked** (`switch_cell(..., stack=True)`): a row of NMOS below, a row of PMOS
  above, one channel of Metal2 tracks (0.42 um pitch) between them, as before; but each row has
  its own x order and the PMOS stand over the NMOS. A device takes the first x of its row (0.35 um
  after the previous one) where none of its strips (Metal1) and gate lines (Metal3) meets one of
  another net from the other row: an NMOS strip ends at its track and a PMOS strip starts at its
  own, so they may pass each other only where the PMOS net's track is two or more above the NMOS
  net's. Same-net neighbours (a TG's halves) are joined at their track by one Metal1 / Metal3
  shape and one via. The track orders make the pairs stand one over the other: a NAND's two
  halves, an inverter's, a TG's NMOS under its PMOS (gi two tracks or more under gib, gv under gvb).
  The device lists are still written by hand, one line a transistor, with the schematic's sizes.
- **hacstep_grp, one cell a size** (`_w03`, `_w04`, `_w05`, `_w075`, `_w15`): 15.38 x 11.85 um
  (was 31.7 x 11.8), the same 16 tracks (vss ma mb en ph othb gi gv ip bp vcm bn in gib gvb vdd:
  vcm between side p's lines and side n's), the shared ones edge to edge so that a row abuts into
  common lines; bp, bn and en leave upwards on Metal4 anywhere along their tracks (which now run the
  cell's width), clear of its gate lines.
- **Rows**: A = b0 b1 b2 t0..t4, B = t5..t11 (unit groups: ip/in = inp/inn, ph = ps, othb = pab),
  joined at their left end by Metal3 lines (vss inp vcm inn vdd ps pab: vcm between inp and inn);
  C = the five trim groups (ip/in = outp/outn, ph = pabuf, othb = psb), then the fixed part and
  the CMFB's switches. The trim row takes outp outn pabuf psb vcm vss vdd from the fixed part through
  seven short Metal3 joins between them (J1, in an order with vcm between outp and outn); the unit
  rows take inp, ps, pab, inn from it through four Metal4 joins at row B's right end (the inputs
  apart, two clocks between).
- **Fixed part, one cell** (`hacstep_fix3`, 49.2 x 18.5 um, was 90.9 x 21.8): stacked the same way;
  20 tracks, clocks at the bottom, then vss, the plates under the lines they are switched to
  (cfp bbp outp inp vcm inn outn bbn cfn: vcm between the sides), psebuf psb pab vdd. psebuf runs on
  to the cell's right edge and rises on Metal4 to the summing-node switches' lines under the array.
- **CMFB** (`hacstep_cmfb3s`, 18.9 x 18.5 um with 5 um free at its right end): stacked, abutted to
  the fixed part on its tracks (vss ps pa pse vcm outp outn vdd), its own nets on the y of
  fixed-part nets that stop short of its edge (pbc pac ra2 ra1 rb1 rb2 vbcm cmfb). Its five caps
  (cmim, one instance each) stand in one column beside the array on the right, over their own
  Metal4 lines, which rise from the cell's free right end (order vss ra1 outp ra2 cmfb rb2 outn rb1:
  cmfb between the two cmfb-side plates, each output between its own refresh plates). A bottom
  plate takes a Via4 from its line; a top plate reaches a Metal5 island under its cap through a
  TopVia1, the island a Via4 from its line.
- **Metal5 over rows A and B**, 0.42 um pitch from just under the array's bus feet: row A's eight
  enables, an empty place, the 44 bottom-plate nets in the order of their buses, an empty place,
  row B's seven enables; the trim enables over row C. A bottom-plate net leaves its array bus at
  the foot on Metal4 down to its line, runs along it and drops on Metal4 to its cell's bp/bn track;
  an enable rises on Metal4 to its line and runs along it to the stage's left edge (a Metal4 stub
  under the shield is the port). Each Metal4 drop keeps 0.44 um from every other Metal4 and clears
  the cell's gate lines; the drops of row A's first two cells fall between the p buses' feet.
- **sp and sn**: each leaves its array bus at the foot on TopMetal2 (2 um), runs out to the stage's
  edge under the array's lower edge, and down the edge (a 2 um lane 0.3 um inside it) to the
  reserved strip's top corner, where it ends in a 2.5 x 2.5 um TopMetal2 pad labelled sp / sn. All
  of it runs over a Metal5 shield tied to vss (3 um wide down the edge), so that the ports and
  lines that pass under it at the edges see vss, not the summing node.
- **Summing-node switches** (`hacstep_nsw3p/n`, unchanged cells) stand beside the array, just above
  those TopMetal2 runs; sp / sn rises to each through one stack as before (psebuf, the switch's own
  gate line, two tracks from it: 0.23 fF). Their vss, psebuf, vcmi and vdd drop on Metal3 to four
  Metal2 lines under the array's lower edge (under the shield where sp / sn cross), which the rows'
  rail lines and the fixed part's psebuf reach.
- **The OTA's channel** under row C, Metal4 tracks from the left shield to the right one
  (x -33.3..125.1): psb, psbuf (clocks at the top, beside row C), vdd, outp, outn (1.2 um apart),
  vss, then the bias ports vbp vbpc vbnc vbn away from every clock; cmfb on Metal2 under the middle
  of the outp-outn gap (alike to both). psbuf and psb drop to it on Metal3 from the fixed part,
  outp cmfb outn from the CMFB's free end, vss and vdd from the rows' rail lines.
- **Ports**: at the left edge the enables (Metal4), vss vdd vcm inp inn (Metal4) and vcmi (Metal2);
  at the right edge ps pa pse vbcm and pae (Metal2; pae reaches nothing inside, as in the
  schematic); vbp vbpc vbnc vbn on their channel tracks; sp / sn on their pads. Nothing crosses
  the reserved strip. Coordinates: `make layout` prints them (and the strip's corners).

## The OTA (layout/stage3.py, third part; 2026-12-23 07:45-08:40 UTC)
`hacstep_ota` as committed (cells/hacstep_ota.sp, s = 1, unchanged: no value or form changed for the
layout), 33 devices, one cell drawn at the stage's width (165.0 x 46.9 um; its devices and wiring
span 150.8 um, the side rails take the rest so that its input pins lie under the summing-node
lanes). Side b (inn, o1b, outn) on the left, side a on the right, mirror-symmetric about the cell's
axis but for the centre devices.

    x (um) 0   3    11.7                           53.9 55.0                 110.0 111.1             153.3  165
    y 46.9 |inn |    [ Ccb 41 um square, plate outn ]     [pins: outn .. outp]      [ Cca, plate outp ]    inp|
           |    |    under it: Rfx Rsa Rsb | Rzb |       row 4 fold sinks, G4 vbn   under it the mirror     |
           |    |    side column: Mtb (row 1),           C2 (15 tracks)             image: Rsb Rsa Rb,      |
           |    |    Mp2b (row 2), M2b (row 3)           row 3, G23 (vbp vbpc)      Rza, Mta Mp2a M2a       |
           |    |                                        row 2, C1 (11 tracks)                              |
           |    |                                        row 1 input pair                                   |
    y 0    |====|=== B0: inn, vss, inp along the bottom under a vss Metal3 cover ===========================|
    (inputs at 1.3 um from the edges, the vss guard at 3 um; the middle, 55.0-110.0, holds rows 1-4:
     row 1 the input pair; row 2 Mrb | Mblb Mpcb | Mpx-Mpd | Mpca Mbla; row 3 Mcb Mbb | Mctc Mctl
     Mfx | Mba Mca | Mra; row 4 the sinks)

- **Rows.** Four device rows, one finger a PCell instance (nmos / pmos at ng = 1, the schematic's
  finger width and length), neighbours overlapping on their shared source/drain strip so that a row
  of fingers is one diffusion as in a multi-finger device, and two devices can be interdigitated.
  Row 1: the input pair (PMOS); row 2: the PMOS cascodes, upper sources with the vctl diode, booster
  loads, the reset PMOS; row 3: the NMOS cascodes, boosters, CM control (Mctc Mctl Mfx), the reset
  NMOS; row 4: the fold sinks. The side columns (under the caps) hold per side the tail half (row 1),
  the second-stage load Mp2 (row 2) and the second-stage NMOS M2 (row 3). One NWell over rows 1-2,
  ntap1 and ptap1 at the row ends (LU.a clean).
- **Channels.** Between rows, Metal2 tracks one a net (0.42 um pitch): source/drain strips rise or
  drop on Metal1 to their net's track; each run of gates of one net is one Metal1 bar over its poly
  pads and drops to a track on the gate side. In a channel the lower row's tracks lie below the
  upper row's, so that no two Metal1 strips meet. Nets go from channel to channel on Metal3 risers
  over the devices; the pins rise on Metal4 to the top edge.
- **Matching.** Input pair: one diffusion of 34 fingers (8 um, L 0.3), drains between tail strips,
  fully interdigitated B A B A ... A (each device one end finger, so no dummies: both row ends see
  the same), centroids 0.04 um apart. Fold sinks (17 + 17 fingers, L 1): no net shared, so islands
  A2 B5 A8 B10 A7 B2 (each device one end island), centroids 0.03 um apart. Their degeneration
  resistors (rppd 17 x 37 um) as two parallel 8.5 um strips each, A B | B A across the axis under
  the two caps (centroids on the axis; the LVS merges the strips, w add). Upper sources and the vctl
  diode on one vdd diffusion in two-finger units A B B D A A B: all three centroids on the diode's.
  Cascodes (NMOS, PMOS), boosters, booster loads, Mp2, M2, Rz and Cc: mirror pairs about the axis.
  `make layout` prints the centroids.
- **Inputs and outputs.** inn and inp come in as TopMetal2 pins at the top corners (2 um wide, under
  the stage's sp / sn lanes), drop through a stack to Metal3 down the side edges behind a vss guard
  (Metal3, Metal4 and Metal5, 1.7 um further in) and run along the bottom on Metal2 (vss between them, a vss
  Metal3 cover over them) to the pair's gate bars: every output, bias and clock line is above the
  pair, under the caps or beside them. Each output is its own cap's bottom plate (Metal5) and leaves
  on Metal4 under it; Rz's far end (za / zb) reaches the top plate through a TopMetal1 tongue out of
  the cap's lower edge.
- **Balance.** The reset TG's PMOS sits at the middle's left end and its NMOS at the right end, so
  that o1a's and o1b's lines are alike (o1a next to ta and vctl, o1b next to vctl and tb).
- **Pins** on the top edge (labels on Metal4, each also on Metal3 at the edge; inn / inp on
  TopMetal2): inn (1.3 um from the left end), outn, rsb, vdd, vbp, vbnc, vss, cmfb, vdd, vbpc, vss,
  vbn, rs, outp, inp (1.3 um from the right end).
- **In the stage**: the cell's top edge on the strip's upper edge (y -56.43) and its sides on the
  stage's; its TopMetal2 inputs continue the sp / sn lanes; every other pin rises on Metal3 across
  the channel's lower lines to its own (Via3 onto a Metal4 line, Via2 onto cmfb's Metal2), with
  rs = psbuf and rsb = psb.

## Figures
Fourth cut (the OTA drawn; branch ota-layout):

| what | figure | command, time (UTC, 2026-12-23) |
|---|---|---|
| whole stage with its OTA | 165.0 x 229.5 um = 37,861 um2 bounding box (budget 40,000; the third cut's strip was 57 um, the OTA takes 46.9) | `make layout CORE=stage3`, 08:33-08:34 (44 s with both DRC runs and the whole stage's LVS); again on the final script 08:52-08:53, the same |
| OTA | 165.0 x 46.9 um as drawn (bounding box 164.4 x 46.9 = 7,705 um2); devices and wiring 150.8 x 46.9 um = 7,073 um2 | same (printed); the 150.8 um from the same script without the stage's width, 08:12 |
| DRC | both GDS clean (array; whole stage with the OTA); the OTA alone clean | same; `python3 $PDK_ROOT/.../run_drc.py --path=build/ota/ota.gds --topcell=hacstep_ota --run_dir=build/ota/drc --mp=1 --density_thr=1 --no_density`, 08:39 (14 s) |
| LVS, whole stage | matched uniquely, 583 devices and 247 nets each side (cells/hacstep_stage3.sp with xota) | `signoff extract signoff/stage3.toml --to build/stage3x`, 08:34 (3 s) |
| LVS, OTA alone | matched uniquely, 46 devices after merging (33 in cells/hacstep_ota.sp; the parameterised schematic, w={170u*s} and so on, read as it is) | `signoff extract build/ota/ota.toml --out build/ota/lvs --to build/ota/extracted`, 08:39 |
| centroids | input pair 0.04 um apart, fold sinks 0.03 um, upper sources and vctl diode 0, sink resistors 0 | printed by `make layout` |
| inputs to outputs (whole stage) | sp-outp 0.005 fF (adds to Cf3), sp-outn 0.005, sn-outn 0.02 (adds to Cf3), sn-outp 0.23 fF; the OTA alone: inn-outp, inp-outn 0, inn-outn 0, inp-outp 0.19 | `python3 build/ota/caps.py build/stage3x/hacstep_stage3.spice sp sn outp outn ...`, 08:35; same on build/ota/extracted/hacstep_ota.spice, 08:39 |
| sp, sn wiring | 192.9 / 188.2 fF (third cut without the OTA 151.2 / 147.1): the OTA's input lines 41.8 / 41.1 fF of it (32.0 / 29.6 to vss, 1.5 inn-inp, 2.0 / 2.1 to fb / fa, 1.9 / 2.1 to tail); sp-sn 17.9 fF | same |
| o1a, o1b (first-stage outputs) | 44.8 / 45.6 fF (to ta 12.6 / tb 8.2, fa 6.3 / fb 9.9, outp 4.4 / outn 5.1, o1a-o1b 3.8) | same |
| fa, fb (fold nodes) | 74.2 / 71.8 fF (fa-fb 14.3) | same |
| outp, outn wiring | 179.2 / 186.0 fF in the stage (the OTA's own part 46.8 / 46.4 fF; the rest is the channel and the switch part: outp-vdd 31.8, outn-vss 47.6 as their channel neighbours) | same |
| stage-3 bench, whole stage extracted (OTA included), tt | g_l0 -0.101 %, g_l1 -0.093 %, g_l8 -0.058 %, g_l96 -0.109 %, trim LSB 0.1304 %; output CM 0.605 V in every configuration (third cut, schematic OTA: -0.123, -0.116, -0.081, -0.131 %, 0.1304 %) | `signoff sim signoff/stage3.toml stage3 --corner tt -j 1 --out build/stage3sim`, 08:38-08:41 (3 min 18 s) |
| same, ss_cold / ff_hot | g_l0 -0.072 / -0.114 %, g_l1 -0.065 / -0.105 %, g_l8 -0.034 / -0.061 %, g_l96 -0.077 / -0.123 %, trim LSB 0.1296 / 0.1315 %; output CM 0.616 / 0.594 V | `signoff sim signoff/stage3.toml stage3 --corner ss_cold` (`ff_hot`) `-j 1 --out build/stage3sim_ss_cold` (`_ff_hot`), 08:45-08:49, 08:49-08:52 |
| OTA bench on the extracted OTA alone (benches/ota.sp less its two device probes, build/ota/ota_noprobe.sp), tt / ss_cold / ff_hot | A0 93.2 / 88.4 / 93.4 dB, GBW 111.6 / 164.4 / 87.4 MHz, PM 85.8 / 95.2 / 77.6 deg, CM loop PM 72.3 / 78.8 / 67.1 deg, swing 1.8 / 1.4 / 1.8 V; the schematic OTA at tt: PM 87.0 deg, GBW 111.5 MHz, CM PM 73.0 deg | `signoff sim build/ota/ota_bench.toml ota --corner C -j 1 --out build/ota/sim_ext[_C]`, 08:42-08:45; the schematic's with `--schematic`, 08:03 |

Third cut (the switch part compacted, no OTA):

| what | figure | command, time (UTC, 2026-12-23) |
|---|---|---|
| array alone | 132.3 x 130.2 um, 17,227 um2, unchanged (XOR with the second cut's: 0 shapes) | `make layout CORE=stage3`, 08:16; XOR by build/compact/xor.py |
| whole drawn stage (all but the OTA) | 165.0 x 182.6 um = 30,127 um2 bounding box (second cut 165.0 x 234.9 = 38,752) | `make layout CORE=stage3`, 08:16 (41 s with both DRC runs and the array's LVS) |
| with the reserved strip (165 x 57 um) | 165.0 x 239.6 um = 39,532 um2 (budget 40,000) | same (printed) |
| DRC, both GDS | clean (kit deck with extra rules, no density, one thread) | same (build/layout/drc_stage3*/) |
| LVS, array | matched | same (`signoff extract signoff/stage3.toml`) |
| LVS, drawn part of hacstep_stage3 | matched uniquely, 550 devices and 230 nets each side, against cells/hacstep_stage3.sp without xota (build/compact/stage3_part.sp, with the switch library, the CMFB and the array ahead of it; no port removed) | `signoff extract build/compact/lvs_part.toml --out build/compact/lvs --to build/compact/extracted`, 08:16 (3 s) |
| sp, sn wiring | 151.2 / 147.1 fF (array alone 140.4 / 136.5; second cut 145.0 / 140.6): +7.5 / +7.7 fF to vss (the TopMetal2 lanes over their shield), +1.9 to vcmi and 0.23 to psebuf (the switch, as before), +0.4-0.5 to vdd; sp-sn 16.45 fF as in the array; to every bottom plate within 0.02 fF of the array alone (base 26.6 / 27.2, Cf 26.3 / 26.8, a unit group 2.1-2.5); to the enables 0.02-0.03 fF each (sp), 0.3 in all; to every other clock under 0.02 | `python3 build/compact/caps.py build/compact/extracted/hacstep_stage3.spice`, `python3 build/compact/spdiff.py ... build/extracted/hacstep_array3.spice` |
| cmfb wiring | 60.7 fF (second cut 26.5): 17.5 to vss, 15.0 / 14.3 to the cmfb-side refresh plates rb2 / ra2 (their lines beside it), 4.7 to outn and 2.2 to outp, 2.9 to vdd, 2.4 to vbcm | same |
| outp, outn wiring | 130.5 / 137.9 fF (110 / 116): 23.3 outp-vdd and 31.0 outn-vss (channel neighbours), 14.1 / 15.6 to their own refresh plates ra1 / rb1, 10.7 / 10.8 to inp / inn, outp-outn 8.3 fF (5.7), 3.3 / 3.8 to vcm (35: the second cut's tracks ran beside vcm) | same |
| bottom-plate wiring with the routes | unit-group nets 35 to 105 fF (second cut 33 to 93; array alone 19 to 50), the largest plate-plate couplings along the Metal5 lines 34 fF (t5n-t6n, t6n-t7n); base 216 / 191 (211 / 216), Cf 213 / 189 (203 / 204), trim plates 24 to 75 fF (26 to 62), xa4-et_4 5.1 fF | same |

Third cut on the stage-3 bench (benches/stage3.sp with hacstep_stage3 taken from the flat extraction
build/compact/extracted/hacstep_stage3.spice, sp sn cmfb psbuf psb made ports, and the schematic OTA
of cells/hacstep_ota.sp as committed, md5 15b2460b, beside it: build/compact/sim/stage3_drawn.sp),
`signoff sim build/compact/sim/stage3_drawn.toml stage3 --corner tt -j 1 --out build/compact/sim/tt`,
08:27-08:30 UTC: g_l0 -0.123 %, g_l1 -0.116 %, g_l8 -0.081 %, g_l96 -0.131 %, trim LSB 0.1304 %,
output CM 0.605 V in every configuration (second cut, same bench and OTA: -0.135, -0.125, -0.121,
-0.098 %, 0.1301 %). One corner only; stage 2's load from the routes is not on this bench.

The first cut's figures for the array alone (its extracted caps, stage 2's load, the stage-3
bench with the extracted array), measured 04:16-04:25 UTC and still valid for that cell:

| what | figure | command |
|---|---|---|
| sp, sn wiring (array) | 140 / 136 fF total, 35 / 31 fF to vss, 16 fF sp-sn | build/layout/ARRAY_CAPS.txt |
| unit parasitic | 0.26-0.35 fF a Cu3 unit from its bottom plate to its summing node, outside the cmim model | same |
| stage 2's load, a side (ps) | base only 0.655 pF (units alone 0.476), all groups 1.31 pF (0.992) | AC on the extraction, build/layout/dev/load_*.sp |
| stage 3, array extracted, tt / ss_cold / ff_hot | g_l0 -0.109 / -0.098 / -0.126 %, g_l96 -0.082 / -0.074 / -0.097 %, trim LSB 0.1300 / 0.1291 / 0.1310 % | `signoff sim build/layout/dev/stage3_dev.toml stage3 --corner C` |
| whole PGA, power bench, tt | 1.791 mW (extracted array, rshunt) | `signoff sim build/layout/dev/hacstep_dev.toml power --corner tt` |

Those runs used the hand-written stage of build/layout/dev/ and the OTA as it stood then
(md5 1e2a1ac8).

Second cut, not rerun on the third: stage 3 on benches/stage3.sp with the whole drawn part extracted (everything but the OTA: the
flat extraction build/layout2/extracted/hacstep_stage3.spice with sp sn cmfb psbuf psb made ports,
and the schematic OTA of cells/hacstep_ota.sp, md5 15b2460b, beside it: build/layout2/stage3_drawn.sp),
`signoff sim build/layout2/stage3_ext.toml stage3 --corner tt -j 1 --out build/layout2/sim_tt`,
05:10-05:14 UTC: g_l0 -0.135 %, g_l1 -0.125 %, g_l8 -0.121 %, g_l96 -0.098 %, trim LSB 0.1301 %.
(signoff prints "met on the schematic" there: it sees only schematic cells, the extraction comes
in through the deck.) The all-schematic baseline on the same bench and OTA
(`build/layout2/stage3_sch.toml`, same time) stopped at 2.95 us with "Timestep too small" on
node bin#branch, so the switch part's own share is not separated yet; the OTA was being resized
then. Stage 2's load from the routes (up to about 0.4 pF a side more with every group on) is not
on this bench: it needs a whole-PGA deck with this extraction as stage 3.

## Not done yet
- **Series chains (DR-21)**: bit 0 is now a T (qa / qb outside it 0.041 / 0.036 fF); Cf3's quads
  (cqp1-3, cqn1-3: 0.86-0.93 fF outside, nearly all to vss) and bit 1's pairs (pa1 / pb1: 0.50, vss
  0.35, xa4 / xb4 0.11) still couple more than 0.1 fF outside their chains. An inner net is a Metal5
  plate and a TopMetal1 link; its fringe to the substrate and the vss metal is 0.35-0.9 fF whatever
  the placement. Cf's quad only shifts Cf3 by a fixed amount that the trim takes up; the pair's
  weight moves by about -Cp / (2 Ct) (-7 % at 0.35 fF) and its xa4 coupling reaches it only when
  bit 4 switches. Bit 0 reads 1.22 / 1.17 LSB by charge (the T's own sp and xa0 couplings and the
  direct sp-xa0 0.14 fF): the steps stay inside the row, but a third shunt Ct (weight Ct / 5 plus
  the couplings, about 1.05 LSB) would bring it nearer 1 LSB at the cost of one filler place.
- **Script**: one row generator now, but the OTA's rows keep their own placement (centre, middle,
  side columns, mirrored islands) and channel bookkeeping (tracks in parts a / b / i / o); 1,601
  lines, above the 1,539 before the issue by what the repairs drew.
- **The OTA bench** (benches/ota.sp) probes devices by name (@n.xo.xmt...), which the extraction
  renumbers: it ran on the extracted OTA only as a copy without those two probes.
- The third cut's couplings that the second cut did not have: cmfb to the cmfb-side refresh plates
  (15 fF each), outp / outn to their channel neighbours vdd / vss; cmfb saw outn by 2.4 fF more
  than outp (repaired in the seventh cut). Neighbouring Metal5 lines couple plates of one side by up to 34 fF (t5n-t6n).
- sp-sn 16.5 fF; each Ct bit's own parasitic (the parallel bits read 4.40 / 8.71 / 17.20 LSB of
  Cf3 for 4 / 8 / 16: +10 %).

## Landed
The hand-written stage, the array as one cell and the global shunt landed on main on 2026-12-23
(commits ee453f2 to 0a25609); the whole stage became the listed drawn leaf of signoff/hacstep.toml
with the OTA drawn (commits 96ee48f, 40c49af, d3101ce). The array alone stays drawn and listed too:
the boundary bench runs it with the rest of stage 3 from its schematic (run time; docs/blocks/stages.md).
