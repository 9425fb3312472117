# Review table

Every finding of the design review of the plan (DR-1 to DR-11) and every case of the second review
of the plan, with the test or run that answers it and its latest result. A result names the run
that made it: "CI" is `bash .ci/run` on a clean clone (make test: `signoff run signoff/stage3.toml`,
then `signoff run signoff/hacstep.toml`), whose commit and date the README's results name; other runs
are named by their command, corner and time.

| finding | what it said | test or run that answers it | latest result |
|---|---|---|---|
| DR-1 noise budget | the charge frozen on the summing node (kT C_node) and the folded cascode's excess noise push the noise row over 150 uV | bench `noise` (benches/noise.py): each kT/C term and each OTA term printed beside the total at every corner at 85 C, and at tt each OTA term's shares (input pair, fold sinks, upper sources, second stage, Rz, rest) | met: 125.0 uV at tt, 123.8 at ss, 130.4 at ff (CI); at tt kT/C 66.7, 47.1, 29.7 uV and OTA 61.5, 58.4, 29.6 uV for stages 1 to 3 (`signoff sim ... noise --corner tt`, 05:24 UTC). The issue's own budget (120 uV at tt, 130 at every corner) is missed by 5 uV at tt and 0.4 uV at ff; the rppd resistors make noise (the two Rz are 6-11 % of a stage's output noise, docs/blocks/ota.md) |
| DR-2 OTA sized at the stage-1 load | the shared OTA must hold 60 deg in stage 2 at code 511 and in stage 3 into the ADC load | bench `loops` (benches/loops.py): six OTA and six CMFB margins at every corner, a margin that can't be read fails the run; bench `ota` at the worst load | see the README's results (CI): every margin read at every corner; at tt ota_pm 82.1-88.4 deg, cmfb_pm 74.9-80.0 deg, at ff_cold 78.7-85.8 / 71.4-77.5 deg with the extracted array (`signoff sim ... loops`, 05:44 and 05:56 UTC); the OTA bench at the worst load (1.36 pF a side): PM 78.8-96.3 deg at the five corners |
| DR-3 settling bench blind | a reset-every-cycle pipeline makes later cycles no reference | bench `settle` against the same samples with every phase stretched tenfold; fault `cut_tail` (tests/faults/cut_tail.patch) must make the settling row fail | settling 0.0016-0.024 % at the five corners (CI); the fault cut_tail passes its check: the settling row fails with the tail cut (CI's fault check; 11.9-17.6 % at tt by hand); the memory of the previous sample, the cause of the first cut's 0.060 % at ff_hot, is the project's row memory, 0.0005-0.0016 % (CI) |
| DR-4 mid-rail dead band | transmission gates of short devices are off near 0.6 V at ss_cold, 1.08 V | `make tables`: on-resistance of each switch kind over 0.3-0.9 V at ss_cold and ff_hot (docs/tables.md) | worst TG (NMOS L 0.5 um, PMOS L 0.25 um) 17.2 kOhm um at ss_cold, 4.6 at ff_hot, against 62.8 kOhm um for both at L 0.13 um: long-channel gates, no bootstrap (`make tables`, 2026-12-22; not rerun, the switch devices are unchanged) |
| DR-5 tail headroom | the PMOS pair's tail needs vcmi of about 0.2-0.3 V at ss_cold | `make tables` (headroom against vcmi), bench `ota` row ota_tail (tail VDS - VDSAT at every corner) | tail VDS - VDSAT 164-468 mV at the five corners, 164 mV at ss_cold (CI) |
| DR-6 run time | the sign-off must fit 60 minutes on 8 cores (75 with stage 3 extracted) | CI prints the wall time of the whole run and of each bench (scripts/walltime.py) | see the README's results; the CI run of 2026-12-23 05:52 UTC (which failed at the cold corners, docs/failures.md) took 3971 s (66 min) with the array extracted, its boundary samples 5.3-6.3 min against the plan's 6 |
| DR-7 model blind to extracted couplings | the error model must take stage 3's effective capacitances from the netlist the transistors run | model_match on the extracted stage 3 | open: the model is not built yet (signoff/pending, issue 7); the array's extraction shows 0.26-0.35 fF a unit from each bottom plate to its summing node beyond the cmim model (docs/blocks/layout.md) |
| DR-8 stage-2 kT/C floor | with Cu2 at 10 fF the stage-2 kT/C term cannot fall under about 44 uV | the noise bench's terms at every corner against the plan's table | stage-2 kT/C 47.1 uV at tt, 49.9 uV at ff (`signoff sim ... noise`, 05:24 UTC and docs/blocks/ota.md), against the plan's 47 uV; Cu2 stays 10 fF |
| DR-9 floating series-cap nets | without the trim's 1 TOhm the drawn array's 14 series-cap inner nets have no DC path | the extracted netlist's operating point at tt before any bench is timed | one global shunt (rshunt 1 TOhm, signoff/hacstep.toml and benches/stage3.sp); the stage-3 bench's operating point converges at tt, ss_cold and ff_hot with the extracted array (benches/stage3.sp, 04:15 UTC; CI's stage-3 sign-off), the whole PGA's at every corner (CI); against no shunt it moved the settling error by 0.001 %, the margins by 0.02 deg and the noise by 0.03 uV (tt) |
| DR-10 OTA frozen on the estimated load | the drawn array loads stage 2 with 0.2-0.4 pF a side more than the schematic's 43 fF | the loops bench at ff_cold with stage 3 extracted | the extracted array loads stage 2 with 1.31 pF a side at code 511 against 0.99 pF of units (+0.32 pF); the OTA was frozen on +0.3 pF a side (benches/ota.sp, 1.36 pF); stage 2 at code 511 holds 78.7 deg at ff_cold with the extracted array (`signoff sim ... loops --corner ff_cold`, 05:56 UTC). The routes from the array to its switches (drawn, not yet in the benches) add up to about 0.1 pF more |
| DR-11 group cell against common centroid | a group cell and a common-centroid array cannot both be the drawn hierarchy | LVS of stage 3 against the hand-written hierarchy, and the array's layout in the committed PNG | the repeated subcircuit is hacstep_grp, the array one subcircuit and one cell (hacstep_array3): its LVS matches (786 cmim, CI's stage-3 sign-off), every group point-symmetric about the centre (worst centroid 0.47 um off); the drawn stage without its OTA matched the hand-written stage without its OTA (by hand, 05:07 UTC); the whole stage's LVS waits for the OTA (pending) |
| second review, case 1 | nothing set the common mode of the OTA's first-stage outputs; the CMFB closed on the second stage only | the CMFB acts on the first stage (cells/hacstep_ota.sp), so the one common-mode loop sets it; row ota_i2: second-stage current under 8 mismatch samples at every corner | held for the plan, fixed: second-stage current 88.2-101.2 uA a side over 40 samples at the five corners (CI) |
| second review, case 2 | the ADC was told to sample at the fall of p2, the edge that opens stage 3's loop | the ADC instant is the fall of p2e, 1 ns before stage 3 opens (benches/clock.inc); every bench reads the output there; row adc_hold | held for the plan, fixed: the output stays within 0.05 % of full scale for 1.03-1.09 ns after the ADC instant at every corner (CI) |
