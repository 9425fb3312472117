* hacstep_ota: fully differential two-stage OTA of Hacstep (IHP SG13G2, sg13_lv devices)
* PMOS-input folded cascode, NMOS common-source second stage, Miller Cc with an rppd nulling
* resistor. outp = +A (inp - inn). One cell for all three stages, sized at its worst loop
* (stage 2 at code 511: beta ~0.39 into ~1.55 pF a side).
*
* Common mode. The folded cascode's outputs o1a/o1b are high-impedance nodes that bias the
* second-stage NMOS gates; their common mode must be set by a loop, not by matching the upper
* and lower current sources. Here the output CMFB acts on the FIRST stage: cmfb drives xMctl,
* whose current is mirrored (xMpd -> xMpxa/xMpxb, the inversion the two stages need) into the
* folded cascode's upper sources. The one CM loop thus passes through both stages: it holds the
* output CM at vcm (via the SC CMFB) and, in doing so, sets o1 CM to the VGS at which the
* second-stage NMOS carry exactly their PMOS loads' current. A 1% error between upper and lower
* sources now moves cmfb by ~1.2 uA / 0.7 mS = 2 mV instead of moving o1 by 0.2 V. Chosen over
* a second, local loop because it needs no second reference and no second compensation: the
* CM loop is compensated by the same Miller caps as the differential loop.
*
* Gain: the NMOS side of the fold is a regulated cascode (one-transistor booster a side), since the
* kit's NMOS gm/gds is only ~17-26 at these VDS: A1 ~1000 instead of ~190, A0 86-94 dB over corners.
* Currents (tt): tail 115 (123 seen), upper sources 2 x 60 (20 fixed + 40 controlled), control
* branch 20, boosters 2 x 10, second stage 2 x 90 (98 seen) -> ~476 uA, 0.57 mW at 1.2 V seen at tt
* (budget 0.6 mW).
* Reset (rs high, rsb low: the stage's sampling phase): a TG across o1a-o1b. With the stage's
* output short it clears the differential state of the first-stage outputs and of Cc, so no trace
* of the previous sample is left when the loop closes.
.subckt hacstep_ota vdd vss inp inn outp outn cmfb rs rsb vbp vbpc vbnc vbn
* --- first stage -------------------------------------------------------------------------
* tail: 115 uA at the vbp density (1 uA/um, L 0.5; 123 uA seen at tt, its VDS 0.46 V against the
* reference's 0.25 V); 23 fingers, not 24, centre the output CM error over corners (-6..+3 mV);
* moderate inversion keeps VDSAT ~0.15 V, since at ss_cold 1.08 V with vcmi 0.25 V only ~0.33 V is left
xMt   tail vbp vdd vdd sg13_lv_pmos w=115u l=0.5u ng=23
* input pair: 60 uA each, gm/ID ~18 (W 96 um, L 0.3 um) -> gm1 ~1.1 mS; GBW = gm1/(2 pi Cc)
xMia  fa inp tail vdd sg13_lv_pmos w=96u l=0.3u ng=12
xMib  fb inn tail vdd sg13_lv_pmos w=96u l=0.3u ng=12
* lower sources: 120 uA = tail/2 + 60 folded; L 1 um at 1.25 uA/um (vbn density, 12 unit
* fingers): VDSAT ~0.14-0.16 V; their drains fa/fb sit at the booster's VGS (0.22 ff_hot .. 0.37 V
* ss_cold), which is the VDS of the diode reference in hacstep_bias, so they copy iref x12 exactly
xMna  fa vbn vss vss sg13_lv_nmos w=96u l=1u ng=12
xMnb  fb vbn vss vss sg13_lv_nmos w=96u l=1u ng=12
* NMOS cascodes: 60 uA at 0.75 uA/um, L 0.5 um (weak inversion, VDSAT ~0.1 V); regulated
* (gain-boosted) by xMba/xMbb below, so their own low gm/gds (~17) no longer sets Rout1
xMca  o1a ga fa vss sg13_lv_nmos w=80u l=0.5u ng=16
xMcb  o1b gb fb vss sg13_lv_nmos w=80u l=0.5u ng=16
* boosters (regulated cascode): CS NMOS, gate fa, drain = cascode gate; fa settles at its VGS.
* W 8 L 1 at 10 uA (1.25 uA/um, the vbn density): VGS ~0.2 V at ff_hot .. ~0.37 V at ss_cold,
* above the sinks' VDSAT and below o1 - VDSAT(cascode) at every corner; gain gm/gds ~20
xMba  ga fa vss vss sg13_lv_nmos w=8u l=1u
xMbb  gb fb vss vss sg13_lv_nmos w=8u l=1u
* booster loads: 10 uA at the vbp density (two unit fingers); also the cascode-gate recovery
* current after slewing (~0.1 pF over 0.4 V in ~4 ns)
xMbla ga vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xMblb gb vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
* PMOS cascodes: 60 uA, 2 uA/um at L 0.3 um; gate vbpc sets ta/tb ~0.25 V below vdd
xMpca o1a vbpc ta vdd sg13_lv_pmos w=30u l=0.3u ng=6
xMpcb o1b vbpc tb vdd sg13_lv_pmos w=30u l=0.3u ng=6
* upper sources, fixed part: 20 uA at the vbp density (keeps the stage alive if cmfb is low)
xMpta ta vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xMptb tb vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
* upper sources, controlled part: 40 uA each, mirrored 2:1 from xMpd
xMpxa ta vctl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xMpxb tb vctl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
* CM control: cmfb at vbcm (nominal) -> 20 uA in four unit fingers (1.25 uA/um, weak inversion,
* the vbcm reference's density): gm ~0.35 mS, x2 mirror -> 0.7 mS per side, so a 1% (1.2 uA)
* error between upper and lower sources shifts cmfb (and the output CM) by ~2 mV
xMctl nctl cmfb vss vss sg13_lv_nmos w=16u l=1u ng=4
* cascode of the control device: holds its VDS at ~0.2 V like the vbcm reference (DIBL)
xMctc vctl vbnc nctl vss sg13_lv_nmos w=13.2u l=0.3u ng=2
xMpd  vctl vctl vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
* --- second stage ------------------------------------------------------------------------
* NMOS CS: ~98 uA (tt), W 6 um L 0.25 um -> gm2 ~1 mS (gm/ID ~10); o1 CM lands at its VGS,
* 0.42 V ff_hot .. 0.57 V ss_cold: L 0.25 (reverse short-channel VTH, +50 mV against L 0.5) buys
* the headroom for booster VGS + cascode VDSAT under o1; costs A2 (gm/gds 20 against 25)
xM2a  outp o1a vss vss sg13_lv_nmos w=6u l=0.25u ng=2
xM2b  outn o1b vss vss sg13_lv_nmos w=6u l=0.25u ng=2
* PMOS loads: 90 uA at the vbp density; also the slew current of a rising output
xMp2a outp vbp vdd vdd sg13_lv_pmos w=90u l=0.5u ng=18
xMp2b outn vbp vdd vdd sg13_lv_pmos w=90u l=0.5u ng=18
* --- compensation -------------------------------------------------------------------------
* Cc ~1.49 pF (31.5 um square cmim): GBW ~ gm1/(2 pi Cc) ~120 MHz
* Rz ~1.5 kOhm rppd (w 1 um, l 5.5 um): ~1/gm2 (1 + CL/Cc), LHP zero at or above p2
xRza  o1a za vss rppd w=1u l=5.5u
xRzb  o1b zb vss rppd w=1u l=5.5u
xCca  za outp cap_cmim w=31.5u l=31.5u
xCcb  zb outn cap_cmim w=31.5u l=31.5u
* --- reset of the first-stage outputs in the sampling phase -------------------------------
* TG o1a-o1b (NMOS L 0.5 um, PMOS L 0.25 um, as the stages' TGs; o1 sits at 0.42-0.57 V, in the
* dead band of short devices at ss_cold): W 10 um, ~1.9 kOhm worst at ss_cold; with Cc 1.5 pF and
* Rz in series the differential state decays with tau ~ 5 ns, ~19 tau in the 97.5 ns phase
xMra  o1a rs  o1b vss sg13_lv_nmos w=10u l=0.5u ng=2
xMrb  o1a rsb o1b vdd sg13_lv_pmos w=10u l=0.25u ng=2
.ends hacstep_ota
