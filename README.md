# Hacstep

Hacstep is a linear-stepping switched-capacitor PGA hard macro for the analog chain of a CMOS image
sensor, on IHP SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It gives gains from 1
to 8.95 in four regions (bases 1, 1.5, 2 and 3) of 128 equal steps, gain = base x (1 + c/64), and
runs at 5 MS/s into a 10-bit ADC of 1.0 Vppd full scale. The technique is linear pipeline gain
allocation with thermometer-binary mixed coding ("A linear stepping PGA used in CMOS image
sensors", sections 2 and 3): stage 1 sets the region, stage 2 steps codes 0 to 31 by 1/64, stage 3
steps codes 32 to 127 by 1/95 on top of stage 2 held at 95/64, so within a region one stage's gain
changes at a time and every stage keeps a constant feedback factor.

Every block is in transistors and the whole PGA runs at the five corners of the specification.
Stage 3 is drawn whole (layout/stage3.py: its common-centroid unit array, switches, drivers, CMFB
and OTA, 165.0 x 241.8 um), DRC and LVS clean, and its C-only extraction is what every
whole-circuit bench simulates (the deck power, the typ ramp, the settling, trim, loop, noise and
boundary benches; the two code ramps, typ and boundary, join the extraction's parallel fingers, for
run time).
Stages 1 and 2 and the bias generator are not drawn. The error model, the decoder's flow and the datasheet are not built yet
(signoff/pending lists every open item).

## Block diagram

```
 pixel source                                                              ADC, 1 pF a side
 2.5k, 0.5p    +-----------+     +-----------+     +------------------+    samples at the
 inp/inn ----->|  stage 1  |---->|  stage 2  |---->|  stage 3 + trim  |--> fall of p2e
               | 1,1.5,2,3 |     |  1+n2/64  |     | (1+L/95) / trim  |    outp/outn
               +-----------+     +-----------+     +------------------+
  samples p1, amplifies p2   samples p2, amplifies p1   samples p1, amplifies p2
  each stage: cap_cmim unit arrays, CMOS switches and drivers, one OTA, one SC CMFB
  e1[2:0]         e2b[2:0] e2t[2:0]         e3b[2:0] e3t[11:0] t[4:0]
        ^ rtl/hacstep_decoder.sv: region, step, trim -> enables, loaded at the frame strobe
  iref 10 uA -> bias generator -> vbp vbpc vbnc vbn vbcm to the three OTAs and CMFBs
```

| block | file | what it is |
|---|---|---|
| bias | cells/hacstep_bias.sp, docs/blocks/bias.md | 10 uA into iref, degenerated NMOS reference, wide-swing mirrors, cascode biases, vbcm from a copy of the OTA's CM-control branch, and a start-up that leaves every zero-current state and brings vbnc and vbpc up before vbp |
| OTA | cells/hacstep_ota.sp | PMOS-input folded cascode (degenerated fold sinks, regulated NMOS cascodes, low-gm/ID upper sources), NMOS common-source second stage, Miller Cc with an rppd nulling resistor, a reset of the first-stage outputs in the sampling phase; scale parameter s (stage 1 uses 2); the CMFB acts on the first stage, so the one common-mode loop sets both stages' common mode |
| CMFB | cells/hacstep_cmfb.sp | switched-capacitor CMFB: sense caps always on, refresh caps swapped each phase |
| stages | cells/hacstep_stage1.sp, _stage2.sp, _stage3.sp (by hand) | non-flip-around, bottom-plate sampling, constant feedback factor; unit caps of 576 fF, 10 fF and 5 fF; one hacstep_grp (a group's driver and TGs) per enable group |
| stage-3 array | cells/hacstep_array3.sp, layout/stage3.py | Cf3, base, binary, thermometer and the 5-bit trim (0.125 % steps, t = 16 nominal) of both sides with a ring of dummies: one subcircuit, one drawn common-centroid cell |
| stage-3 layout | layout/stage3.py, docs/blocks/layout.md, docs/layout_stage3.png | the whole stage on the kit's PCells: the array, the group cells (PMOS over NMOS), the fixed switches, phase buffers and CMFB, and the OTA with its input pair and fold sinks interdigitated in common centroid |
| switch library | cells/hacstep_switch.sp | transmission gates (NMOS L 0.5 um, PMOS L 0.25 um), vcmi switches, group drivers, hacstep_grp, phase buffers, stage 2's 8-unit cell |
| top | cells/hacstep.sp | bias and the three stages, with the plan's ports |
| decoder | rtl/hacstep_decoder.sv | region, step, trim to the stage enables, loaded at the frame strobe; reset to code 0, trim 16 |

## Results

CI of issue 12: `bash .ci/run` on a clean clone of 8be3f28 with an empty HOME, 2026-12-24
10:20-11:43 UTC, 8 cores: green, signoff/stage3.toml SIGNOFF PASS, signoff/hacstep.toml SIGNOFF
OPEN (only model_dnl and model_match, issue 7), both faults caught (cut_tail, no_startup). Whole run
4952 s (82.5 min), over the 75 min budget: loops 44.9 core-min (budget 40) and trim 59.0 (45) are over;
boundary 221.0, typ 41.7, noise 20.7, settle with its fault 61.7, power-up benches with their fault
35.7, stage 3's bench 28.6. New rows (tt / ss_cold / ss_hot / ff_cold / ff_hot): cm_offset 2.2-2.4 /
6.3-7.1 / 2.9-3.1 / 6.2-6.4 / 8.1-8.3 mV (at most 10); powerup_supply at most 0.35 %, powerup_gain
at most 0.0001 %, powerup_cm at most 0.005 mV, cm_kick at most 0.085 mV, startup at most 1e-4 %,
startup_off 31-62 nA; settling 0.0058-0.0314 %, memory at most 0.0023 %, noise 120.6-128.4 uV.
The table below is still that of the CI of 4b14a40 (issue 6).
The settling figure (row settling, settle.error_pct) is the first full-scale sample's error as a
percentage of the full-scale output step, Vfinal(+) - Vfinal(-), about 1.0 V differential, not of
the final value (+0.5 V differential): as a fraction of the final value the same error is twice
the figure. Every figure of settle.error_pct in the project's documents is taken so.


CI: `bash .ci/run` (make test: the decoder's bench, `signoff run signoff/stage3.toml`, then
`signoff run signoff/hacstep.toml`) on a clean clone of commit 4b14a40 with an empty HOME,
2026-12-24 00:31-02:06 UTC, 8 cores: SIGNOFF OPEN for both, every miss on signoff/pending (the
error model's two rows and stage 3's own trim row), the fault cut_tail caught (the settling row
fails with it). Commits after 4b14a40 change documents only. Ranges are over the row's values and
mismatch samples at each corner (table written by `python3 scripts/results.py` from the run's
spec/values.csv, then the last column added). "Whole stage extracted": the bench ran stage 3's flat
C-only extraction (the drawn hacstep_stage3, OTA included), stages 1 and 2 and the bias generator
from their schematics; "fingers joined": that extraction with its parallel fingers joined
(pgadeck.join_fingers). One boundary sample (ss_hot sample 8) stopped with its fingers joined at
63 ns and ran as extracted (its command.log says so).

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | stage 3 in the run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| base_gain | trim.base_error_pct | >= -0.5 <= 0.5 % | 0.047 .. 0.061 | 0.05 .. 0.098 | 0.026 .. 0.067 | 0.041 .. 0.045 | 0.034 .. 0.04 | whole stage extracted |
| boundary_dnl | boundary.dnl_step | >= -0.5 <= 0.5 step | -0.0866 .. 0.04615 | -0.07772 .. 0.04564 | -0.07875 .. 0.03843 | -0.08982 .. 0.03572 | -0.09119 .. 0.0398 | whole stage extracted, fingers joined |
| model_dnl | model.dnl_step | >= -0.5 <= 0.5 step | **not built (issue 7)** |  |  |  |  |  |
| model_match | model.code255_error_pct | >= -0.2 <= 0.2 % | **not built (issue 7)** |  |  |  |  |  |
| settling | settle.error_pct | <= 0.05 % | 0.01281 | 0.02831 | 0.03022 | 0.0048 | 0.00901 | whole stage extracted |
| noise | noise.input_uv | <= 150 uV | 122.7 | 120.6 | 120.6 | 128.1 | 128.1 | whole stage extracted |
| ota_pm | loops.ota_pm_deg | >= 60 deg | 80.55 .. 86.95 | 88.56 .. 95.52 | 83.71 .. 89.34 | 77.01 .. 83.9 | 73.32 .. 81 | whole stage extracted |
| cmfb_pm | loops.cmfb_pm_deg | >= 45 deg | 74.11 .. 80.4 | 81.2 .. 86.17 | 77.66 .. 82.59 | 70.53 .. 77.88 | 69.81 .. 77.16 | whole stage extracted |
| power | power.supply_mw | <= 3.6 mW | 2.831 | (tt only) | (tt only) | (tt only) | (tt only) | whole stage extracted |
| typ | typ.gain_error_pct | >= -1 <= 1 % | -0.1434 .. -0.0384 | (tt only) | (tt only) | (tt only) | (tt only) | whole stage extracted, fingers joined |
| ota_a0 | ota.a0_db | >= 75 dB | 93.17 | 88.44 | 85.13 | 96.98 | 93.4 | OTA cell alone (schematic) |
| ota_tail | ota.tail_margin_mv | >= 50 mV | 311 | 163.8 | 176.9 | 453 | 468.3 | OTA cell alone (schematic) |
| ota_swing | ota.swing_v | >= 1.2 V | 1.8 | 1.4 | 1.4 | 1.8 | 1.8 | OTA cell alone (schematic) |
| adc_hold | settle.hold_ns | >= 0.5 ns | 1.08 | 1.11 | 1.11 | 1.05 | 1.05 | whole stage extracted |
| memory | settle.memory_pct | <= 0.02 % | 0.0015 | 0.0037 | 0.0025 | 0.0017 | 0.0016 | whole stage extracted |
| ota_i2 | ota.i2_ua | >= 70 <= 130 uA | 90.56 .. 97.49 | 90.31 .. 97.48 | 88.21 .. 94.44 | 93.52 .. 101.2 | 91.24 .. 97.82 | OTA cell alone (schematic) |

Stage 3 alone (signoff/stage3.toml, same CI run): drc, lvs, pex pass; hacstep_stage3.area_um2 =
37,861 (at most 40,000); stage3_trim_lsb 0.1296-0.1315 % on the whole extraction (`signoff sim
signoff/stage3.toml stage3`, tt / ss_cold / ff_hot, 08:38-08:52 UTC), pending because its bench
runs the undrawn bias generator. The noise terms at tt (85 C, input-referred, whole stage 3
extracted, `signoff sim signoff/hacstep.toml noise --corner tt`, 09:38 UTC): kT/C 65.0, 47.1 and
29.9 uV for stages 1 to 3, OTA 61.3, 55.7 and 29.1 uV.

Wall time (design review DR-6), from the CI's logs by scripts/walltime.py: the whole CI run 5665 s
(94.4 min), over the 75 min budget with stage 3 extracted (open: see below); the stage-3 sign-off
309 s, the whole PGA's spec check 5026 s and its fault check 336 s. Per bench: boundary 40 runs,
310.9 min in all, longest 8.8 min (whole stage extracted, fingers joined); loops 5 runs, 65.4 min,
longest 29.9 min (ff_hot, whose static operating points fail gmin and source stepping and end in a
transient operating point in each of its 24 sweeps; it ends the spec check); typ 8 runs, 61.2 min,
longest 9.4 min; trim 43.4 min; noise 39.7 min, longest 13.8 min (ff_hot); settle 37.2 min and
25.8 min more under the fault; OTA 45 runs, 9.6 min; power 6.9 min; stage 3's bench 3 runs,
14.2 min. The earlier CI of this work (commit 409f184, 2026-12-23 22:58 UTC, 5455 s) failed: the
loops bench at ff_hot passed the sign-off's 30 minutes and the boundary fallback's line voided its
own run (docs/failures.md).

Outside CI (scripts/ramp.py's summary; commit 94294b6, where stage 3 ran as its extracted array with
the rest from its schematic; gain error before trim over region 3's codes, and the step DNL over
two steps):
- `make corners REGIONS=3 J=2` (2026-12-23 08:18-08:48 UTC): tt -0.172 .. -0.083 %, DNL -0.029 ..
  +0.006; ss_cold -0.200 .. -0.114 %, -0.031 .. +0.007; ss_hot -0.211 .. -0.129 %, -0.030 .. +0.005;
  ff_cold -0.166 .. -0.069 %, -0.031 .. +0.011; ff_hot -0.178 .. -0.080 %, -0.032 .. +0.007.
- `make mc SEED=7 SAMPLES=4 REGIONS=3 J=2` (tt, samples 70001-70004, 08:52-09:23 UTC): gain error
  -0.259 .. -0.074 %, DNL -0.035 .. +0.018.

## Use

Set-up on a fresh machine of this kind (the EDA tools, the kit under $PDK_ROOT and `signoff` are
the machine's):

    make typ      # the whole PGA at typical over the code ramp: 64 codes of each region
                  #   (draws stage 3 and builds the decoder first; on a fresh clone of 65571d2 with
                  #   an empty HOME: 9.1 min on 8 cores, 2026-12-24 09:24-09:33 UTC, typ met)
    make test     # the decoder's bench, the stage-3 GDS, then both sign-offs:
                  #   signoff run signoff/stage3.toml and signoff run signoff/hacstep.toml

`signoff` is a tool this project needs: it is the project's sign-off, and the last line of
`signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason.

Other targets: `make tables` (gm/ID tables, switch on-resistance and tail headroom; docs/tables.md),
`make trim` (the production trim at typical), `make regions` (the trim at ss_hot and ss_cold, then region 3's gain against region 0's at steps 0 and STEP=64: stage 1's input settling by region, docs/blocks/stages.md), `make logic` (the decoder's bench over all 512 codes
and a synthesis check), `make rtl` (the decoder for the benches' co-simulation), `make layout
CORE=stage3` (draws stage 3 and its array alone, the kit's KLayout DRC of both on one thread, LVS
and C-only extraction of the whole stage through signoff/stage3.toml, and docs/layout_stage3.png), `make corners` (the typ ramp at the five corners; REGIONS=3 narrows it)
and `make mc SEED=7 SAMPLES=N` (the typ ramp over N mismatch samples from that seed; CORNER=tt),
each printing the gain error at each code and the lowest and highest step DNL (scripts/ramp.py),
outside CI for time. `make model` and `make datasheet` are not built yet and say so.

## Benches

Plain ngspice decks where they can be (`benches/power.sp`, `benches/ota.sp`, `benches/stage3.sp`);
the code ramps (typ, boundary), the trim search, the settling pair of runs, the loop probes and
the noise sum are command benches in Python (`benches/*.py`) that build their decks on
`benches/pga.inc` and run them through the sign-off's header and netlist. Every whole-circuit bench
drives the enables through the decoder's RTL in d_cosim (Icarus), so the RTL is the one place the
code mapping lives; the static benches (loops, noise) take the same RTL's levels for one code, hold each stage with a noiseless differential-only DC feedback law (pgadeck.dc_paths), and print and bound every deck's operating point before reading (pgadeck.op_bounds). A
bench builds the decoder itself on a fresh clone (`make rtl`). The ADC's sampling instant is the
fall of p2e, 1 ns before stage 3 opens its loop, and every bench reads the output there.
The bench `powerup` (benches/powerup.py) powers the whole PGA up from 0 V with no .ic and no aid
and kicks each stage's common mode; `startup` (benches/startup.sp) starts the bias generator alone
from 0 V and from its dead state. Since those rows hold without it, the other transient benches
keep an aid of the bench that starts each CMFB's control node (benches/aid.inc, included by
benches/pga.inc), for run time, and read their first code at cycle 4, when the output common mode is within 1 mV of its steady value
(0.85 mV at tt, 0.5 mV at ss_cold). Every deck has one global shunt (rshunt 1 TOhm, in
signoff/hacstep.toml), the DC path of the drawn array's series-cap inner nets (design review DR-9).
A listed cell comes from the sign-off's netlist alone: where a bench lists hacstep_stage3 it runs
the flat extraction, reaches its nets by name (a missing name fails the bench) and finds the OTA
by its nets for the loop and noise probes (benches/pgadeck.py; docs/blocks/stages.md). The
code ramps (typ, and boundary's 40 samples) run that extraction with its parallel fingers joined
into multi-finger devices (743 MOS fingers as 473 devices, pgadeck.join_fingers); a run whose
joined deck stops ("Timestep too small") runs again on the fingers as extracted, and prints which
run it reports (docs/failures.md).

## Documents

- docs/review.md: the project's review table (design review DR-1 to DR-21, the cases of the
  second review of the plan and issue 12's findings), each with the test or run that answers it and its latest result.
- docs/failures.md: each design failure met on the way, with its cause and fix.
- docs/tables.md: the gm/ID and switch tables' summary and the switch decision (generated).
- docs/blocks/bias.md, docs/blocks/ota.md, docs/blocks/stages.md, docs/blocks/layout.md: how the blocks work, their
  sizes and block-level runs; docs/layout_stage3.png: the drawn stage 3 (written by
  layout/stage3.py, `make layout CORE=stage3`).
