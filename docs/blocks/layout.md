# Stage 3 drawn: the unit array, the switches, drivers, phase buffers and CMFB (second cut)

Issue 6, part B. One KLayout script on the kit's PCells (cmim, nmos, pmos, ptap1, ntap1),
`layout/stage3.py`, draws two things:
- `hacstep_array3` (`cells/hacstep_array3.sp`), stage 3's whole capacitor array, alone in
  `build/layout/stage3.gds`: the drawn leaf that signoff/hacstep.toml lists (unchanged by the second
  cut: XOR against the first cut's GDS is empty);
- `hacstep_stage3` in `build/layout/stage3_core.gds`: the array as one instance, with below it the 20
  `hacstep_grp` (a cell per size), the fixed switches, the three phase buffers, the output short and
  the CMFB, and above it the two summing-node switches. The OTA is not drawn yet.

    make layout CORE=stage3     # draw both, kit DRC of each (one thread), the array's LVS and C-only extraction, picture

The target writes both GDS, runs the kit's `run_drc.py --mp=1 --density_thr=1 --no_density` into
`build/layout/drc_stage3/` (top hacstep_array3) and `build/layout/drc_stage3_core/` (top
hacstep_stage3), then `signoff extract signoff/stage3.toml` (the array) into
`build/extracted/hacstep_array3.spice`, and the picture `docs/layout_stage3.png` (the whole drawn
stage). `--density_thr=1` is what makes the kit's deck run on one thread: `--mp` only splits the
deck, and without it the main and maximal decks use every core ("Klayout will use 8 thread(s)" in
their logs).

![stage 3 as drawn](../layout_stage3.png)

## Hierarchy (design review DR-11)
One subcircuit is one cell: `hacstep_array3` holds every capacitor of both sides (Cf3, base,
binary, thermometer and trim units) and its dummies, with one port a group and side plus sp, sn,
cfp, cfn, the trim bits' outer plates xa0..xa4 / xb0..xb4 and vss. The repeated subcircuit of the
stage is `hacstep_grp` (a group's driver and the two TGs of each side, `cells/hacstep_switch.sp`),
one instance a unit group (3 binary, 12 thermometer) and a trim bit (5). Every unit is its own
cmim instance (its own mismatch draw, no `m`); groups of eight are `hacstep_a3u8` (eight separate
instances). The series caps of the trim (bit 0 quad, bit 1 pair) and Cf3's quad are written at
the array level with named inner nets, the same names as the layout's labels:

| inner nets | what |
|---|---|
| cqp1 cqp2 cqp3, cqn1 cqn2 cqn3 | Cf3's quad of Ct, side p / n |
| qa1 qa2 qa3, qb1 qb2 qb3 | trim bit 0 (quad), side p (a) / n (b) |
| pa1, pb1 | trim bit 1 (pair) |

A bench reaches them as `v(xdut.xarr.cqp1)` on benches/stage3.sp, `v(xdut.xs3.xarr.cqp1)` in a
whole-PGA deck, in the schematic and in the extraction alike. They have no DC path: every deck needs the project's global shunt
(`.option rshunt=1e12`, DR-9), as benches/stage3.sp has.

## Floorplan of the array (layout/stage3.py, first part)
- Cells on a 3.4 um (columns) x 3.5 um (rows) grid, 27 x 32 cells, with 1.5 um more wherever a p
  row meets an n row. Cu3 = 1.775 um square, Ct = 1.205 um square; 12 Ct places a trim row.
- Each row holds one side. Its top plates (TopMetal1) are one strip over the row; it leaves through
  TopVia2 to a TopMetal2 bus over the ring, sp on the left, sn on the right. The summing nodes run
  only over their own plates and over the grounded ring, never over a bottom-plate or clock line.
- Bottom plates (Metal5) drop through Via4 + Via3 (+ Via2) to tracks under their row, on Metal3
  and Metal2 by turns (up to seven, one per group present), which run out under the ring to one
  Metal4 bus a net (0.9 um pitch; p nets on the left, n nets on the right). The buses end 4 um
  below the array as its ports. In a row the base's and Cf's free places are one run each, and
  their tracks are never side by side: in ps the base plates follow the input while Cf's sit at
  vcm, and alternating them had coupled the two by 122 fF a side, all of it stage 2's load.
- Ring: every cell of columns 0 and 26 and rows 0 and 31 is a Cu3 dummy; the ring's Metal5 and
  TopMetal1 are each one loop, shorted by TopVia1 and tied to the substrate by two ptap1 under the
  corners (vss). The 9 spares a side (row ends) and the trim rows' free places join the ring.
- Unit rows 4..27 hold the Cu3 units in side runs p3 n6 p6 n6 p3. Every group is point-symmetric
  about the array's centre, on its own side (a unit at column c, block row i has its partner at
  26 - c, 23 - i): common centroid for every group, Cf3 and base included. Thermometer groups take
  four places in a row and four in its mirror; b0, b1, b2 sit in each side's rows nearest the
  centre (rows 11-12 for p, 8 and 15 for n); b0's partner place is Cf3's 93rd unit and one spare's
  partner place the base's 95th.
- Trim rows 1-3 and 28-30: row A (bits 4 and 3, Cf3's quad) at 1 (p) and 30 (n), rows B (bits 4, 3,
  2 and bit 0's quad) and C (bit 1's pair) at 2-3 and 29-28. In each the parallel bits come first
  (on the strip), then the series head and its chain, linked by TopVia1 from one cap's Metal5 to the
  next cap's TopMetal1.
- Why these runs: with p and n rows alternating (p n n p), the TopMetal1 strips' edges coupled sp to
  sn by 75 fF; runs p3 n6 p6 n6 p3 keep both sides' centroids at the centre with 27 fF, and the
  1.5 um more at each p-n boundary brings it to 16 fF. The script prints each group's centroid:
  34 unit groups, the worst 0.47 um from the centre (bbn, its 95th unit); the single b0 units sit
  1.75 um (p) and 13.75 um (n) from it.

## The switch part and the CMFB (layout/stage3.py, second part; 2026-12-23 04:25-05:10 UTC)
Drawn against build/layout/dev/hacstep_stage3.sp (the hand-written stage, md5 16522f00, copied to
build/layout2/hacstep_stage3.sp), cells/hacstep_switch.sp (8399e29b) and cells/hacstep_cmfb.sp
(e085cbf9) as they stand.

- **One cell style** (`switch_cell`): a row of NMOS below and a row of PMOS above, in one x order and
  never one over the other, with between them a channel of Metal2 tracks, one a net at 0.42 um
  pitch. Each source or drain strip rises (NMOS) or drops (PMOS) on 0.21 um Metal1 to its track; each
  gate finger has a poly pad outside its row and reaches its track on Metal3. One ptap1 and one
  1 um ntap1 mid-cell (LU.a/b: 20 um; NBL.a); one pSD run on each side of an ntap (pSD.b); the NWell
  edge to edge, so that abutted cells' wells merge. The device lists are written by hand in the
  script, one line a transistor, with the schematic's sizes.
- **hacstep_grp, one cell a size** (`hacstep_grp_w03`, `_w04`, `_w05`, `_w075`, `_w15`: TG widths
  0.3, 0.4, 0.5, 0.75, 1.5 um): the driver (two NAND2 and two inverters at L 0.13 um), the taps, the
  four TGs (NMOS L 0.5, PMOS L 0.25). Every size has the same outline (31.7 x 11.8 um: a TG's width
  is vertical) and the same tracks, and the shared ones (vss ph othb ip in vcm vdd) run edge to edge,
  so five cells abut into one row with common lines; vcm lies between side p's lines (ip, bp) and
  side n's (bn, in): with ip next to in, the trim row's outp-outn lines coupled by 66 fF. Rows:
  b0 b1 b2 t0 t1 / t2..t6 / t7..t11 (unit groups: ip/in = inp/inn, ph = ps, othb = pab) and r0..r4
  (trim bits: outp/outn, pabuf, psb).
- **Bottom plates**: each of the array's 44 Metal4 buses goes on from its foot (4 um below the
  ring) to its own Metal5 line in a channel under the array (0.45 um pitch), over to its cell, and
  down on Metal4 to the cell's bp/bn track. Each drop is placed, within the range its track allows,
  0.44 um or more from every other net's Metal4 and clear of the cell's Metal3 gate lines. The
  enables leave each cell downwards on Metal4 to ports at the stage's lower edge.
- **Fixed part, one cell** (`hacstep_fix3`, 90.9 x 21.8 um): side p's base TGs to inp and vcm and Cf's
  TGs to outp and vcm (16 um in 4 fingers, 8 um in 2, plate side on the inner strips), the three phase
  buffers (fingers of at most 2 um) and the output short (2 um TG), then side n's switches.
  The base and Cf plates reach it the same way as the groups'. Its tracks: vcm between side p's
  lines and side n's, outp and outn each beside its own Cf plate line, cmfb between vbcm and vdd.
- **CMFB** (cells/hacstep_cmfb.sp): its 16 switches and phase inverters are one cell
  (`hacstep_cmfb3s`, 24.7 um wide) abutted to the fixed part on the same tracks (pb = ps), so vss vdd vcm pa ps
  outp outn join without a wire; its five caps (Cs 8.1 um a side, Cd 9.9 um, Cr 8.1 um a side, one
  cmim instance each) stand in one row ending with the switch rows, the first over its own switches
  (Metal5 and up only). A bottom plate takes a stack from its net's track; a top plate reaches a
  Metal5 island under its cap through a TopVia1 and drops to its track; each drop clears the cell's
  Metal3 gate lines.
- **Summing-node switches** (`hacstep_nsw3p`, `_nsw3n`: 8 um at L 0.13 um, 4 fingers, sp/sn on the
  inner strips) sit above the array at the top of each summing-node bus: the TopMetal2 bus goes on
  over the ring and drops through one stack (TopVia2, TopVia1, Via4..Via2) onto the cell's sp/sn
  track. The only clock beside sp/sn is the switch's own gate line psebuf, two tracks away
  (0.23 fF sp-psebuf); psebuf, vcmi and the rails join the two cells along the top on Metal2.
- **Rows joined** at their left end by Metal3 lines (0.5 um pitch): vss, vdd, vcm, inp, inn, ps,
  pab, outp, outn, pabuf, psb, psebuf (psebuf and the rails go on up to the summing-node switches).
- **Labels in the top cell**: the ports (vdd vss inp inn outp outn vcm vcmi ps pse pa, eb_*, et_*,
  t_*), sp and sn on their TopMetal2 buses, and the series caps' inner nets (cqp1.., qa1.., pa1, pb1)
  where the array labels them, cmfb and vbcm on the CMFB's tracks.

## Figures
| what | figure | command, time (UTC, 2026-12-23) |
|---|---|---|
| array alone | 132.3 x 130.2 um, 17,227 um2, unchanged (XOR with the first cut: 0) | `make layout CORE=stage3`, 04:55 |
| whole drawn stage (all but the OTA) | 165.0 x 234.9 um, 38,752 um2 bounding box | `make layout CORE=stage3`, 05:09 |
| DRC, both GDS | clean (kit deck with extra rules, no density, one thread) | same (build/layout/drc_stage3*/) |
| LVS, array | matched | same (`signoff extract signoff/stage3.toml`) |
| LVS, drawn part of hacstep_stage3 | matched uniquely (array, 20 groups, fixed part, CMFB, summing-node switches) against build/layout/dev/hacstep_stage3.sp without xota (build/layout2/stage3_part.sp) | `signoff extract build/layout2/lvs_part.toml --out build/layout2/lvs_part --to build/layout2/extracted`, 05:07 |
| LVS, each cell | hacstep_grp_w03/_w04/_w05/_w075/_w15 and hacstep_fix3 matched uniquely | `signoff extract build/layout2/lvs_sw.toml --out build/layout2/lvs_sw --to build/layout2/extracted`, 05:08 |
| sp, sn wiring | 145.0 / 140.6 fF (array alone 140.4 / 136.5); sp-sn 16.5 fF; to clock lines 0.23 fF each | `python3 build/layout2/caps_core.py build/layout2/extracted/hacstep_stage3.spice sp sn ...` |
| cmfb wiring | 26.5 fF (9.1 to vss, 5.4 to vdd, 3.1 / 1.9 to the refresh plates rb1 / rb2, 1.7-1.9 to each output) | same |
| outp, outn wiring | 110 / 116 fF, outp-outn 5.7 fF, 35 fF each to vcm | same |
| bottom-plate wiring with the routes | unit-group nets 33 to 93 fF (array alone 19 to 50; e.g. t0p 48.0 -> 91.1 fF, 26 fF of it to t1p along the channel), base 211 / 216 (182 / 171), Cf 203 / 204 (180 / 173), trim plates 26 to 62 fF (8 to 25) | same |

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

Stage 3 on benches/stage3.sp with the whole drawn part extracted (everything but the OTA: the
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
- **OTA** not drawn; so no LVS of hacstep_stage3 through signoff/stage3.toml, and the area row still
  judges the array. cells/hacstep_ota.sp changed while this was drawn
  (md5 15b2460b at 04:50 and 05:08 UTC; the OTA helper resizes it until 05:40): it now has two
  Miller caps of 41 um square (1,681 um2 each) and rppd resistors up to 37 um long.
- **Area**: the drawn part's bounding box is already 38,752 um2 of the 40,000. The room left inside
  it: the strips beside the array (about 12 x 130 um on each side) and the top edge. The OTA as
  sized will not fit without compacting the switch rows: a group cell is 31.7 x 11.8 um for 20
  small transistors (NMOS and PMOS side by side, a 16-track channel); with the
  PMOS over the NMOS and the channel shared it would be about half, and the bottom-plate channel
  (44 lines, 20 um) could go over the rows.
- The bottom-plate routes' load on stage 2 (above) is not yet simulated; neighbouring channel lines
  (0.45 um pitch, up to 130 um long) couple plates of one side by up to 26 fF (t0p-t1p).
- Couplings worth a second pass (array): sp-sn 16 fF; each Ct bit's own parasitic (about 13 % of a
  Ct); inner nets of the n-side bit-0 quad see sp (0.4 fF each).

## Landing the hand-written stage 3 (one step, by the lead)
The hand-written stage (`hacstep_grp` a group, `hacstep_array3` for every capacitor, no ideal
element) waits in build/layout/dev/hacstep_stage3.sp, because the whole-PGA decks still include
cells/hacstep_trim.sp and have no DC path for the series caps' inner nets. In one step:
1. `cp build/layout/dev/hacstep_stage3.sp cells/` and remove cells/hacstep_trim.sp (nothing of it
   is left outside the array: its drivers and switches are the five trim `hacstep_grp`).
2. benches/pga.inc and benches/pgadeck.py (`static_pga`) include cells/hacstep_array3.sp where they
   include cells/hacstep_trim.sp now.
3. signoff/hacstep.toml: `[spice] options = "method=gear reltol=1e-4 rshunt=1e12"` (the one global
   shunt of DR-9), the command benches' `cell` lists gain "hacstep_array3", and the leaf entry
   ```
   [[cell]]
   name = "hacstep_array3"
   schematic = "cells/hacstep_array3.sp"
   layout = "build/layout/stage3.gds"
   parasitics = "c"
   ```
   (the GDS is built, not committed: `make layout CORE=stage3` before a sign-off run). Once the
   whole stage is drawn (OTA and CMFB too), this entry gives way to hacstep_stage3 with layout
   build/layout/stage3_core.gds, top cell hacstep_stage3.
Tried on copies in build/layout/ (2026-12-23, tt): the power bench with steps 1-3 ran the whole PGA
with the extracted array, 1.791 mW, no failed operating point (`signoff sim
build/layout/dev/hacstep_dev.toml power --corner tt`).

Nets that benches reach: with the array as the listed leaf, the stage's own nets keep their
schematic names (v(xdut.xs3.sp), v(xdut.xs3.sn), v(xdut.xs3.cmfb)) and the series caps' inner
nets are v(xdut.xs3.xarr.cqp1) ... (cqp1-3, cqn1-3, qa1-3, qb1-3, pa1, pb1), labelled in the
layout's top cell. Once hacstep_stage3 itself is the drawn leaf, its flat extraction names them
xarr_cqp1 and so on (v(xdut.xs3.xarr_cqp1)); sp, sn and cmfb are then to be labelled in its top
cell.
