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
and OTA, 165.0 x 229.5 um), DRC and LVS clean, and its C-only extraction is what the decks, the
settling, trim, loop and noise benches simulate; the boundary bench still runs the drawn array
alone with the rest of stage 3 from its schematic, for run time. Stages 1 and 2 and the bias
generator are not drawn. The error model, the decoder's flow and the datasheet are not built yet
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
| bias | cells/hacstep_bias.sp | 10 uA into iref, degenerated NMOS reference, wide-swing mirrors, cascode and CMFB biases |
| OTA | cells/hacstep_ota.sp | PMOS-input folded cascode (degenerated fold sinks, regulated NMOS cascodes, low-gm/ID upper sources), NMOS common-source second stage, Miller Cc with an rppd nulling resistor, a reset of the first-stage outputs in the sampling phase; scale parameter s (stage 1 uses 2); the CMFB acts on the first stage, so the one common-mode loop sets both stages' common mode |
| CMFB | cells/hacstep_cmfb.sp | switched-capacitor CMFB: sense caps always on, refresh caps swapped each phase |
| stages | cells/hacstep_stage1.sp, _stage2.sp, _stage3.sp (by hand) | non-flip-around, bottom-plate sampling, constant feedback factor; unit caps of 550 fF, 10 fF and 5 fF; one hacstep_grp (a group's driver and TGs) per enable group |
| stage-3 array | cells/hacstep_array3.sp, layout/stage3.py | Cf3, base, binary, thermometer and the 5-bit trim (0.125 % steps, t = 16 nominal) of both sides with a ring of dummies: one subcircuit, one drawn common-centroid cell |
| stage-3 layout | layout/stage3.py, docs/blocks/layout.md, docs/layout_stage3.png | the whole stage on the kit's PCells: the array, the group cells (PMOS over NMOS), the fixed switches, phase buffers and CMFB, and the OTA with its input pair and fold sinks interdigitated in common centroid |
| switch library | cells/hacstep_switch.sp | transmission gates (NMOS L 0.5 um, PMOS L 0.25 um), vcmi switches, group drivers, hacstep_grp, phase buffers, stage 2's 8-unit cell |
| top | cells/hacstep.sp | bias and the three stages, with the plan's ports |
| decoder | rtl/hacstep_decoder.sv | region, step, trim to the stage enables, loaded at the frame strobe; reset to code 0, trim 16 |

## Results

Two runs of the sign-off's own benches on the schematic (no layout yet), 2026-12-22, on this
machine (8 cores):
- run A: `signoff sim signoff/hacstep.toml settle loops noise power ota typ -j 8` at commit 365a1a4,
  23:04-23:31 UTC, every row at its own corners and samples;
- run C: CI, `bash .ci/run` (make test: `signoff run signoff/hacstep.toml`, 8 cores) on a clean clone
  of commit 7d7d5c9, 23:34 to 00:31 UTC: verdict SIGNOFF OPEN, every miss on the pending list; its
  settling, noise, loop, power, typ and OTA figures equal run A's to the printed digit.

Ranges are over the row's values and mismatch samples at that corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| base_gain, trim.base_error_pct (%) | -0.5 .. 0.5 | 0.051 .. 0.056 (t = 15) | 0.070 .. 0.077 (t = 15) | 0.056 .. 0.062 (t = 15) | 0.047 .. 0.054 (t = 15) | 0.034 .. 0.044 (t = 15) | C |
| boundary_dnl, boundary.dnl_step (8 mismatch samples) | -0.5 .. 0.5 | -0.041 .. 0.043 | -0.036 .. 0.033 | -0.035 .. 0.036 | -0.145 .. 0.117 | -0.106 .. 0.052 | C |
| model_dnl, model_match | | not built | | | | | |
| settling, settle.error_pct (%) | <= 0.05 | 0.029 | 0.0072 | 0.0135 | 0.046 | **0.060** | A |
| noise, noise.input_uv (uV, 85 C) | <= 150 | **169.4** | **178.0** | **178.0** | **187.1** | **187.1** | A |
| ota_pm, loops.ota_pm_deg (deg) | >= 60 | 65.2 .. 84.1 | 77.4 .. 94.2 | 71.4 .. 87.9 | **0 .. 74.9** | 60.1 .. 70.7 | A |
| cmfb_pm, loops.cmfb_pm_deg (deg) | >= 45 | 59.8 .. 68.8 | 66.2 .. 73.2 | 60.6 .. 90.4 | 56.7 .. 80.9 | 55.9 .. 59.7 | A |
| power, power.supply_mw (mW) | <= 3.6 | 1.785 | | | | | A |
| typ, typ.gain_error_pct (%), project's | -1 .. 1 | -0.096 .. -0.079 (4 regions, 64 codes each) | | | | | A |
| adc_hold, settle.hold_ns (ns), project's | >= 0.5 | 1.06 | 1.08 | 1.08 | 1.03 | 1.03 | A |
| ota_a0, ota.a0_db (dB), project's | >= 75 | 90.8 | **no value** | 86.0 | 93.8 | 91.5 | A |
| ota_tail, ota.tail_margin_mv (mV), project's | >= 50 | 312 | **no value** | 178 | 453 | 470 | A |
| ota_swing, ota.swing_v (V), project's | >= 1.2 | 1.6 | **no value** | 1.2 | 1.6 | 1.4 | A |
| ota_i2, ota.i2_ua (uA, 8 mismatch samples), project's | 70 .. 130 | 92.2 .. 101.3 | **4 of 8 no value** | 89.5 .. 96.9 | 95.3 .. 106.4 | **1 of 8 no value** | A |

Bold: unmet or not measured; each stands in signoff/pending with its reason. The noise terms at tt
(85 C, input-referred): kT/C 79.4, 46.5 and 30.0 uV for stages 1 to 3, OTA 113.8, 72.0 and 34.7 uV,
against the plan's 82, 58 (stage 2 together), 35 (stage 3 together) and 70 uV (stage-1 OTA).
In run A the OTA at its worst load (stage 2 at code 511) gave, at tt: GBW 90.8 MHz, PM 71.2 deg,
CMFB margin 59.5 deg, output CM -1.3 mV from vcm, 572 uW.

Wall time (design review DR-6), from run C's logs by scripts/walltime.py: the whole CI run 3386 s
(56.4 min) on 8 cores, the sign-off's spec check 3118 s and its fault check 263 s. Per bench: boundary
40 runs, 186 min in all, the longest sample 5.6 min (32 codes, 74 cycles; the plan's budget is 6 min);
loops 5 runs, 82 min, longest 20.7 min; typ 4 runs, 43 min, longest 11.8 min; noise 25 min;
settle 24 min and 21 min more under the fault; trim 21 min; OTA 45 runs, 14 min; power 2.3 min.

## Use

Set-up on a fresh machine of this kind (the EDA tools, the kit under $PDK_ROOT and `signoff` are
the machine's):

    make typ      # the whole PGA at typical over the code ramp: 64 codes of each region
    make test     # the decoder's bench, the stage-3 GDS, then both sign-offs:
                  #   signoff run signoff/stage3.toml and signoff run signoff/hacstep.toml

`signoff` is a tool this project needs: it is the project's sign-off, and the last line of
`signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending with its reason.

Other targets: `make tables` (gm/ID tables, switch on-resistance and tail headroom; docs/tables.md),
`make trim` (the production trim at typical), `make logic` (the decoder's bench over all 512 codes
and a synthesis check), `make rtl` (the decoder for the benches' co-simulation), `make layout
CORE=stage3` (draws stage 3 and its array alone, the kit's KLayout DRC of both on one thread, LVS
and C-only extraction of the whole stage through signoff/stage3.toml, and docs/layout_stage3.png), `make corners` (the typ ramp at the five corners; REGIONS=3 narrows it)
and `make mc SEED=7 SAMPLES=N` (the typ ramp over N mismatch samples from that seed; CORNER=tt),
each printing the gain error at each code and the lowest and highest step DNL (scripts/ramp.py),
outside CI for time. `make model` and `make datasheet` are not built yet and say so.

## Benches

Plain ngspice decks where they can be (`benches/typ.sp`, `benches/power.sp`, `benches/ota.sp`,
`benches/stage3.sp`); the trim search, the settling pair of runs, the boundary schedule, the loop
probes and the noise sum are command benches in Python (`benches/*.py`) that build their decks on
`benches/pga.inc` and run them through the sign-off's header and netlist. Every whole-circuit bench
drives the enables through the decoder's RTL in d_cosim (Icarus), so the RTL is the one place the
code mapping lives; the static benches (loops, noise) take the same RTL's levels for one code. A
bench builds the decoder itself on a fresh clone (`make rtl`). The ADC's sampling instant is the
fall of p2e, 1 ns before stage 3 opens its loop, and every bench reads the output there.
Transient benches start each CMFB's control node by an aid of the bench (benches/pga.inc) and
read their first code at cycle 4, when the output common mode is within 1 mV of its steady value
(0.85 mV at tt, 0.5 mV at ss_cold). Every deck has one global shunt (rshunt 1 TOhm, in
signoff/hacstep.toml), the DC path of the drawn array's series-cap inner nets (design review DR-9).
A listed cell comes from the sign-off's netlist alone: where a bench lists hacstep_stage3 it runs
the flat extraction, reaches its nets by name (a missing name fails the bench) and finds the OTA
by its nets for the loop and noise probes (benches/pgadeck.py; docs/blocks/stages.md).

## Documents

- docs/review.md: the project's review table (design review DR-1 to DR-11 and the cases of the
  second review of the plan), each with the test or run that answers it and its latest result.
- docs/failures.md: each design failure met on the way, with its cause and fix.
- docs/tables.md: the gm/ID and switch tables' summary and the switch decision (generated).
- docs/blocks/ota.md, docs/blocks/stages.md, docs/blocks/layout.md: how the blocks work, their
  sizes and block-level runs; docs/layout_stage3.png: the drawn stage 3 (written by
  layout/stage3.py, `make layout CORE=stage3`).
