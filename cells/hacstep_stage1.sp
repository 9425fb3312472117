* hacstep_stage1: first gain stage of Hacstep, the region gain (IHP SG13G2, sg13_lv). Hand-written.
* G1 = (2 + e_0 + e_1 + 2 e_2) / 2: region r0 000 -> 1, r1 001 -> 1.5, r2 011 -> 2, r3 111 -> 3.
* Cu1 = 576 fF (19.55 um square cmim: 1.5 x 382.2 + 0.04 x 78.2 = 576.4 fF): stage-1 kT/C at code
* 511 is 2kT C_node / Cs1^2 with C_node ~8 Cu1 + Cp; the whole input noise at ff 85 C must stay at
* or under 130 uV (issue 6's budget). 550 fF read 66.7 uV at tt and 70.8 uV at ff, and the whole
* sum 130.4 uV at ff; 576 fF reads 69.0 uV at ff and the sum 129.2 uV (signoff sim noise --corner
* ff_hot, 2026-12-23). Cu1 is bounded by settling: the input's sampling tau, 2.9 kOhm x C, is in the
* 5 MS/s run and not in the stretched reference, so the settling error at ss_cold grows with it:
* 0.0246 % at 550 fF, 0.0317 % at 576 fF (signoff sim settle --corner ss_cold, 2026-12-23), 0.0412 %
* at 600 fF (settle.error_pct: a percentage of the 1.0 V differential full-scale output step, not
* of the final value). (The first cut's 375 fF: 79.4 uV.)
* Stage 1 samples the pixel-side input on p1 and amplifies on p2 (ps = p1, pse = p1e, pa = p2).
* Non-flip-around, bottom-plate sampling, constant feedback factor (architecture.md, "One stage"):
*   ps: enabled units' bottom plates take the input; the summing nodes go to vcmi through NMOS
*       switches opened on the early phase pse; Cf's outer plate goes to vcm; outp and outn are
*       shorted and the OTA's first-stage outputs reset (its rs/rsb ports on psbuf/psb).
*   pa: every bottom plate goes to vcm; Cf closes the loop.
*   Disabled units: bottom plates at vcm in both phases, top plates on the summing node, so
*   beta = Cf/(Cf + C_all + Cp) ~ 0.24 at every region.
* Sense: array p (input inp) on the OTA's inn node sp with Cf to outp, array n on inp with Cf to
*   outn: outp - outn = +G (inp - inn).
* Per side, every unit a separate instance (stage-1 matching sets the ratios between regions):
*   Cf1 = 2 Cu1, base 2 Cu1, switched 1 (e_0), 1 (e_1), 2 (e_2) Cu1. Stage 1 is not drawn: the
*   wire loads below are estimates.
* OTA: the shared cell at scale s = 2 (every width, finger count, current and Cc doubled): its
*   first-stage noise power halves; its load (stage 2's sampling caps) does not scale, so its
*   loop is faster than the shared cell's worst loop. ~1.37 mW at tt.
* Switch sizing at ss_cold (TG 19 kOhm*um/W worst over 0.3..0.9 V; NMOS L = 0.13 um at vcmi
*   2.33 kOhm*um), every width 1.5x the first cut's with Cu1:
*   input TGs 7.5 um per unit: all six units in r3 = 45 um = 0.42 kOhm. The input settles
*     through the source's 2.5 kOhm, which also carries the pin's 0.5 pF and the enabled switches'
*     own capacitance, so its time constant grows with the region and the error is not common to
*     the regions: the trim (set at region 1) cannot remove it. Measured after trim (`make regions`,
*     benches/trim.py with region_step=64, 2026-12-24 06:57-07:09 UTC), region 3's gain against
*     region 0's at steps 0 and 64: -0.040 / -0.040 % at ss_hot, -0.048 / -0.045 % at ss_cold, a
*     tenth of base_gain's 0.5 % and between regions, where no step is judged (the regions
*     overlap). Input TGs at twice these widths made it worse: -0.054 / -0.052 % at ss_hot,
*     -0.056 / -0.054 % at ss_cold (`make regions` on a copy, 07:10-07:25 UTC): the source's resistance, not the
*     switch's, sets the time constant, and a wider switch adds capacitance and charge. Cu1 is held
*     by the noise (above) and the window is the bench clock's, so the error stays, with its figure;
*   vcm TGs 18 um per unit: Ron*C = 0.61 ns, in the amplify loop (<= 1/(2 pi 5 x 30 MHz) =
*     1.06 ns); the Cf-to-output TG 64 um: its channel's thermal noise, in series with Cf, was
*     9 % of the stage's output noise at 36 um (noise bench, tt 85 C, build/ota4/sig_noise_tt2).
.subckt hacstep_stage1 vdd vss inp inn outp outn vcm vcmi ps pse pa pae e_0 e_1 e_2
+ vbp vbpc vbnc vbn vbcm

* ---- OTA (scale 2) and CMFB (CMFB: pa = amplify phase, pb = sampling phase) ----
xota  vdd vss sn sp outp outn cmfb psbuf psb vbp vbpc vbnc vbn hacstep_ota
+ s=2
xcmfb vdd vss outp outn cmfb vcm vbcm pa ps hacstep_cmfb

* ---- phase buffers (4 T each); pae is not used inside the stage ----
* psbuf/psb: base input TGs 2 x 15 um, Cf-to-vcm TGs 2 x 18 um, output short 20 um, OTA reset
*   2 x 20 um: about 0.9 pF a line -> 6 um / 12 um
xbps  ps  psbuf psb vdd vss hacstep_phbuf wn=6u wp=12u
* pabuf/pab: base vcm TGs 2 x 36 um, Cf-to-output TGs 2 x 64 um: about 1.6 pF -> 8 um / 16 um;
*   pab also feeds the three group drivers
xbpa  pa  pabuf pab vdd vss hacstep_phbuf wn=8u wp=16u
* psebuf: two 36 um NMOS gates at L = 0.13 um, about 0.15 pF -> 2 um / 4 um
xbpse pse psebuf pseb vdd vss hacstep_phbuf wn=2u wp=4u

* ---- enable groups: driver and the two TGs of each side (hacstep_grp) ----
* unit groups: plates to the stage input on ps AND en, to vcm on pa OR NOT en
* e_0, e_1 (1 Cu1 a side): input 7.5 um, vcm 18 um; gv line 2 x 18 um TGs (~0.3 pF) -> 1.5/3 um
xg_e0 bot_e0p bot_e0n inp inn vcm e_0 ps pab vdd vss hacstep_grp wi=7.5u ngi=1 wv=18u ngv=2
+ wn=1.5u wp=3u
xg_e1 bot_e1p bot_e1n inp inn vcm e_1 ps pab vdd vss hacstep_grp wi=7.5u ngi=1 wv=18u ngv=2
+ wn=1.5u wp=3u
* e_2 (2 Cu1 a side): input 15 um, vcm 36 um; gv line 2 x 36 um (~0.6 pF) -> 3/6 um
xg_e2 bot_e2p bot_e2n inp inn vcm e_2 ps pab vdd vss hacstep_grp wi=15u ngi=2 wv=36u ngv=4
+ wn=3u wp=6u

* ==== side p: input inp, summing node sp (OTA inn), Cf from sp to outp ====
* summing node to vcmi, opened on pse: C_node ~ 5.0 pF (8 Cu1, wiring, OTA gates);
* 36 um at L = 0.13 um = 65 Ohm at ss_cold -> 0.33 ns; 6 fingers, inner drain on sp
xtopp sp vcmi psebuf vss hacstep_nsw w=36u ng=6
* base, 2 Cu1 (always enabled)
xcbp0 sp bot_basep cap_cmim w=19.55u l=19.55u
xcbp1 sp bot_basep cap_cmim w=19.55u l=19.55u
* base switches: input 15 um (7.5 um a unit), vcm 36 um = 0.53 kOhm x 1.15 pF = 0.61 ns (in the loop)
xibp bot_basep inp psbuf psb vdd vss hacstep_tg w=15u ng=2
xvbp bot_basep vcm pabuf pab vdd vss hacstep_tg w=36u ng=4
* switched units: e_0 1 Cu1, e_1 1 Cu1, e_2 2 Cu1
xc_e0p_0 sp bot_e0p cap_cmim w=19.55u l=19.55u
xc_e1p_0 sp bot_e1p cap_cmim w=19.55u l=19.55u
xc_e2p_0 sp bot_e2p cap_cmim w=19.55u l=19.55u
xc_e2p_1 sp bot_e2p cap_cmim w=19.55u l=19.55u
* Cf1: 2 Cu1
xcfp0 sp cfp cap_cmim w=19.55u l=19.55u
xcfp1 sp cfp cap_cmim w=19.55u l=19.55u
* Cf to the output: in the loop, 64 um = 0.3 kOhm x 1.15 pF = 0.35 ns (noise, above)
xfop cfp outp pabuf pab vdd vss hacstep_tg w=64u ng=8
* Cf to vcm in ps: resets Cf only (not in a loop), 18 um = 1.06 kOhm x 1.15 pF = 1.2 ns
xfvp cfp vcm psbuf psb vdd vss hacstep_tg w=18u ng=2
* estimates: bottom plates to the substrate (cmim bottom plate over 365 um2, ~7 fF a unit, and
* route), Cf's outer plate and its route to the output switch, the summing-node route (top plates
* across a ~85 um array, OTA input)
cwbot_basep bot_basep vss 22f
cw_e0p bot_e0p vss 11f
cw_e1p bot_e1p vss 11f
cw_e2p bot_e2p vss 22f
cwfp cfp vss 25f
cwsp sp vss 100f

* ==== side n: input inn, summing node sn (OTA inp), Cf from sn to outn ====
xtopn sn vcmi psebuf vss hacstep_nsw w=36u ng=6
xcbn0 sn bot_basen cap_cmim w=19.55u l=19.55u
xcbn1 sn bot_basen cap_cmim w=19.55u l=19.55u
xibn bot_basen inn psbuf psb vdd vss hacstep_tg w=15u ng=2
xvbn bot_basen vcm pabuf pab vdd vss hacstep_tg w=36u ng=4
xc_e0n_0 sn bot_e0n cap_cmim w=19.55u l=19.55u
xc_e1n_0 sn bot_e1n cap_cmim w=19.55u l=19.55u
xc_e2n_0 sn bot_e2n cap_cmim w=19.55u l=19.55u
xc_e2n_1 sn bot_e2n cap_cmim w=19.55u l=19.55u
xcfn0 sn cfn cap_cmim w=19.55u l=19.55u
xcfn1 sn cfn cap_cmim w=19.55u l=19.55u
xfon cfn outn pabuf pab vdd vss hacstep_tg w=64u ng=8
xfvn cfn vcm psbuf psb vdd vss hacstep_tg w=18u ng=2
* estimates, as side p
cwbot_basen bot_basen vss 22f
cw_e0n bot_e0n vss 11f
cw_e1n bot_e1n vss 11f
cw_e2n bot_e2n vss 22f
cwfn cfn vss 25f
cwsn sn vss 100f

* ---- output short in ps: 20 um TG = 0.95 kOhm at ss_cold. It and the OTA's reset TG discharge
* the differential charge of Cc (2 x 5.1 pF at s = 2) through 2 Rz (2 x 0.75 kOhm) in
* tau ~ 2.5 pF x 3.4 kOhm = 8.5 ns, ~11 tau in the phase (the first cut's 2 um: 9.5 kOhm) ----
xsh outp outn psbuf psb vdd vss hacstep_tg w=20u ng=4
* differential load: 1.5 pF cmim across the outputs (3 pF a side for the differential signal, none
* for the common mode): the OTA's second stage and Rz put ~kT/C_L on the output (31 % of the
* stage's output noise at tt 85 C without it; stage-1 OTA term at tt 80.4 uV without, 67.2 with
* 0.5 pF, 63.6 with 1.0 pF; at ff 66.6 with 1.0 pF, 64.8 with 1.5 pF; build/ota4/sig_noise_*), and
* the s = 2 OTA's doubled gm2 carries it: stage-1 margin at ff_cold 89.6 deg without, 83.0 with
* 1.0 pF, 80.0 with 1.5 pF (and Cu1 600 fF); settling at ss_cold 0.0246 % with 1.0 pF, 0.0245 %
* with 1.5 pF. The output short clears it in ps (0.95 kOhm x 1.5 pF = 1.4 ns)
xcl outp outn cap_cmim w=31.6u l=31.6u
* estimate: output routes to stage 2's input switches
cwop outp vss 30f
cwon outn vss 30f
.ends hacstep_stage1
