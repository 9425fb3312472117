# Review table

Every finding of the design review of the plan (DR-1 to DR-11) and every case of the second review
of the plan, with the test or run that answers it and its latest result. A result names the run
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
