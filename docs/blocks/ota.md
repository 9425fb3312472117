# OTA, bias and CMFB (fourth round), and stage 1

Files: `cells/hacstep_bias.sp`, `cells/hacstep_ota.sp`, `cells/hacstep_cmfb.sp` (unchanged this round),
`cells/hacstep_stage1.sp` (hand-written), bench `benches/ota.sp`, the noise bench's shares
(`benches/noise.py`), the fault `tests/faults/cut_tail.patch`. Work folder: build/ota4.

## What changed this round (issue 6, part A, items 1, 3, 4, 6)
- **Noise.** The first cut's fold sinks and upper sources ran at about the input pair's gm/ID and
  together added 1.7 times the pair's noise power; the second stage and Rz added about a third of
  the OTA's output noise. Shares of the OTA's output noise power in the worst-loop network, tt 85 C
  (build/ota4, `t.sh`/`grp.py`, ngspice's per-source noise summary):

  | | input pair | fold sinks | upper sources | second stage | Rz | rest | output noise |
  |---|---|---|---|---|---|---|---|
  | first cut | 26 % | 24 % | 20 % | 19 % | 7 % | 4 % | 312 µV |
  | this round (load 1.06 pF) | 30 % | 13 % | 16 % | 23 % | 14 % | 4 % | 221 µV (tt 27 C) / 233 µV (85 C) |

  The means, in the order they paid:
  - **Fold sinks degenerated** by 0.1 V of rppd (W 17 µm, L 37 µm a sink: the vbn reference's
    10 kΩ, seventeen times wide). The bias generator's vbn reference and every vbn copy carry the
    same 0.1 V, so the sinks still copy iref at every resistor corner. Their device noise falls by
    (1 + gm·R)² and the resistor adds 4kT/R; net, about half.
  - **Upper sources** are one device a side on vctl at 3.3 µA/µm (gm/ID ≈ 9, VDSAT 0.19–0.23 V).
    The first cut had 20 µA on vbp plus 40 µA on vctl, both at gm/ID 14. A fixed 8 µA into the vctl
    diode (xMfx, a degenerated vbn copy) replaces the fixed part, so 2/3 of the upper current stays
    controlled. vbpc comes down by about 0.1 V (xMp2b L 2 → 2.6 µm in the bias) to give them 0.27 V
    (ss_cold) to 0.4 V (ff).
  - **Boosters' common source on 2.5 kΩ** (50 mV, a common-mode node, so it costs no differential
    gain and adds no differential noise). It lifts fa/fb to give the degenerated sinks their VDSAT.
  - **Second-stage NMOS at L 0.13 µm, W 12 µm** (was L 0.25, W 6). gm/ID rises from 10 to 13.5, so
    the PMOS loads' noise is a smaller share and p2 rises. Thanks to the reverse short-channel VTH,
    o1 stays where the first cut had it (0.52 V at tt, was 0.50 V) although gm/ID rose; the
    degeneration needs that headroom. At L 0.13 and W 4 µm, o1 was 0.11 V higher.
  - **First stage 1.43× the first cut's current** (tail 176 µA, pair 88 µA each), **Cc 2.53 pF**
    (1.7×). gm1/Cc, and so the GBW, falls to about 0.84×. The margin rose from 54° to 81° at
    ff_cold (PGA loops), so the speed goes into margin, and settling holds (below).
  - **Stage 1: the same cell at s = 2** (every width, finger count, current, Cc area and resistor
    width doubled; no m). It also gets a **1.5 pF differential cmim across its outputs**, which
    lowers the second stage's and Rz's ~kT/C_L share, and a **64 µm Cf-to-output TG** (was
    36 µm). That TG's channel noise was 9 % of the stage's output noise.
- **Noise bench shares** (`benches/noise.py`). At tt it prints, beside each stage's OTA term, the
  shares of that stage's output noise power. The groups are: input pair; fold sinks with their
  degeneration; upper sources; second stage; Rz; the rest of the OTA; and everything outside the OTA
  (CMFB, switches, bias, the next stage's input switches). They come from ngspice's per-source
  summary (`noise ... 1`), whose entries are rms volts a source. The device-level entries of the
  OSDI devices are not noise figures (they read about 1e10 × a source's) and are skipped.
- **rppd makes noise**: in the summary, the two Rz together are 6–11 % of a stage's output noise
  power. The sinks' degeneration resistors make most of the fold sinks' share (each 4.7 % against
  the sink device's 2.0 % in stage 1, tt 85 C). The "body thermal noise" entries of `nr1` are nonzero, as the
  signoff notes asked to check.
- **OTA bench at ss_cold** (`benches/ota.sp`). The DC laws on the summing nodes and on cmfb now go
  through 1 MΩ, not 1e12 H. With the inductors, the sign-off's operating point failed at ss_cold
  (Newton first, then the pseudo-transient fallback: "Transient op failed, timestep too small",
  build/ota4/sig_ota_ss_cold). 1 GΩ converged, but the pair's gate leakage then lifted the summing
  nodes by 61 mV at tt (build/ota4/bn6x). With 1 MΩ, every corner and all 40 mismatch samples read.
  The bench's load is now 1.36 pF a side: the first cut's 1.06 pF plus DR-10's 0.3 pF for the drawn
  stage-3 array, **the load the OTA is frozen on** until the extraction gives the number.
- **rppd vmax warning.** The kit's rppd is the R3-CMC model (osdi/r3_cmc.osdi). In
  libs.tech/verilog-a/r3_cmc/r3_cmc.va, `vmax` (default 9.9e9 V; the kit's model card does not set
  it) appears only in a `$warning` in evaluateStatic (lines 688–696). It is in no equation, so the
  resistor's value and noise do not depend on it. The warning can only fire when
  |V(terminal, body)| > 9.9e9 V, which no converged point has. It comes from Newton iterates during
  the operating-point search. In the OTA bench's logs at all five corners (build/ota4/sig_ota_all)
  every warning comes before ngspice's "Starting dynamic gmin stepping", in the first, failed
  Newton attempt. The failed ss_cold run warned for every rppd, including the sinks' resistors at
  0.1 V. A single rppd at 0.6 V (build/ota4/rv.sp) does not warn. Harmless; the cells say so.
- **Reset TG across o1a–o1b** (kept at 10 µm). With Cc at 2.53 pF, the differential
  charge of Cc discharges through the TG (≈1.9 kΩ at ss_cold), 2 Rz (3 kΩ) and the stage's output
  short. Memory of the previous sample (the settle bench's memory row, limit 0.02 %): 0.0004 % at
  ff_hot and 0.0014 % at ss_cold. Stage 1's output short is 20 µm (was 2 µm): with s = 2, Cc is 2 × 5.1 pF, and
  τ ≈ 2.5 pF × 3.4 kΩ = 8.5 ns, about 11 τ in the phase.
- **Stage 1 by hand** (`cells/hacstep_stage1.sp`): Cu1 = 576 fF (19.55 µm square), stage-1 kT/C
  65.0 µV at tt and 69.0 µV at ff (550 fF: 66.7 and 70.8; the first cut: 79.4). 600 fF gave 63.6
  and 67.5 µV, but the settling error at ss_cold rose from 0.0246 % (550 fF) to 0.0412 % (here and
  in the runs below, a percentage of the 1.0 V differential full-scale output step, as the
  README's Results define it); 576 fF reads 0.0317 %: the input's sampling τ, (2.5 kΩ + 0.42 kΩ)
  × C, is in the 5 MS/s run and not in the stretched reference. 576 fF is the smallest step that
  brings the whole sum at ff under the issue's 130 µV (550 fF: 130.4 µV at ff_hot in CI). Every unit is a separate
  instance. The three enable groups use `hacstep_grp` (ph = ps, othb = pab). The OTA is the shared cell at s = 2, on a continuation line (`+ s=2`), so
  the instance line still ends in `hacstep_ota` for pgadeck's parser. Switches are 1.5× the first
  cut's; the wire-load estimates stay in the cell (stage 1 is not drawn). Power at tt: see the
  figures (budget 3.0 mW).

## How it works (as now in cells/)
- **Bias** (`hacstep_bias`): 10 µA into `iref` feeds a plain NMOS diode with 0.1 V of rppd in its
  source (10 kΩ). Every vbn copy (the OTA's sinks, xMfx, and xMn1, xMn2 here) carries the same 0.1 V
  for the same current per resistor width. The vbp mirror xMn1 is held at the reference's VDS by
  its own booster, whose source sits at 0.1 V on 20 kΩ. `vbpc` and `vbnc` come from self-cascode
  generators; xMp2b (L 2.6 µm) now drops about 0.3 V, which the OTA's low-gm/ID upper sources
  need. `vbcm` comes from its own wide-swing diode at the density of the OTA's CM control device.
  The start-up device xMsu carries 1e-11 A or less in operation at every corner (build/ota4/bop.sp).
- **OTA** (`hacstep_ota`, parameter s = 1): PMOS-input folded cascode (tail 176 µA at tt, pair gm/ID
  19) with degenerated fold sinks and regulated NMOS cascodes (boosters W 8 L 1 at 10 µA, common
  source on 2.5 kΩ). PMOS cascodes (W 68 L 0.3) sit on low-gm/ID upper sources on vctl. The NMOS CS
  second stage (W 12 L 0.13, 95 µA a side) has PMOS loads on vbp. Miller Cc is 2.53 pF with a
  1.5 kΩ rppd Rz. A reset TG sits across o1a–o1b. 0.69 mW at tt (s = 1); stage 1's copy at s = 2,
  1.37 mW.
- **First-stage common mode (review case)**: unchanged in principle. `cmfb` drives the cascoded NMOS
  xMctl (20 µA nominal at vbcm); with the fixed 8 µA it feeds the vctl diode, mirrored 1:3 into the
  upper sources. So the one CM loop sets o1's CM at the VGS where the second-stage NMOS carry their
  loads' current. vctl's noise is common to both sides.
- **CMFB** (`hacstep_cmfb`): unchanged (third round).

## Bench
`benches/ota.sp`: the OTA in its worst loop (stage 2, code 511). Each side has Cf 0.64 pF, Cs + Cp
1.0 pF and a **1.36 pF** load (DR-10's +0.3 pF included), with the real CMFB in its amplify phase.
- **DC point**: ideal sources through **1 MΩ** hold the summing nodes at vcmi ± vod/2 and set cmfb to
  outCM − vcm + vbcm (see above for why not 1e12 H or 1 GΩ).
- **Differential loop**: broken at the OTA inputs (antiphase); two-injection solution.
- **Common-mode loop**: broken at the OTA outputs, in phase, with Tian's combination, as in
  benches/loops.py. The margin is the crossover phase's distance from −180° (mod 360).
- **Definitions**: tail_margin_mv = |VDS| − |VDSAT| of the tail; swing_v = the differential p-p range
  over which the 10 Hz gain stays above A0/2; ocm_err_mv = output CM − vcm at DC; i2_ua = the
  second-stage current a side.
- Hand runs: `cd build/ota4 && ./mkhdr.sh && BIAS=bias_new.sp ./run.sh <corner> bench_new.sp ota_new.sp`
  (bench_new.sp, ota_new.sp and bias_new.sp are the copies that went into benches/ and cells/).
  `t.sh` adds .noise with per-device shares (`grp.py`, `nzsum.py`).

## Figures (2026-12-23, ngspice-45, cells as now in cells/)
`signoff sim signoff/hacstep.toml ota -j 1 --out build/ota4/sig_ota_all`, 04:26–04:36 UTC: the
worst loop with the 1.36 pF load, five corners, 8 mismatch samples each.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | target |
|---|---|---|---|---|---|---|
| a0_db | 93.2 | 88.4 | 85.1 | 97.0 | 93.4 | ≥ 75 |
| gbw_mhz (with load) | 111.5 | 167.4 | 95.1 | 130.1 | 87.6 | |
| pm_deg (diff. loop) | 87.0 | 96.3 | 89.9 | 83.2 | 78.8 | ≥ 60 |
| xover_mhz | 33.3 | 36.6 | 26.5 | 41.8 | 31.7 | |
| cmfb_pm_deg | 73.0 | 79.6 | 76.2 | 69.3 | 67.8 | ≥ 45 |
| cm_xover_mhz | 21.3 | 23.4 | 17.2 | 25.3 | 18.9 | |
| tail_margin_mv | 311 | 164 | 177 | 453 | 468 | ≥ 50 |
| swing_v (diff. p-p) | 1.8 | 1.4 | 1.4 | 1.8 | 1.8 | ≥ 1.2 |
| cm1_v | 0.516 | 0.600 | 0.538 | 0.490 | 0.422 | |
| ocm_err_mv (DC) | −1.3 | +5.4 | +1.6 | −3.9 | −9.1 | ±10 |
| i2_ua, nominal | 95.2 | 95.2 | 92.4 | 98.6 | 95.6 | 70 … 130 |
| i2_ua, 8 samples | 90.6 … 97.5 | 90.3 … 97.5 | 88.2 … 94.4 | 93.5 … 101.2 | 91.2 … 97.8 | 70 … 130 |
| power_uw (OTA, s = 1) | 685 | 617 | 610 | 764 | 754 | |
| bias_uw (bias + CMFB + iref) | 53.1 | 46.6 | 47.2 | 58.8 | 59.3 | ≤ 70 |

Under mismatch: swing_v reads 1.2 in one ss_hot sample (the row reads the nominal); ocm_err_mv
spreads −14.4 … +10.7 mV over the 40 samples (σ 3.3–3.8 mV).

Whole PGA (the sign-off's benches, `--out build/ota4/...`). The OTA and bias are as in cells/ in
every run. Stage 1 is marked by its Cu1 and its output cap; **576 fF / 1.5 pF is the one in cells/** (from 08:15 UTC; 550 fF / 1.5 pF before).

| run | command (corner) | stage 1 | time (UTC) | result |
|---|---|---|---|---|
| noise | `signoff sim signoff/hacstep.toml noise --corner tt` (85 C) | 550 fF / 1.0 pF | 04:32–04:36 | 126.6 µV: ktc1 66.7, ota1 63.6, ktc2 47.1, ota2 59.1, ktc3 30.5, ota3 29.8 |
| noise | `... noise --corner tt` | **550 fF / 1.5 pF** | 05:05–05:07 | **125.6 µV**: ktc1 66.7, ota1 61.5, ktc2 47.1, ota2 59.1, ktc3 30.5, ota3 29.8 |
| noise | `... noise --corner ff_cold` | **550 fF / 1.5 pF** | 05:00–05:04 | **131.0 µV**: ktc1 70.8, ota1 64.8, ktc2 49.9, ota2 59.0, ktc3 32.3, ota3 30.8 |
| noise | `... noise --corner ss_hot` | 550 fF / 1.0 pF | 04:37–04:41 | 125.5 µV: ktc1 63.2, ota1 62.9, ktc2 44.7, ota2 63.7, ktc3 29.0, ota3 30.2 |
| noise | `... noise --corner tt` / `ff_cold` | 600 fF / 1.5 pF | 04:42–04:46 | 123.7 / 129.0 µV (ktc1 63.6 / 67.5, ota1 61.1 / 64.2) |
| noise | `... noise --corner tt` | first cut (README, run A) | 2026-12-22 | 169.4 µV |
| loops | `... loops --corner ff_cold` | 550 fF / 1.0 pF | 04:36–04:43 | ota_pm 81.0 … 87.0° (stage 2 code 511: 81.0° at 40.0 MHz; stage 1: 83.0 / 84.3°), cmfb_pm 73.0 … 77.5°, all twelve read |
| loops | `... loops --corner ff_cold` | 600 fF / 1.5 pF | 04:46–04:52 | ota_pm 80.0 … 87.0° (stage 1: 80.0 / 81.3°), cmfb_pm 73.0 … 77.3° |
| settle | `... settle --corner ss_cold` | **550 fF / 1.5 pF** | 05:00–05:05 | error **0.0245 %**, memory 0.0014 %, hold 1.09 ns |
| settle | `... settle --corner tt` | **550 fF / 1.5 pF** | 05:07–05:13 | error **0.0085 %**, memory 0.0007 %, hold 1.06 ns |
| settle, fault cut_tail | `... settle --corner tt` on a copy with tests/faults/cut_tail.patch applied (build/ota4/tree3) | 550 fF / 1.5 pF | 05:07–05:13 | error 17.6 % (fails, as DR-3 asks), hold 0.37 ns |
| settle | `... settle --corner ss_cold` | 550 fF / 1.0 pF | 04:52–05:00 | error 0.0246 %, memory 0.0014 %, hold 1.09 ns |
| settle | `... settle --corner ss_cold` | 600 fF / 1.5 pF | 04:46–04:52 | error 0.0412 %, memory 0.0016 %, hold 1.09 ns |
| settle | `... settle --corner ff_hot` | 550 fF / 1.0 pF | 04:25–04:32 | error 0.0048 %, memory 0.0004 %, hold 1.03 ns |
| settle | `... settle --corner ss_hot` (older benches) | 550 fF / 1.0 pF | 04:21–04:26 | error 0.0247 %, hold 1.08 ns |
| noise | `... noise --corner ff_hot` (--out build/n/ff_hot) | **576 fF / 1.5 pF** | 07:51–07:55 | **129.18 µV**: ktc1 69.0, ota1 64.4, ktc2 49.9, ota2 58.2, ktc3 31.3, ota3 30.5 |
| noise | `... noise --corner tt` | **576 fF / 1.5 pF** | 07:56–08:01 | **123.8 µV**: ktc1 65.0, ota1 61.0, ktc2 47.1, ota2 58.4, ktc3 29.7, ota3 29.4 |
| settle | `... settle --corner ss_cold` | **576 fF / 1.5 pF** | 07:51–07:57 | error **0.0317 %**, memory 0.0017 %, hold 1.09 ns |
| loops | `... loops --corner ff_cold` | **576 fF / 1.5 pF** | 07:56–08:13 | ota_pm 78.7 … 85.6° (stage 1 code 0 / 511: 81.4 / 80.2°; stage 2 code 511: 78.7°), cmfb_pm 71.4 … 77.4°, all twelve read |
| power | `... power --corner tt` | **576 fF / 1.5 pF** | 07:56–07:59 | 2.824 mW |
| power | `... power --corner tt` | 600 fF / 1.5 pF | 04:52–04:56 | 2.824 mW (first cut 1.785; 550 fF without the cap 2.822) |

Noise shares at tt, final cells (the noise bench's print, build/ota4/sig_noise_tt_v3; % of each stage's
amplify-phase output noise power):

| stage | input pair | fold sinks | upper sources | second stage | Rz | rest of OTA | outside the OTA |
|---|---|---|---|---|---|---|---|
| 1 (s = 2) | 37.7 | 15.3 | 21.4 | 10.9 | 6.4 | 2.9 | 5.4 |
| 2 | 22.7 | 9.9 | 12.7 | 19.5 | 9.0 | 2.6 | 23.5 |
| 3 | 30.4 | 13.0 | 17.2 | 19.5 | 10.8 | 3.5 | 5.6 |

Outside the OTA, stage 2's largest terms are its own Cf-to-output TGs (8.4 % together) and stage
3's input TGs (5.4 %): stage 2 still has the first cut's Cf-to-output TG width; stage 1's 64 µm
TG halved that term there.

## Is the common-mode loop positive? (third round, first-cut OTA: no; the readings were the break)
The third round's reading, kept for its method; its figures are for the first-cut OTA, and its decks
(build/ota3) are no longer in the tree. The same
break (OTA outputs, in phase) is now in benches/ota.sp and benches/loops.py.
Runs in build/ota3, tt, the OTA in the stage-2 amplify network (code 511: Cf 0.64 pF, 1.0 pF summing
node to vcm, 1.06 pF load, real CMFB in pa, summing nodes floating with 1 GΩ to vcmi, cmfb node with
the loops bench's 1 GΩ DC law). Deck `cmac.sp`, Tian's probes as in `benches/loops.py`.

| break / condition (first-cut CMFB) | T at 1 kHz | crossover | phase there |
|---|---|---|---|
| OTA outputs, in phase, every path (as loops.py now) | +2.07·10⁴ ∠ +10° | 45.0 MHz | 223° (= −137°) |
| the same, OTA's cmfb pin held (positive path alone) | **−112** (∠ −168°) | 0.97 MHz | 14° |
| the same, summing-node CM held (CMFB path alone) | +2.10·10⁴ ∠ +10° | 44.5 MHz | 220° |
| cmfb pin (the old loops.py / ota.sp break), every path | **−172** (∠ 174°) | 45.2 MHz | 222° |
| OTA outputs, bias lines replaced by ideal copies | +1.74·10⁴ ∠ −18° | 49.7 MHz | −136° |

- **The positive path is real.** Output CM → Cf → the floating summing nodes → input-pair tail (gds) →
  first-stage output → output is a positive loop with gain ≈ 110 at low frequency. The regulated cascodes'
  high Rout1 makes it that strong.
- **The CMFB path is 180 times stronger**, so the whole loop is negative. The kick test below confirms it.
- **Why the cmfb-pin break reads about −170**: the positive loop (gain > 1) stays closed inside the
  forward gain, which flips its sign. T_pin ≈ T_cmfb/(T_pos − 1) ≈ 2·10⁴/110. This is the reading
  first seen, and the "+54…+88° start" of round 2.
- **Why the output-break phase rises from ≈ 0°** instead of falling to −90°: the OTA's output pin couples
  into the vbp line through the Cgd of the 90 µm PMOS loads, and vbp reaches the tail. This path is a local
  loop on the OTA's side of the break, so T has right-half-plane poles. With every bias line an ideal copy
  except vbp, the rising phase is back; with only vbn or only vbpc left real, it is not.
  - It is harmless in closed loop: the kick response with ideal bias lines matches the real one within
    1 mV (`cmkick_ib.sp`).
  - Two consequences follow. The margin is the crossover phase's distance from −180° (mod 360). A "T must
    start near 0°" test is not valid here: the phase at 10 kHz is +20…+70° (tt, ss, ff_cold) and +160° at
    ff_hot.
- **Transient, the answer** (`cmkick_f0.sp`, switched stage 2 at 5 MHz with ideal 10 Ω switches and the
  real SC CMFB, 20 cycles, then 40 fC into each output 20 ns into an amplify phase):
  - with the first-cut CMFB, the CM error peaks at +18.9 mV, rings to −7.1 mV and +1.8 mV, and is within
    0.03 mV by 50 ns: stable and decaying;
  - with the OTA's cmfb pin frozen at the start of the amplify phase (`cmkick_f1.sp`), the output CM
    runs to the rail (1.2 V) within 50 ns. The frozen value is the sampling phase's, so this run shows that
    the CMFB is needed, not the growth rate;
  - with the third-round CMFB (`kick_d.dat`), the error peaks at +18.5 mV, rings to −5.1 mV and +0.6 mV,
    and is within 0.01 mV by 50 ns.
- **No design fault in sign, so the OTA is unchanged.** A cascoded tail, which would cut the positive path,
  does not fit at ss_cold: the tail margin is 164 mV.


## Finds in files this block does not own
- **Stage 2's Cf-to-output TG** (cells/hacstep_stage2.sp) carries 8.4 % of stage
  2's output noise at tt 85 C. Stage 3's input TGs carry 5.4 %. In stage 1, widening that TG from
  36 to 64 µm halved its share. A differential cmim across stage 2's outputs would also cut the
  second stage's and Rz's 28.5 %, as it did in stage 1; its cost is margin (stage 2 is the worst
  loop, 81.0° at ff_cold now). These are the means left to bring the stage-2 OTA term from 59 µV
  to 50 µV.
- **pgadeck.dc_paths**: the 1 GΩ on the summing nodes, which lifted them by the pair's gate
  leakage, is already replaced by 1 MH inductors in the benches' copy. The same cause
  failed benches/ota.sp (above).
- **Stage 1's OTA instance** carries `s=2` on a continuation line. `pgadeck.ota_nodes` and
  `loops.probes` read the line that ends in `hacstep_ota` and keep the continuation, so both work
  as they are (the loops and noise runs above). A parser that joins continuation lines first and
  then matches on the last word (as `pgadeck._instance` does for other cells) would miss it.

## Still missed / open
- **Noise budget**: the row (≤ 150 µV) is met at tt, ss (ss_hot run) and ff (ff_cold run; at 85 C
  ff_cold and ff_hot are the same deck), from 169–187 µV. The issue's budget is missed: tt 125.6 µV
  (budget 120), ff 131.0 µV (budget 130), ss 125.5 µV (with the 1.0 pF cap). By term at tt:
  stage-1 kT/C 66.7 (≤ 65, missed), stage-1 OTA 61.5 (≤ 57, missed), stage-2 kT/C 47.1 (≤ 47),
  stage-2 OTA 59.1 (≤ 50, missed), stage 3 42.6 (≤ 40, missed). Cu1 600 fF would meet the ff
  budget (129.0 µV) but costs ss_cold settling (0.0412 % against 0.05). With 2.8 mW of 3.0
  spent, a larger s for stage 1 does not fit. The means left are in stage 2's file (above) and in stage 2's load.
- **DR-10**: frozen on +0.3 pF a side in benches/ota.sp (pm 83.2° at ff_cold). The PGA loops bench
  still runs the schematic's load (81.0°). The extracted figure is to replace the 0.3 pF.
- **ocm_err_mv** under mismatch: −14.4 … +10.7 mV over the 40 samples against the ±10 mV budget
  (nominal −9.1 … +5.4 mV). This is the DC law of the static bench. The switched output CM at the
  read is the settling bench's.
- **Speed**: the GBW is 0.84× the first cut's. Settling at ss_hot is 0.0247 % (was 0.0135 %), half
  the limit. ss_cold reads 0.0245 % (first cut 0.0072 %). It grows with Cu1 (600 fF: 0.0412 %),
  which points at stage 1's input sampling τ; V1 and V2 agree within 15 µV, so it is no memory. It
  was not split by stage. tt and ff_cold settling were not rerun with
  these cells.
- **The fault cut_tail** was regenerated for the new tail line and applies with `patch -p1`; by
  hand at tt it turns settling to 17.6 %. It was not run through the sign-off's own fault check
  (which reruns the row at every corner).
