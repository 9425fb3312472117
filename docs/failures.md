# Design failures

Each failure met while building Hacstep: what failed, the cause, the fix. Runs are named by their
command, corner and date; runs in build/ are not committed.

## OTA open-loop gain 69-74.5 dB against the 75 dB budget
- What failed: the first OTA (plain NMOS cascodes in the fold) gave A0 72.1 dB at tt, 69.4 dB at the
  hot corners (benches/ota.sp by hand, build/ota, 2026-12-22).
- Cause: this kit's NMOS reaches gm/gds of only 17-26 at the fold's VDS for any L from 0.5 to 2 um,
  so the folded cascode's output resistance was low; L 1 um cascodes gave 74 dB but put the ff_hot
  cascode in triode.
- Fix: regulated NMOS cascodes (one booster transistor a side) and a short second-stage NMOS that
  raises the first stage's output common mode to make room for them: A0 86-94 dB at the five corners
  (benches/ota.sp by hand, build/ota2, 2026-12-22).

## Output common mode 70 mV low, then +32 mV at ss_cold
- What failed: the OTA's output CM error against vcm (benches/ota.sp, ocm_err_mv).
- Cause: drain-induced barrier lowering: an L 1 um NMOS carries 18 % more at VDS 0.73 V than at
  0.35 V, so mirrors at unequal VDS copied iref wrongly.
- Fix: wide-swing references and cascoded mirrors, every current source at about 0.2 V, and the vbn
  reference as a plain diode with its mirror held at the same VDS by a booster: -5.8 to +2.8 mV
  over the five corners (benches/ota.sp by hand, build/ota2, 2026-12-22).

## First-stage common mode left to matching (second review of the plan, case 1)
- What failed: the plan closed the CMFB on the second stage only, which leaves the folded cascode's
  output common mode, and so the second stage's current, to the match of its current sources.
- Cause: no loop sets that node.
- Fix: the CMFB acts on the first stage's upper sources, so the one common-mode loop, closed through
  both stages, sets the first stage's output common mode too. Under mismatch (8 samples at tt, DC
  deck by hand, build/ota2, 2026-12-22) the first-stage CM stays 0.484-0.503 V and the second-stage
  current 87-103 uA a side; the project's row ota_i2 holds it at every corner.

## The whole PGA's operating point fell back to a transient one
- What failed: at ss_cold the operating point of stages 1 and 2 failed over to ngspice's transient
  fallback, and in one stage-1 run left the bias generator off (G about -0.05) (stage benches by
  hand, build/stages, 2026-12-22).
- Cause: the SC CMFB's control node holds only charge, and with every phase low at t = 0 every
  summing node floated too.
- Fix: the bench clock starts with p1 and p1e high, so stages 1 and 3 sample at the operating point,
  and the decks start each CMFB control node and stage 2's summing nodes with .ic (benches/dut.inc).
  The operating point now converges by gmin stepping.

## The output short kept a trace of the previous sample
- What failed: stage 3's gain changed with the previous sample's sign by 0.13 % with the first OTA.
- Cause: the sampling-phase output short does not reset the OTA's first-stage outputs; the Miller
  caps carry the output step into them and the input pair's Cgd carries it to the summing nodes.
- Fix: none in the switch; with the regulated-cascode OTA the trace is 0.010 % of gain
  (benches/stage3.sp by hand, build/stages, tt, 2026-12-22). A true reset inside the OTA stays a
  possible later change.

## A bench that forced 80 000 time points
- What failed: the code ramp ran at about 120 s of CPU a simulated microsecond.
- Cause: `.tran 0.5n` caps ngspice's time step at 0.5 ns.
- Fix: `.tran 5n`; a gain moved by 3 parts in a million between a 2 ns and a 5 ns cap (stage-3 bench
  by hand, build/stages, 2026-12-22).

## The settling reference lost the decoder
- What failed: the stretched-clock reference of the settling bench, run after `reset` in the same
  ngspice, read gain 1 (code 0).
- Cause: the decoder's co-simulation ("This VVP simulation has already run and can not be reused")
  can't be reset.
- Fix: the settling bench is a command bench that runs the 5 MS/s and the stretched run as two
  ngspice runs (benches/settle.py).

## Static runs with a summing node held by 1 TOhm
- What failed: in the noise bench at 85 C, stage 1's loop was dead in the held amplify phase (its Cf
  read 166 pF).
- Cause: the OTA's gate leakage at 85 C through the 1 TOhm DC path moved the summing nodes far from
  vcmi.
- Fix: a noiseless 1 GOhm DC path (benches/pgadeck.py), open above about 1 kHz, and the benches read
  from 10 kHz up.

## The output common mode 19-58 mV above vcm at the ADC instant
- What failed: the stages' output CM at the read point (stage benches by hand, build/stages, tt,
  ss_cold, ff_hot, 2026-12-22); +34.8 mV in the worst loop with ideal stage switches (build/ota3).
- Cause: the SC CMFB's long (L 0.5 um) switches on the control-node side injected charge onto the
  control node; with ideal switches the same loop read -1.7 mV.
- Fix: all CMFB switches at L 0.13 um, 100 fF refresh caps, and 150 fF from the control node to vss,
  which also lowers the CM crossover from 45 to 28 MHz: -0.8 to +4.4 mV at the read (third OTA
  round, docs/blocks/ota.md).

## The common-mode loop read as positive feedback
- What failed: the loop bench first read the CM loop at T of about -160 at low frequency, and the
  OTA bench could not read a CMFB margin at ff_hot.
- Cause: a measurement fault in two parts. Broken at the OTA's cmfb pin, the loop kept closed inside
  it a real positive path (output CM, Cf, the floating summing nodes, the input pair's tail), about
  180 times weaker than the CMFB's; that flips the sign of what the break reads. Broken at the OTA's
  outputs, the bench's DC law for the control node read the OTA's own pins and so bridged the break.
- Fix: the loop bench breaks the CM loop at the OTA's outputs, in phase, with the DC law on the
  network's side, and reads the margin at the crossover; a transient CM kick into the switched
  stage decays within 50 ns (build/ota3, tt, 2026-12-22). Margins now 55.9-90.4 deg (run A).

## CI failed on its own verdict line
- What failed: the first full CI run (`bash .ci/run` on a clean clone of 7d7d5c9, 2026-12-22) ended
  with the sign-off's SIGNOFF OPEN, every miss listed, and .ci/run exited 1.
- Cause: .ci/run compared the whole verdict line with "SIGNOFF OPEN", and the line goes on after it.
- Fix: .ci/run matches the first two words; checked by running the fixed script on a clean clone
  with that run's output replayed in place of `make test` (exit 0), not by a second full run.

## Settling 0.060 % at ff_hot: the memory of the previous sample
- What failed: row settling, 0.060 % at ff_hot against 0.05 (run A, 2026-12-22; settling figures
  here are percentages of the 1.0 V differential full-scale output step, as the README's Results
  define them); the review of the landed work (issue 6) found the error of both signs the same way
  and growing stage by stage, and stage 3's output holding about 0.47 of the previous sample while
  it sampled.
- Cause: the 2 um output short of each stage did not reset the OTA: the first-stage outputs o1a/o1b
  and the Miller caps kept the previous sample's differential state through the sampling phase, so
  each amplify phase started from the previous sample instead of from zero (the earlier entry "The
  output short kept a trace of the previous sample" had seen the same trace in stage 3's gain).
  Split at ff_hot on f715086 (build/benches/sprobe_*): a + sample after a - sample
  read 636 uV (0.064 % of full scale) below one after a +, 490 uV of it stage 3's own, 78 uV stage
  2's and 68 uV stage 1's; leakage over the stretched reference's long phases was about 0.008 %
  (a twentyfold stretch moved Vfinal(+) by 80 uV against the tenfold one).
- Fix: a 10 um TG across o1a-o1b inside the OTA, closed in the stage's sampling phase (new OTA
  ports rs rsb, driven by each stage's buffered sampling phase). Settling with nothing else changed:
  tt 0.029 -> 0.0019 %, ff_hot 0.060 -> 0.0076 % (`signoff sim signoff/hacstep.toml settle --corner tt`
  and `--corner ff_hot`, commit b6ba604, 2026-12-23 03:22 UTC).

## The noise row read at a broken operating point
- What failed: the first cut's noise figures (169-187 uV, run A) and the loops bench's stage 3 at
  code 511 at ff_cold (loop gain -17 dB at 10 kHz, no margin read).
- Cause: the static benches tied each summing node to vcmi through 1 GOhm; the input pair's gate
  leakage (about 90 pA a node at ff_cold) lifted the nodes 40-90 mV, and with the new, wider pair
  61 mV at tt. Stage 1's summing nodes sat at 0.292 V and its outputs at 0.146 V in the held
  amplify phase of the noise bench (tt, 85 C), and stage 3 at code 511 settled railed at ff_cold
  (outputs 1.199 and 0.015 V) (build/benches/loops_op_ff_cold_511_p2, 2026-12-23).
- Fix: the summing nodes' DC paths are 1 MH inductors (a short at DC, noiseless, 63 GOhm at
  10 kHz; benches/pgadeck.py); the OTA bench's DC laws go through 1 MOhm. On the first cut's cells
  the corrected fixture reads 181.3 uV at tt, not 170.2: the earlier figures were low.

## The loop bench's own sign test, and a margin printed as 0
- What failed: the loops bench printed 0 for stage 2 at code 511 at ff_cold, a real miss of about
  54 deg read by hand (run A).
- Cause: a margin it could not read (the phase at 10 kHz outside its window, or no crossover)
  was printed as 0, which the row took as a figure.
- Fix: the negative-feedback test accepts -150 to +30 deg at 10 kHz and follows the phase down from
  there; a margin that can't be read prints its reason and no figure, and the run exits 1.

## The differential loop read from one half of a no longer symmetric stage
- What failed: with stage 3's array extracted, the loops bench could not read stage 3's
  differential margin at tt: its loop gain read -1121 at 1 kHz, a positive loop, at both codes
  (`signoff sim signoff/hacstep.toml loops --corner tt`, 2026-12-23 05:30 UTC).
- Cause: the bench combined Tian's two runs from the p half's node and probe current alone. The
  drawn array's halves differ by a few fF (sp 153 fF of wiring, sn 147 fF), so at low frequency the
  common-mode loop's large gain leaked into the p half's reading; with the schematic array (exactly
  symmetric) the same reading was right (+9503 at 1 kHz, on a deck of the schematic stage).
- Fix: the bench reads the halves' difference for the differential loop and their mean for the
  common-mode loop (benches/loops.py): +9280 at 1 kHz, -16 deg, with the extracted array.

## Noise of the folded cascode's current sources
- What failed: the noise row, 169-187 uV against 150 (run A); the stage-1 OTA term alone was
  114 uV at tt against the plan's 57.
- Cause: the fold sinks and upper sources ran at about the input pair's gm/ID and added 1.7 times
  its noise power; the second stage and Rz added a third of the OTA's output noise.
- Fix: degenerated sinks (0.1 V of rppd, the vbn reference the same), upper sources at gm/ID 9,
  the first stage at 1.43x current with Cc 2.53 pF, second-stage NMOS at gm/ID 13.5, stage 1's OTA
  at scale 2 with Cu1 550 fF and a 1.5 pF differential output cap: 125.0 uV at tt
  (`signoff sim signoff/hacstep.toml noise --corner tt`, 2026-12-23 05:24 UTC), 131.0 uV at ff
  (docs/blocks/ota.md); the CI of 07a912d read 130.4 uV at ff_hot. Then Cu1 576 fF (19.55 um):
  123.8 uV at tt and 129.2 uV at ff_hot, settling at ss_cold 0.0317 % (`signoff sim ... noise /
  settle`, 2026-12-23 07:51-08:01 UTC); with stage 3 extracted the CI of d3101ce read 122.7 uV at
  tt and 128.1 uV at ff. The issue's own budget of 120 uV at tt is still missed by 2.7 uV: the stage-2 OTA term (58.4 uV against 50) would need that OTA at about 1.4 times its
  current, and the power at tt (2.831 mW, CI) leaves 0.17 mW under the issue's 3.0 mW.

## The OTA bench's operating point at ss_cold
- What failed: under the sign-off the OTA bench's operating point failed at ss_cold ("Transient op
  failed, timestep too small"), so a0, tail margin, swing and four i2 samples read nothing (run A).
- Cause: the bench's DC laws (summing nodes, cmfb) went through 1e12 H inductors; Newton and the
  pseudo-transient fallback both failed with them at ss_cold.
- Fix: the DC laws go through 1 MOhm (open at the analysed frequencies for these nodes' charge, and
  stiff against the pair's gate leakage): every corner and all 40 mismatch samples read.

## The output common mode still settling at the first read
- What failed: at tt the output CM at the ADC instants of cycles 1 to 8 was -319, -160, -81, -41,
  -20, -9, -3, -0.5 mV from vcm, and the benches read their first code at cycles 4 and 5 (review of
  the landed work, issue 6).
- Cause: the CMFB's control nodes were started by a fixed .ic of 0.35 V, not at their corner's
  steady value, and the refresh caps remove only half the error a cycle.
- Fix: a start-up aid in the benches (benches/pga.inc, not part of the macro): a 1 mS ideal
  conductance holds each control node to the SC CMFB's own law for the first 1.25 cycles. The
  output CM is within 0.02 mV of its steady value at cycle 4 (tt, build/benches/cmstart_tt_aid).

## Layout: couplings of the first floorplans of the stage-3 array
- What failed: with p and n rows alternating, the TopMetal1 strips' edges coupled sp to sn by
  75 fF; with base and Cf tracks side by side in a row, the base plates (which follow the input in
  ps) coupled to Cf's (at vcm) by 122 fF a side, all of it stage 2's load; outp and outn tracks side
  by side coupled 66 fF.
- Cause: long parallel edges between nets of opposite side or phase.
- Fix: rows in side runs p3 n6 p6 n6 p3 with 1.5 um more at each p-n boundary (sp-sn 16 fF), the
  base's and Cf's places as one run each with their tracks never side by side, and vcm between the
  two outputs' tracks (5.7 fF) (docs/blocks/layout.md).

## Layout: the DRC that was to run on one thread ran on eight
- What failed: `make layout`'s DRC was meant to run on one thread (signoff notes).
- Cause: the kit's run_drc.py --mp=1 only splits the deck; its log said "Klayout will use 8
  thread(s)".
- Fix: --density_thr=1 as well.

## The operating point at the cold corners after the CMFB start-up aid
- What failed: the CI run of 2026-12-23 (05:52-06:58 UTC, commit 07a912d): at ss_cold the trim's
  bases and one boundary sample, at ff_cold three boundary samples stopped with "Transient op failed,
  timestep too small" (trouble with node iref), and the loops bench at ss_cold read stages 1 and 3
  dead (|T| at most -22 dB); verdict SIGNOFF FAIL.
- Cause: two changes of the same round, each tried at tt and ff only. The transient benches had
  lost the .ic on the CMFB control nodes (the start-up aid was to replace it), and without it the
  operating point failed at the cold corners; the static benches' summing-node DC paths had become
  1 MH inductors, with which the operating point at ss_cold fell to a transient one that left stages
  1 and 3 railed (outputs at 1.08 V).
- Fix: the .ic is back beside the aid (the output CM at the first read is then 0.85 mV from its
  steady value at tt and 0.5 mV at ss_cold), and the summing nodes' DC paths are 100 MOhm noiseless
  resistors (9 mV of leakage shift at ff_cold): trim at ss_cold 0.017-0.055 %, loops at ss_cold
  88.6-97.0 deg, settling at ff_cold 0.0017 % (`signoff sim ... --corner`, 07:03-07:07 UTC), and the
  operating point of ff_cold's boundary sample 4 converges by dynamic gmin.

## Layout: the drawn switch part left no room for the OTA
- What failed: stage 3 drawn without its OTA already took 165.0 x 234.9 um = 38,752 um2 of the
  plan's 40,000 um2 (`make layout CORE=stage3`, 2026-12-23 05:09 UTC); the OTA needs about 7,000.
- Cause: each switch cell had its NMOS and PMOS side by side with a 16-track channel between
  (a group cell 31.7 x 11.8 um for 20 small transistors), and the 44 bottom-plate lines ran in a
  channel of their own, 20 um tall, under the array.
- Fix: PMOS over NMOS on one shared channel (a group cell 15.38 x 11.85 um, the fixed part 49.2 x
  18.5 um), the bottom-plate lines on Metal5 over the rows, the summing-node switches and the
  CMFB's caps beside the array: 30,127 um2 without the OTA, 37,861 um2 with it (165.0 x 229.5 um;
  `make layout CORE=stage3`, 08:16 and 08:52 UTC; docs/blocks/layout.md).

## The stage-3 bench stopped on the whole extracted stage
- What failed: benches/stage3.sp on the whole stage's extraction stopped at 2.95 us with
  "Timestep too small" on node bin#branch (2026-12-23, 08:38 UTC).
- Cause: the bench's two input sources handed over with a 0.4 V step between them.
- Fix: they hand over at tw + 50 ns, where both give +a0; the waveform the stage samples is
  unchanged (`signoff sim signoff/stage3.toml stage3 --corner tt`: trim LSB 0.1304 %).

## The fault cut_tail no longer matched the drawn stage
- What failed: the planted fault cut the tail in cells/hacstep_ota.sp only; with stage 3 drawn and
  extracted, the patched schematic no longer matches the layout, so the fault's run could not
  extract stage 3 (found by reading the patch against the new sign-off, 09:30 UTC).
- Cause: the drawn OTA is the schematic's twin; a fault in one must be in both.
- Fix: the patch also narrows the drawn tail's 34 fingers from 5 um to 0.44 um (W 170 to 15 um in
  both), and the fault's build step redraws the stage in the copy (`make build/layout/stage3.gds`).
  On a copy: the patched layout's LVS matches and its extraction has the 34 narrow fingers
  (`signoff extract signoff/stage3.toml`, 09:33 UTC).

## The whole extracted stage 3 slows the benches past the run-time budget
- What failed: with every whole-circuit bench on the extracted stage 3 the whole sign-off was
  estimated at about 107 min on 8 cores against the 75 of design review DR-6 (benches on a
  stand-in extraction, docs/blocks/stages.md); the power bench took 252 s against 131 s with the
  array alone (`signoff sim signoff/hacstep.toml power --corner tt`, 09:15 and 09:22 UTC).
- Cause: the flat extraction has every finger as its own transistor (743 MOS against about 400 in
  the schematic stage; the OTA's 33 devices become about 250) and 5,021 coupling capacitors; the
  time points grew only 4 % (6,580 to 6,868), each point costs about twice as much.
- Tried: the KLU solver (`.options klu`): 397 s, slower. Lumping couplings under 0.1 fF, merging
  fingers, a 20 ns step limit, 20 AC points a decade: 0-7 % each (docs/blocks/stages.md), and
  each but the step limit changes what is simulated.
- Fix (first, partial): the decks and the benches settle, trim, loops and noise ran the extracted
  stage 3 and the boundary bench the drawn array alone; the CI of d3101ce so took 4479 s (74.7 min).
- Fix (second): every whole-circuit bench on the extraction, the code ramps (typ, boundary) with its
  parallel fingers joined, typ on pgadeck's schedule in two runs a region, the settling reference
  stretched only over its two samples, the loops and noise benches' p2 decks from nodesets, the
  trim's search at reltol 3e-3 (docs/blocks/stages.md). Its run time: see the README.

## Input edges after 10 us were steps (found 2026-12-23)
- What failed: ngspice warned "voltage source vid has non-increasing PWL time points" in the
  boundary deck (tt, 2026-12-23, 14:47 UTC).
- Cause: benches/pgadeck.py wrote PWL times with four significant digits, so from 10 us on a 0.2 ns
  transition's two points had one time: the input and the decoder's inputs stepped there in zero
  time (the boundary deck, 15 us; the trim decks end before 10 us).
- Fix: PWL times in ns to 0.1 ps (pgadeck._t), and every stimulus edge of the code ramp on a clock
  edge (the input and the decoder's inputs on p2's rise, the strobe from p2's rise to p1's fall),
  so that it adds no time point of its own.

## The boundary bench's joined deck stopped at node iref
- What failed: with stage 3's extraction and its parallel fingers joined, boundary samples
  stopped with "Timestep too small ... trouble with node iref" at ss_cold: in the CI runs of an
  earlier attempt (2026-12-23, 18:00 UTC, 7 of 28 samples with trtol 20; ss_cold sample 1 with
  trtol 7), sample 3 of `signoff sim signoff/hacstep.toml boundary --corner ss_cold --samples 3`
  (21:45 UTC, at 4.81355 us), and 3 of 5 samples with `--seed 11 --samples 5` (22:12 UTC, at
  0.814, 0.815 and 4.015 us). Each stop is 13.5-15.3 ns after a rise of p1, with stage 2
  amplifying.
- Cause: stage 2's 0.75 pF differential output cap (noise, third attempt, below). It stretches stage
  2's slewing: in the last accepted step before the stop (4.7 ns long, 809.7-814.4 ns) the node
  between its OTA's fold sink and cascode fell 0.42 to 0.22 V and the boosters' common source
  went below vss (0.031 to -0.0005 V); the next step found no solution at any size
  (`.option itl4=30` stops at the same point; hand runs to 4.82 us and 0.82 us, build/irefdbg,
  build/jbis). Node iref is where ngspice reports it, not where it starts.
  The same five draws without the cap all ran through, joined (`--seed 11 --samples 5`, 22:26-22:36
  UTC); with the cap, the draws that stopped ran through at reltol 2e-3 or with 1 pF on iref up
  to the stop, but the reltol 2e-3 rerun of one stopped later (5.x us), so neither is a fix.
- Fix: the cap is out (stage 2 as before). The boundary and typ benches keep one fallback
  (pgadeck.simulate_joined): a run whose joined deck stops so runs again on the fingers as
  extracted (eight ss_cold draws as extracted ran through in the earlier attempt), and prints
  which run it reports. Without the cap, 1 of the 40 boundary samples of the CI of 2026-12-23
  (22:58 UTC) stopped so, ss_hot sample 8 at 63 ns, and its run as extracted ran through.

## The fallback's own line voided the run it saved
- What failed: in that CI the sign-off gave boundary_dnl no value at ss_hot sample 8 ("the
  command of bench boundary printed: run boundary stopped: ... Timestep too small"), although the
  run as extracted had printed all sixteen figures.
- Cause: the sign-off voids a run whose output names an ngspice stop, and the bench's line about
  the stopped joined run quoted ngspice's message.
- Fix: the line says in its own words that the joined run did not finish and names its log,
  which stays in the run folder.

## The loops bench at ff_hot passed the sign-off's 30 minutes
- What failed: in the CI of 2026-12-23 (22:58 UTC) the loops bench at ff_hot had not finished
  after 30 minutes, so ota_pm and cmfb_pm had no value there; the whole CI took 5455 s.
- Cause: at ff_hot the p2 operating point fails dynamic gmin, true gmin and source stepping and
  ends in a transient operating point (about 90 s), and from the nodesets of that point each
  later solve failed the same way (hand run of the CI's deck, build/alt, 00:20 UTC), so the
  nodesets added one solve to each deck instead of saving 23.
- Fix: pgadeck.nodesets gives no nodesets where its operating point needed more than dynamic gmin
  stepping (the deck then solves from scratch each time, as before), and the loops bench's limit is
  45 minutes (signoff/hacstep.toml).

## Noise, third attempt: the stage-2 output cap (reverted)
- What failed: 0.75 pF across stage 2's outputs (two 0.375 pF halves, one plate on each output)
  brought the noise at tt to 118.78 uV (stage-2 OTA term 55.7 to 46.6 uV; `signoff sim
  signoff/hacstep.toml noise --corner tt`, 2026-12-23 21:45 UTC), under this issue's 120 uV,
  but the joined boundary decks then stopped at ss_cold (above).
- Cause: the cap narrows stage 2's noise bandwidth by slowing its output, and so also its slewing.
- Fix: none yet; the cap is out, and the noise at tt stays 122.7 uV (under the specification's
  150 uV at every corner, over this issue's 120 uV budget at tt). Not yet tried: a lower-noise
  stage-1 OTA term (61.3 uV at tt) within the 3.0 mW at tt.

## Issue 12: the bias generator's dead state and its lock-up at ss_cold
- What failed: from vbp at vdd (finding 1's state) the bias stayed dead, 10 uA flowing; in the whole
  PGA at ss_cold a 1 us supply ramp from 0 V left vbp near 0 V for about 70 cycles (6.7-20 mA).
- Cause: only xMn1c pulled vbp down and its gate was lifted only through vbp itself; the old
  start-up (xMsu) lifted vbnc only weakly, so the vbpc/vbnc loop started behind the loaded vbp line.
- Fix: a detector (xMsd, xMsp, xMspc on node ok) and two pull-ups (xMsv onto vbnc, xMsg onto g1)
  that bring vbnc and vbpc up before vbp and switch off once the vbnc branch's copy conducts
  (31-62 nA in operation). Proof: rows startup and startup_off (benches/startup.sp), the powerup
  rows (benches/powerup.py), and the fault no_startup (docs/blocks/bias.md).

## Issue 12: the dead-state start of the startup bench restarted at every corner
- What failed: the first dead-state run came up even without a start-up.
- Cause: with uic the kit devices' inner nodes started at 0 V beside the .ic nodes, and the first
  step kicked vbp down by 1 V.
- Fix: the dead copy runs its own transient without uic, its .ic held in the operating point.

## Issue 12: the power-up reference taken with the aid was still drifting
- What failed: the CM moved 0.5-1.5 mV a cycle at cycles 3-8, so the reads against it erred by
  1.2-1.7 mV.
- Cause: the aid sets the ideal law's charge, not the SC CMFB's own steady state with its injection.
- Fix: the steady values are the power-up run's own two cycles before its kicks; code 0 kicks at
  cycle 18, since at 16 its CM still moved 0.1 mV a cycle at ss_hot.

## Issue 12: the powerup bench over its time budget
- What failed: its first form took 17.3 min at tt.
- Fix: reltol 1e-3 and a 5 ns step (within 0.1 mV and 0.001 % of reltol 1e-4 and 1 ns at tt) and
  two runs instead of three: 5.9-7.6 min a corner.

## Issue 12: the steady output common mode off vcm (DR-18)
- What failed: +14 mV at ss_cold, -7 mV at ff_hot with the schematic stage 3 (review runs).
- Cause: the SC CMFB holds the output CM at vcm + (cmfb - vbcm) with no gain on that error, so the
  CM is off by however much the OTA's control voltage is off vbcm: the OTA's xMctl current moves
  +11 / -8 % (ss_cold / ff_hot) against a fixed 10 uA into xMn4 (its xMfx at nctl's low VDS),
  and the CMFB's switches add +2 to +6.6 mV of charge.
- Fix: vbcm comes from a copy of that branch (cells/hacstep_bias.sp: xMp4, xMfr); the OTA with its
  clocked CMFB reads -2.6 to +2.4 mV (hand deck, five corners). With the drawn stage 3 the steady
  CM then split by the output's sign by 7-9 mV: the extracted cmfb net coupled 4.8 fF to outn
  and 2.4 fF to outp; the bench first printed the mean of both signs, which hid the split, and
  now judges each sign (cm_offset, two values). The split's repair is the next entry.

## Issue 12: the drawn stage 3's cmfb net coupled unequally to outp and outn
- What failed: the powerup bench's stage-3 output CM depended on the output's sign by 7-9 mV
  (ff_hot -12.35 / -3.81 mV); the extraction had cmfb-outp 2.36 fF, cmfb-outn 4.81 fF.
- Cause: cmfb's Metal3 drop to the OTA channel ran 0.45 um beside outn's for 15 um; outn's cap
  line (Metal4) ran 12.4 um further than outp's beside cmfb's and rb2's lines; side b's cmfb-side
  switches stood between side a's and outn's TG.
- Fix (layout/stage3.py): cmfb's drop 6.2 um right of outn's, outp's cap line as long as outn's,
  the CMFB cell mirrored about its cmfb switches, cmfb's channel line 0.3 um above the gap's middle
  (a trim on the nominal extraction for the last 0.13 fF): cmfb-outp / -outn 2.101 / 2.128 fF;
  powerup at ff_hot: stage 3's CM -8.27 / -8.06 mV a sign (`signoff sim signoff/hacstep.toml
  powerup --corner ff_hot`, 09:28-09:36 UTC).

## Issue 12: the static fixtures had no DC feedback (finding 2)
- What failed: held outputs set by symmetry x A0; at ff_hot every loops operating point went
  through failed gmin and source stepping to a transient one, 32.6 min (`signoff sim
  signoff/hacstep.toml loops --corner ff_hot` on 6e70b9b).
- Fix: pgadeck.dc_paths: a noiseless B-source law (outp - outn onto the summing nodes in
  antiphase, 2 nS, corner 0.28-0.67 kHz) and a CM-only 10 MOhm to vcmi; op_bounds prints and
  bounds each deck's point. Loops at ff_hot 3.5 min, margins within 1.3 deg of before.
- Three CM paths failed on the way: 100 MOhm alone left stage 1's summing nodes +12.8 mV off vcmi
  at tt (the s = 2 pair's gate leakage); an integrator node stopped the ac runs' operating points
  from converging from their nodesets (over 1000 Newton iterations); a 1e7 H inductor failed gmin
  and source stepping at ff_cold and its transient operating point left the summing nodes
  123-264 mV over vcmi (op_bounds caught it and failed the run); 20 MOhm read +9.54 mV at ff and
  85 C, too near the 10 mV bound. 10 MOhm reads +4.85 mV at ff_hot.
- Noise's p1 decks from nodesets took 9.4 min at ff_hot; from scratch the whole noise run is 4.4.
- A longer time step in the code ramps (20 / 50 ns) moved the boundary DNL by 0.11 / 0.41 step:
  not taken; the ramps keep their 5 ns step.

## Issue 12: the old stage-3 layout on the bench-biased stage-3 bench
- What failed: at tt the trim's 31 steps were 0.060-0.272 %, 7 of 31 over 0.19 %; bit 0 was
  0.48 LSB (`signoff sim signoff/stage3.toml stage3 --corner tt`, 06:55-07:08 UTC).
- Cause: bit 0's quad coupled to Cf3's quad (0.54 fF) and side n's quad to sp (0.23-0.30 fF a
  node); a four-deep chain multiplies an inner-net parasitic in the bit's weight (DR-21).
- Fix: point-mirrored trim rows and wider chain spacing (steps 0.103-0.180 %), then bit 0 as a
  capacitive T (Ct sp-qa, Ct qa-xa0, 2 Ct qa-vss; weight Ct/4, a parasitic to vss scales it by
  only -Cp/4Ct): qa / qb couple 0.041 / 0.036 fF outside the T, the 31 steps 0.074-0.150 % at tt,
  ss_cold and ff_hot. Each inner net of a four-deep chain couples 0.35-0.9 fF to the substrate
  and vss metal wherever it is placed, so placement alone could not meet 0.1 fF.

## Issue 12: the kit's per-layer no-fill layers emptied the extraction
- What failed: with the per-layer nofill datatypes (x/23) drawn, the extraction lost nearly every
  coupling (each inner net 0.06 fF in all; Cf3 485 fF against 504).
- Cause: Magic maps those layers to metal obstructions.
- Fix: the kit's NoMetFiller (160/0), which its fill scripts honour on Metal1 to TopMetal2.

## Issue 12: LU.b passed the kit's deck with NMOS 22-24 um from a tie
- What failed: the kit deck passed while 20 um2 of the OTA's middle NMOS lay beyond 20 um of a tie.
- Cause: the deck flags only Activ polygons that touch no tie at all.
- Fix: a tap ring around the OTA and a ptap in the middle of its row 3; the layout script prints
  the N+ Activ beyond 15 um of a tie (none).

## Issue 12: rails by current density, during the layout work
- What failed: an LVS short vss-outp, Mn.e at 0.22 um beside the 0.72 um bars, M3.b at the
  resistor heads.
- Cause: the buffers' rail drops placed before the OTA's pin drops were known; merged bars need
  0.24 um; the input channel's cover came within 0.1 um of the resistor heads.
- Fix: the drops placed after the OTA's, 0.03 um more track pitch beside the rails, resistor
  heads placed from the channel.

## Issue 12: wider stage-1 input switches against the region error (not kept)
- What failed: region 3's gain against region 0's after trim is -0.040 % at ss_hot and -0.045 to
  -0.048 % at ss_cold (`make regions`); input TGs twice as wide made it -0.052 to -0.056 %.
- Cause: the source's 2.5 kOhm, not the switch's 0.42 kOhm, sets the input's time constant; a
  wider switch adds capacitance and charge.
- Fix: none; the error stays with its figure in cells/hacstep_stage1.sp and docs/blocks/stages.md
  (a tenth of base_gain's band, between regions, where no step is judged).

## Still open (each in signoff/pending)
- The error model, the decoder's flow and the datasheet (issue 7).
