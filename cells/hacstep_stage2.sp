* hacstep_stage2: second gain stage of Hacstep (IHP SG13G2, sg13_lv), written by hand.
* G2 = 1 + n2/64, n2 = 4 eb_2 + 2 eb_1 + eb_0 + 8 (et_0 + et_1 + et_2) = 0..31. Cu2 = 10.01 fF
* (2.53 um square cmim). Stage 2 samples on p2 and amplifies on p1: the top level connects
* ps = p2, pse = p2e, pa = p1, pae = p1e.
* Non-flip-around, bottom-plate sampling, constant feedback factor (architecture.md, "One stage"):
*   ps: enabled units' bottom plates take the input; the summing nodes go to vcmi through NMOS
*       switches opened on the early phase pse; Cf's outer plate goes to vcm; outp and outn are
*       shorted by a 2 um TG, and the OTA's first-stage outputs by its own reset (rs = psbuf).
*   pa: every bottom plate goes to vcm; Cf closes the loop.
*   Disabled units: bottom plates at vcm in both phases, top plates on the summing node, so
*   beta = Cf/(Cf + C_all + Cp) ~ 0.33 at every code.
* Sense: array p (input inp) on the OTA's inn node sp with Cf to outp, array n on inp with Cf to
*   outn: outp - outn = +G (inp - inn) (see hacstep_stage3.sp).
* Per side: Cf2 = 64 Cu2 and base 64 Cu2, each eight eight-unit cells of eight separate
*   instances (every unit its own mismatch draw); binary 1, 2, 4 Cu2 and thermometer 3 x 8 Cu2.
* The six enable groups are hacstep_grp (cells/hacstep_switch.sp): one driver (gi = ps AND en,
*   gv = pa OR NOT en) and the two TGs of each side. The base bank is always enabled, so its TGs
*   take the buffered phases directly.
* Switch sizing at ss_cold (TG 19 kOhm*um/W worst over 0.3..0.9 V; NMOS L = 0.13 um at vcmi
*   2.33 kOhm*um): switches in the amplify loop (bottom plates to vcm, Cf to the output) have
*   Ron*C ~ 0.5 ns, under 1/(2 pi 5 x 45 MHz) = 0.7 ns; input switches the same (stage 1's load).
*   pae is not used inside the stage.
* Stage 2 is not drawn: the c* elements are wire-load estimates, kept until it is.
.subckt hacstep_stage2 vdd vss inp inn outp outn vcm vcmi ps pse pa pae eb_0 eb_1 eb_2
+ et_0 et_1 et_2 vbp vbpc vbnc vbn vbcm

* ---- OTA and CMFB (CMFB: pa = amplify phase, pb = sampling phase) ----
* OTA inputs: inp = sn, inn = sp (see Sense); its first-stage reset follows the sampling phase
xota  vdd vss sn sp outp outn cmfb psbuf psb vbp vbpc vbnc vbn hacstep_ota
xcmfb vdd vss outp outn cmfb vcm vbcm pa ps hacstep_cmfb

* ---- phase buffers (4 T each) ----
* psbuf/psb: base input TGs 2 x 24 um, Cf-to-vcm TGs 2 x 12 um, output short 2 um, OTA reset
* 10 um: about 0.5 pF a line -> 3 um / 6 um
xbps  ps  psbuf psb vdd vss hacstep_phbuf wn=3u wp=6u
* pabuf/pab: base vcm TGs 2 x 24 um, Cf-to-output TGs 2 x 24 um: about 0.7 pF -> 4 um / 8 um;
* pab also feeds the six group drivers (othb)
xbpa  pa  pabuf pab vdd vss hacstep_phbuf wn=4u wp=8u
* psebuf: two 8 um NMOS gates at L = 0.13 um, about 30 fF
xbpse pse psebuf pseb vdd vss hacstep_phbuf wn=1u wp=2u

* ---- the six enable groups: driver and both sides' TGs (ip/in = the stage input) ----
* Each group's TGs keep Ron*C ~ 0.5 ns at ss_cold on the group's bottom plates (n Cu2 a side).
* Drivers: binary TGs up to 1.5 um a side (~40 fF a line): minimum inverters; thermometer TGs
* 3 um a side (~80 fF a line): 0.6 um / 1.2 um output inverters.
* b0, 1 Cu2: 0.4 um TG = 47.5 kOhm at ss_cold x 10 fF = 0.48 ns
xg_b0 bot_b0p bot_b0n inp inn vcm eb_0 ps pab vdd vss hacstep_grp wi=0.4u wv=0.4u wn=0.3u wp=0.6u
* b1, 2 Cu2: 0.75 um TG = 25.3 kOhm x 20 fF = 0.51 ns
xg_b1 bot_b1p bot_b1n inp inn vcm eb_1 ps pab vdd vss hacstep_grp wi=0.75u wv=0.75u wn=0.3u wp=0.6u
* b2, 4 Cu2: 1.5 um TG = 12.7 kOhm x 40 fF = 0.51 ns
xg_b2 bot_b2p bot_b2n inp inn vcm eb_2 ps pab vdd vss hacstep_grp wi=1.5u wv=1.5u wn=0.3u wp=0.6u
* t0..t2, 8 Cu2 each: 3 um TG = 6.3 kOhm x 80 fF = 0.51 ns
xg_t0 bot_t0p bot_t0n inp inn vcm et_0 ps pab vdd vss hacstep_grp wi=3u wv=3u wn=0.6u wp=1.2u
xg_t1 bot_t1p bot_t1n inp inn vcm et_1 ps pab vdd vss hacstep_grp wi=3u wv=3u wn=0.6u wp=1.2u
xg_t2 bot_t2p bot_t2n inp inn vcm et_2 ps pab vdd vss hacstep_grp wi=3u wv=3u wn=0.6u wp=1.2u

* ==== side p: input inp, summing node sp (OTA inn), Cf from sp to outp ====
* summing node to vcmi, opened on pse: C_node ~ 1.9 pF (159 Cu2, wiring, OTA gates);
* 8 um at L = 0.13 um = 290 Ohm at ss_cold -> 0.55 ns; 4 fingers, inner drain on sp
xtopp sp vcmi psebuf vss hacstep_nsw w=8u ng=4
* base bank, 64 Cu2: eight cells of eight separate units
xcbp0 sp bot_basep hacstep_cu2x8
xcbp1 sp bot_basep hacstep_cu2x8
xcbp2 sp bot_basep hacstep_cu2x8
xcbp3 sp bot_basep hacstep_cu2x8
xcbp4 sp bot_basep hacstep_cu2x8
xcbp5 sp bot_basep hacstep_cu2x8
xcbp6 sp bot_basep hacstep_cu2x8
xcbp7 sp bot_basep hacstep_cu2x8
* base switches (always enabled, on the buffered phases): 24 um TG = 0.79 kOhm at ss_cold,
* x 641 fF = 0.51 ns (in the loop); 4 fingers, inner drain on the plate
xibp bot_basep inp psbuf psb vdd vss hacstep_tg w=24u ng=4
xvbp bot_basep vcm pabuf pab vdd vss hacstep_tg w=24u ng=4
* estimate: base bottom plates (0.25 fF a unit) and their route to the substrate
cwbot_basep bot_basep vss 25f
* binary units, each its own instance (switches in xg_b0..xg_b2)
xc_b0p_0 sp bot_b0p cap_cmim w=2.53u l=2.53u
xc_b1p_0 sp bot_b1p cap_cmim w=2.53u l=2.53u
xc_b1p_1 sp bot_b1p cap_cmim w=2.53u l=2.53u
xc_b2p_0 sp bot_b2p cap_cmim w=2.53u l=2.53u
xc_b2p_1 sp bot_b2p cap_cmim w=2.53u l=2.53u
xc_b2p_2 sp bot_b2p cap_cmim w=2.53u l=2.53u
xc_b2p_3 sp bot_b2p cap_cmim w=2.53u l=2.53u
* thermometer units: one eight-unit cell a group (switches in xg_t0..xg_t2)
xc_t0p sp bot_t0p hacstep_cu2x8
xc_t1p sp bot_t1p hacstep_cu2x8
xc_t2p sp bot_t2p hacstep_cu2x8
* estimates: bottom plates to the substrate (0.25 fF a unit) and route
cw_b0p bot_b0p vss 0.75f
cw_b1p bot_b1p vss 1f
cw_b2p bot_b2p vss 1.5f
cw_t0p bot_t0p vss 2.5f
cw_t1p bot_t1p vss 2.5f
cw_t2p bot_t2p vss 2.5f
* Cf2, 64 Cu2: eight cells of eight separate units
xcfp0 sp cfp hacstep_cu2x8
xcfp1 sp cfp hacstep_cu2x8
xcfp2 sp cfp hacstep_cu2x8
xcfp3 sp cfp hacstep_cu2x8
xcfp4 sp cfp hacstep_cu2x8
xcfp5 sp cfp hacstep_cu2x8
xcfp6 sp cfp hacstep_cu2x8
xcfp7 sp cfp hacstep_cu2x8
* Cf to the output: in the loop, 24 um = 0.79 kOhm x 641 fF = 0.51 ns
xfop cfp outp pabuf pab vdd vss hacstep_tg w=24u ng=4
* Cf to vcm in ps: resets Cf only (not in a loop), 12 um = 1.6 kOhm x 0.64 pF = 1.0 ns
xfvp cfp vcm psbuf psb vdd vss hacstep_tg w=12u ng=2
* estimate: Cf outer plate to the substrate and its route to the output switch
cwfp cfp vss 25f
* estimate: summing-node route (top plates across the array, OTA input)
cwsp sp vss 40f

* ==== side n: input inn, summing node sn (OTA inp), Cf from sn to outn ====
* summing node to vcmi, as side p: 8 um at L = 0.13 um, 0.55 ns on ~1.9 pF
xtopn sn vcmi psebuf vss hacstep_nsw w=8u ng=4
* base bank, 64 Cu2: eight cells of eight separate units
xcbn0 sn bot_basen hacstep_cu2x8
xcbn1 sn bot_basen hacstep_cu2x8
xcbn2 sn bot_basen hacstep_cu2x8
xcbn3 sn bot_basen hacstep_cu2x8
xcbn4 sn bot_basen hacstep_cu2x8
xcbn5 sn bot_basen hacstep_cu2x8
xcbn6 sn bot_basen hacstep_cu2x8
xcbn7 sn bot_basen hacstep_cu2x8
* base switches: 24 um TG, 0.51 ns on 641 fF, as side p
xibn bot_basen inn psbuf psb vdd vss hacstep_tg w=24u ng=4
xvbn bot_basen vcm pabuf pab vdd vss hacstep_tg w=24u ng=4
* estimate: base bottom plates (0.25 fF a unit) and their route to the substrate
cwbot_basen bot_basen vss 25f
* binary units, each its own instance (switches in xg_b0..xg_b2)
xc_b0n_0 sn bot_b0n cap_cmim w=2.53u l=2.53u
xc_b1n_0 sn bot_b1n cap_cmim w=2.53u l=2.53u
xc_b1n_1 sn bot_b1n cap_cmim w=2.53u l=2.53u
xc_b2n_0 sn bot_b2n cap_cmim w=2.53u l=2.53u
xc_b2n_1 sn bot_b2n cap_cmim w=2.53u l=2.53u
xc_b2n_2 sn bot_b2n cap_cmim w=2.53u l=2.53u
xc_b2n_3 sn bot_b2n cap_cmim w=2.53u l=2.53u
* thermometer units: one eight-unit cell a group (switches in xg_t0..xg_t2)
xc_t0n sn bot_t0n hacstep_cu2x8
xc_t1n sn bot_t1n hacstep_cu2x8
xc_t2n sn bot_t2n hacstep_cu2x8
* estimates: bottom plates to the substrate (0.25 fF a unit) and route
cw_b0n bot_b0n vss 0.75f
cw_b1n bot_b1n vss 1f
cw_b2n bot_b2n vss 1.5f
cw_t0n bot_t0n vss 2.5f
cw_t1n bot_t1n vss 2.5f
cw_t2n bot_t2n vss 2.5f
* Cf2, 64 Cu2: eight cells of eight separate units
xcfn0 sn cfn hacstep_cu2x8
xcfn1 sn cfn hacstep_cu2x8
xcfn2 sn cfn hacstep_cu2x8
xcfn3 sn cfn hacstep_cu2x8
xcfn4 sn cfn hacstep_cu2x8
xcfn5 sn cfn hacstep_cu2x8
xcfn6 sn cfn hacstep_cu2x8
xcfn7 sn cfn hacstep_cu2x8
* Cf to the output (24 um, 0.51 ns, in the loop) and to vcm in ps (12 um, 1.0 ns), as side p
xfon cfn outn pabuf pab vdd vss hacstep_tg w=24u ng=4
xfvn cfn vcm psbuf psb vdd vss hacstep_tg w=12u ng=2
* estimate: Cf outer plate to the substrate and its route to the output switch
cwfn cfn vss 25f
* estimate: summing-node route (top plates across the array, OTA input)
cwsn sn vss 40f

* ---- output short in ps: 2 um TG = 9.5 kOhm at ss_cold (as in hacstep_stage3.sp) ----
xsh outp outn psbuf psb vdd vss hacstep_tg w=2u
* estimate: output routes to stage 3's input switches
cwop outp vss 30f
cwon outn vss 30f
.ends hacstep_stage2
