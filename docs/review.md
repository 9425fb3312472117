# Review table

Every finding of the design review of the plan (DR-1 to DR-21), every case of the second review
of the plan, the findings of issue 12's review of what landed and issue 17's point on the settling figure, with the test or run that answers it and its latest result. A result names the run
that made it: "CI" is `bash .ci/run` on a clean clone of 4b14a40 (make test: `signoff run signoff/stage3.toml`,
then `signoff run signoff/hacstep.toml`), 2026-12-24 00:31-02:06 UTC, as the README's results name; other runs
are named by their command, corner and time.

| finding | what it said | test or run that answers it | latest result |
|---|---|---|---|
| DR-1 noise budget | the charge frozen on the summing node (kT C_node) and the folded cascode's excess noise push the noise row over 150 uV | bench `noise` (benches/noise.py): each kT/C term and each OTA term printed beside the total at every corner at 85 C, and at tt each OTA term's shares (input pair, fold sinks, upper sources, second stage, Rz, rest) | met with stage 3 extracted: 122.7 uV at tt, 120.6 at ss, 128.1 at ff (CI); at tt kT/C 65.0, 47.1, 29.9 uV and OTA 61.3, 55.7, 29.1 uV for stages 1 to 3 (`signoff sim ... noise --corner tt`, 09:38 UTC). The issue's own budget of 130 uV at every corner is met (Cu1 576 fF); its 120 uV at tt is missed by 2.7 uV (third attempt, a 0.75 pF stage-2 output cap: 118.78 uV at tt, reverted since the joined boundary decks then stopped; docs/failures.md); the rppd resistors make noise (the two Rz are 6-11 % of a stage's output noise, docs/blocks/ota.md) |
| DR-2 OTA sized at the stage-1 load | the shared OTA must hold 60 deg in stage 2 at code 511 and in stage 3 into the ADC load | bench `loops` (benches/loops.py): six OTA and six CMFB margins at every corner, a margin that can't be read fails the run; bench `ota` at the worst load | every margin read at every corner with stage 3 extracted (CI): ota_pm 73.3-95.5 deg, cmfb_pm 69.8-86.2 deg, the lowest at ff_hot (73.3 / 69.8) and ff_cold (77.0 / 70.5); the OTA bench at the worst load (1.36 pF a side): A0 85.1-97.0 dB at the five corners (CI) |
| DR-3 settling bench blind | a reset-every-cycle pipeline makes later cycles no reference | bench `settle` against the same samples with the cycles that carry them stretched tenfold; fault `cut_tail` (tests/faults/cut_tail.patch) must make the settling row fail | settling 0.0048-0.0302 % at the five corners with stage 3 extracted (CI); the fault cut_tail (its patch now narrows the drawn tail too, and the fault redraws the stage) passes its check: the settling row fails with it (CI's fault check, 464 s); the memory of the previous sample is the project's row memory, 0.0015-0.0037 % (CI) |
| DR-4 mid-rail dead band | transmission gates of short devices are off near 0.6 V at ss_cold, 1.08 V | `make tables`: on-resistance of each switch kind over 0.3-0.9 V at ss_cold and ff_hot (docs/tables.md) | worst TG (NMOS L 0.5 um, PMOS L 0.25 um) 17.2 kOhm um at ss_cold, 4.6 at ff_hot, against 62.8 kOhm um for both at L 0.13 um: long-channel gates, no bootstrap (`make tables`, 2026-12-22; not rerun, the switch devices are unchanged) |
| DR-5 tail headroom | the PMOS pair's tail needs vcmi of about 0.2-0.3 V at ss_cold | `make tables` (headroom against vcmi), bench `ota` row ota_tail (tail VDS - VDSAT at every corner) | tail VDS - VDSAT 164-468 mV at the five corners, 164 mV at ss_cold (CI) |
| DR-6 run time | the sign-off must fit 60 minutes on 8 cores (75 with stage 3 extracted) | CI prints the wall time of the whole run and of each bench (scripts/walltime.py) | open: the CI of 4b14a40 (2026-12-24 00:31-02:06 UTC, 8 cores) took 5665 s = 94.4 min with stage 3 extracted in every whole-circuit bench, against 75; boundary 310.9 core-min (40 samples, joined fingers), loops 65.4 with ff_hot alone 29.9 min at the end of the spec check (its operating points fail gmin and source stepping); shortened so far: the settling reference, the loops and noise p2 decks' nodesets, the trim's search, typ on pgadeck's schedule in 8 runs (docs/blocks/stages.md, docs/failures.md) |
| DR-7 model blind to extracted couplings | the error model must take stage 3's effective capacitances from the netlist the transistors run | model_match on the extracted stage 3 | open: the model is not built yet (signoff/pending, issue 7); the array's extraction shows 0.26-0.35 fF a unit from each bottom plate to its summing node beyond the cmim model (docs/blocks/layout.md) |
| DR-8 stage-2 kT/C floor | with Cu2 at 10 fF the stage-2 kT/C term cannot fall under about 44 uV | the noise bench's terms at every corner against the plan's table | stage-2 kT/C 47.1 uV at tt, 49.9 uV at ff (`signoff sim ... noise`, 05:24 UTC and docs/blocks/ota.md), against the plan's 47 uV; Cu2 stays 10 fF |
| DR-9 floating series-cap nets | without the trim's 1 TOhm the drawn array's 14 series-cap inner nets have no DC path | the extracted netlist's operating point at tt before any bench is timed | one global shunt (rshunt 1 TOhm, signoff/hacstep.toml and benches/stage3.sp); on the flat extraction the 14 inner nets are xarr_cqp1 .., found by name by every bench (a missing name fails); with the shunt the whole PGA's operating point converges with them at 0 V, without it the matrix is singular at xarr_qa2 / qa3 (stand-in extraction, docs/blocks/stages.md); the whole PGA runs the whole extracted stage at every corner (CI) |
| DR-10 OTA frozen on the estimated load | the drawn array loads stage 2 with 0.2-0.4 pF a side more than the schematic's 43 fF | the loops bench at ff_cold with stage 3 extracted | stage 2 at code 511 on the whole extracted stage 3 (array, routes, switches, OTA): its margins fall 2.0 / 1.3 deg against the array alone at tt (stand-in, docs/blocks/stages.md); ota_pm at least 77.0 deg at ff_cold and 73.3 deg at ff_hot over the six loops (CI) |
| DR-11 group cell against common centroid | a group cell and a common-centroid array cannot both be the drawn hierarchy | LVS of stage 3 against the hand-written hierarchy, and the array's layout in the committed PNG | the repeated subcircuit is hacstep_grp, the array one subcircuit and one cell (hacstep_array3, every group point-symmetric about the centre, worst centroid 0.47 um off); the whole drawn stage's LVS matches the hand-written hierarchy uniquely (583 devices, signoff/stage3.toml, CI), and the OTA's input pair is interdigitated with centroids 0.04 um apart (docs/blocks/layout.md) |
| second review, case 1 | nothing set the common mode of the OTA's first-stage outputs; the CMFB closed on the second stage only | the CMFB acts on the first stage (cells/hacstep_ota.sp), so the one common-mode loop sets it; row ota_i2: second-stage current under 8 mismatch samples at every corner | held for the plan, fixed: second-stage current 88.2-101.2 uA a side over 40 samples at the five corners (CI) |
| second review, case 2 | the ADC was told to sample at the fall of p2, the edge that opens stage 3's loop | the ADC instant is the fall of p2e, 1 ns before stage 3 opens (benches/clock.inc); every bench reads the output there; row adc_hold | held for the plan, fixed: the output stays within 0.05 % of full scale for 1.05-1.11 ns after the ADC instant at every corner, stage 3 extracted (CI) |
| issue 12, finding 1: bias dead state and lock-up | with vbp at vdd the bias stays dead (tt, ss_cold); a cold power-up locks vbp near 0 V for about 70 cycles at ss_cold | start-up in cells/hacstep_bias.sp (detector xMsd/xMsp/xMspc, pull-ups xMsv onto vbnc and xMsg onto g1); bench `startup` (benches/startup.sp: supply stepped, ramped in 1 us and 100 us, and the dead state) with rows startup and startup_off; fault no_startup (tests/faults/no_startup.patch) reruns that bench alone; bench `powerup` | startup within 1e-4 % of its steady supply at the five corners, the start-up's own current 31-62 nA in operation (at most 100 nA, 1 % of iref), bias 53.6-67.8 uW (`signoff sim ... loops noise ota startup powerup -j 6 --out build/pre`, 2026-12-24 09:01-09:22 UTC); without the start-up the dead state holds at tt, ss_cold, ss_hot and ff_cold (hand runs) and the fault's check caught it (240 % at tt); CI: see the README's results |
| issue 12, finding 2: static fixtures without DC feedback | the held stage's outputs set by symmetry x A0; loops at ff_hot 29.9 min in transient operating points | pgadeck.dc_paths: a noiseless differential law (outp - outn onto the summing nodes in antiphase, 2 nS, corner 0.28-0.67 kHz) and a CM-only 10 MOhm to vcmi; pgadeck.op_bounds prints and bounds every deck's operating point and fails the run out of bounds | loops at ff_hot 32.6 min on 6e70b9b, 3.5 min now, margins within 1.3 deg of before (`signoff sim ... loops --corner ff_hot`, 06:53-07:26 and 08:53-08:56 UTC); held differential at most 0.002 mV, held CM +3.0 to +15.8 mV, summing-node CM at most 4.9 mV off vcmi at every corner (build/pre) |
| issue 12, finding 3: CM margin read where it proves little | the CM loop's phase turns by up to 160 deg at low frequency; one kick at tt only; CM +14 mV off vcm at ss_cold | loops.py states what the held fixture shows; bench `powerup`: each stage's CM kicked by about 50 mV at codes 511 and 0 at every corner, row cm_kick, and rows powerup_cm and cm_offset (each output sign) | only stage 1's CM loop turns (+88 deg at 10 kHz at ff_hot): the AC margin stays the row's figure and the kick is the proof; CM one cycle after each kick at most 0.086 mV, decaying without growing ringing (build/pre); cm_offset at most 8.3 mV a sign at ff_hot after the layout repair of the cmfb couplings (powerup at ff_hot, 09:28-09:36 UTC); CI: see the README's results |
| issue 12, finding 4: stage 1's input settling by region | the trim cannot remove an error that differs by region | `make regions`: region 3 against region 0 at steps 0 and 64 after trim, ss_hot and ss_cold | -0.040 % at ss_hot, -0.045 to -0.048 % at ss_cold (06:57-07:09 UTC); input switches twice as wide: -0.052 to -0.056 %; no change made, the figure stands in cells/hacstep_stage1.sp and docs/blocks/stages.md |
| issue 12, finding 5: stage-3 layout | trim rows not mirrored, edge units without dummies, no no-fill, thin rails with single vias, LU.b, one-sided summing-node couplings, generic machinery in the script | layout/stage3.py and its extraction report (`make layout`), `signoff run signoff/stage3.toml` | side n's trim rows point-mirror side p's; a Cu3 dummy row above and below the unit block; NoMetFiller (160/0) over the array, the lanes and the OTA's inputs, --no_density's reason in the Makefile; rails 0.8 um Metal3/Metal4 with 2 x 2 via arrays by the kit's current densities; a tap ring around the OTA, no N+ Activ beyond 15 um of a tie; sn-outp 0.044 / sp-outn 0.005 fF; cmfb-outp / -outn 2.101 / 2.128 fF; 39,889 um2; one row generator, no searches; the script 1,539 lines before, 1,608 after (the repairs added the ring, rails, no-fill, dummy rows and the extraction report: docs/blocks/layout.md) |
| issue 12, finding 6: stage3_trim_lsb pending | the stage-3 bench ran the undrawn bias generator | benches/stage3.sp biased from ideal currents into bench diodes; the 31 trim steps printed, row stage3_trim_step | 31 steps 0.076-0.147 / 0.080-0.146 / 0.072-0.149 % at tt / ss_cold / ff_hot, mean 0.135-0.138 % (`signoff run signoff/stage3.toml`, 09:18-09:39 UTC); the pending row is gone; CI: see the README |
| issue 12, finding 9: make typ on a fresh clone | every run stopped: no build/layout/stage3_core.gds | every simulating target depends on rtl and both stage-3 GDS (Makefile, SIMDEPS; one grouped rule draws both) | `make typ` on a fresh clone of 65571d2 with an empty HOME and only PATH and PDK_ROOT set: drew the stage, built the decoder, typ met, 9.1 min wall on 8 cores shared with other runs (2026-12-24 09:24-09:33 UTC) |
| DR-17 second-stage current bound at the OTA's scale | stage 1 at s = 2 fails a bound of 70-130 uA | op_bounds bounds each OTA's second-stage current by 70-130 uA x s | stage 1 190.3-190.7 uA in 140-260, stages 2 and 3 95.2-95.4 uA, printed for each deck (build/pre) |
| DR-18 CM read against vcm | the SC CMFB's steady CM is a few mV off vcm | rows powerup_cm (against the corner's steady CM) and cm_offset (against vcm, each output sign, at most 10 mV) | powerup_cm at most 0.005 mV (build/pre); cm_offset 8.06 / 8.27 mV at ff_hot after the cmfb layout repair, 12.36 mV before it (build/pre); vbcm now from a copy of the OTA's CM-control branch; CI: see the README |
| DR-19 resistor across Cf | would pull the summing nodes 80-150 mV off vcmi | the differential-only law and the printed summing-node CM | summing-node CM within 4.9 mV of vcmi at every corner (build/pre, ff_hot worst) |
| DR-20 run-time budget | about 614 core-minutes, over 600 | per-bench core-minutes printed by .ci/run (scripts/walltime.py) against the budgets; shortened: the static fixtures (loops 65 to about 20), noise's p1 decks from scratch, joined cmim units and KLU in the code ramps (boundary about 8 to 4.5 min a sample at tt) | CI: see the README's wall time |
| DR-21 bit 0's four-deep chain | mirroring fixes the sign of bit 0's coupling, not its size | bit 0 built as a capacitive T (Ct sp-qa, Ct qa-xa0, 2 Ct qa-vss); the layout script prints each series inner net's coupling outside its chain; the 31 steps on the extraction | qa / qb 0.041 / 0.036 fF outside the T; the 31 steps positive and at most 0.149 % (row: 0.19 %); Cf3's quads (0.86-0.93 fF) and bit 1's pairs (0.50 fF) stay over 0.1 fF: they are fixed parts of Cf3 and bit 1 whose coupling the trim and the step row judge |
| issue 17: the settling figure's base | the row reads 'of final'; no document named the percentage's base | none (documents only) | the README's Results and each document giving a settling figure: a percentage of the 1.0 V full-scale output step |
