* hacstep_switch: shared leaf cells of the three Hacstep gain stages (IHP SG13G2, sg13_lv).
*   hacstep_tg     CMOS transmission gate for nodes at the signal or at vcm (0.3..0.9 V)
*   hacstep_nsw    NMOS switch for the summing nodes at vcmi (0.25 V)
*   hacstep_inv    inverter;  hacstep_nand2  two-input NAND
*   hacstep_drv    per-group switch driver (one for both sides of a group)
*   hacstep_phbuf  phase buffer: a phase and its complement, on vdd
*   hacstep_grp    one enable group's switches and driver, both sides (the stages' repeated group)
*   hacstep_cu2x8  stage 2's 8-unit cell (stage 3's units are in its array, hacstep_array3.sp)
* Switch choice (ss, -20 C, 1.08 V; Ron of W = 1 um, 10 mV across, gates at the rails, measured
* in build/stages/ron.sp): NMOS L = 0.5 um 38 k at 0.6 V, 143 k at 0.65 V; PMOS L = 0.25 um 38 k at
* 0.6 V, 11 k at 0.75 V; the TG with Wn = Wp = W is at most 19 kOhm*um/W over 0.2..1.0 V (worst at
* 0.60..0.65 V), so every switch at the signal or at vcm is a TG sized by W >= 19k*C/tau.
* NMOS L = 0.13 um at 0.25 V: 2.33 kOhm*um, so the vcmi switches are short NMOS.
* Junction areas follow the kit's own pre-layout formula (z1 = 0.34 um end diffusion, z2 = 0.38 um
* shared diffusion): ng = 1 -> both ends z1; ng even -> the drain (inner, shared) is terminal "a",
* the source ends are outer. Terminal a is always the capacitor side (bottom plate, Cf plate or
* summing node), so those nodes carry the smaller, inner junctions.

* ---- transmission gate: a = capacitor side, b = driven side (input, vcm, output) ----
.subckt hacstep_tg a b g gb vdd vss w=1u ng=1
.param wf={w/ng}
.param ja={ng==1 ? wf*0.34u : wf*0.19u*ng}
.param jpa={ng==1 ? 2*(wf+0.34u) : (wf+0.38u)*ng}
.param jb={ng==1 ? wf*0.34u : wf*(0.68u+(ng-2)/2*0.38u)}
.param jpb={ng==1 ? 2*(wf+0.34u) : 2*(wf*(2+(ng-2)/2)+0.68u+(ng-2)/2*0.38u)}
* NMOS L = 0.5 um: its threshold is lower than at L = 0.13 um (reverse short-channel effect)
xn a g  b vss sg13_lv_nmos w={w} l=0.5u  ng={ng} ad={ja} as={jb} pd={jpa} ps={jpb}
* PMOS L = 0.25 um, same W: the two halves cross at 0.60..0.65 V at ss_cold
xp a gb b vdd sg13_lv_pmos w={w} l=0.25u ng={ng} ad={ja} as={jb} pd={jpa} ps={jpb}
.ends hacstep_tg

* ---- NMOS switch to vcmi: a = summing node (inner drain), b = vcmi ----
.subckt hacstep_nsw a b g vss w=1u ng=1
.param wf={w/ng}
.param ja={ng==1 ? wf*0.34u : wf*0.19u*ng}
.param jpa={ng==1 ? 2*(wf+0.34u) : (wf+0.38u)*ng}
.param jb={ng==1 ? wf*0.34u : wf*(0.68u+(ng-2)/2*0.38u)}
.param jpb={ng==1 ? 2*(wf+0.34u) : 2*(wf*(2+(ng-2)/2)+0.68u+(ng-2)/2*0.38u)}
* L = 0.13 um: 0.83 V of gate drive above a 0.25 V source even at 1.08 V
xn a g b vss sg13_lv_nmos w={w} l=0.13u ng={ng} ad={ja} as={jb} pd={jpa} ps={jpb}
.ends hacstep_nsw

* ---- logic on vdd, L = 0.13 um ----
.subckt hacstep_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends hacstep_inv

.subckt hacstep_nand2 a b y vdd vss wn=0.6u wp=0.6u
* series NMOS at twice the inverter width, parallel PMOS at the inverter's
xn1 y a m vss sg13_lv_nmos w={wn} l=0.13u
xn2 m b vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends hacstep_nand2

* ---- per-group driver, shared by the p and n halves of one group ----
* gi  = ph AND en          (to-input TG of a unit group; to-output TG of a trim bit)
* gv  = NOT(othb AND en) = oth OR NOT en   (to-vcm TG), othb = complement of the other phase
* gib, gvb: complements for the PMOS halves. A disabled group holds gv high in both phases.
* 12 transistors. wn/wp: output inverter widths, set by the TG gate load (about 2 x W x 2 sides).
.subckt hacstep_drv ph othb en gi gib gv gvb vdd vss wn=0.3u wp=0.6u
xa  ph   en gib vdd vss hacstep_nand2 wn={2*wn} wp={wp}
xai gib  gi     vdd vss hacstep_inv   wn={wn}   wp={wp}
xb  othb en gv  vdd vss hacstep_nand2 wn={2*wn} wp={wp}
xbi gv   gvb    vdd vss hacstep_inv   wn={wn}   wp={wp}
.ends hacstep_drv

* ---- phase buffer: y = buffered phase, yb = its complement (two inverters, 4 T) ----
.subckt hacstep_phbuf a y yb vdd vss wn=1u wp=2u
xi1 a  yb vdd vss hacstep_inv wn={wn/2} wp={wp/2}
xi2 yb y  vdd vss hacstep_inv wn={wn}   wp={wp}
.ends hacstep_phbuf

* ---- one enable group: its driver and the two TGs of each side ----
* The repeated group of every stage (and of the trim bits). bp/bn: the group's bottom-plate nets of
* side p and side n; ip/in: what the plates take while gi is high (the stage input for a unit group,
* the stage output for a trim bit); vcm: what they take while gv is high; en: the group's enable;
* ph/othb: the phase that connects the plates to ip/in, and the complement of the other phase (unit
* group: ps, pab; trim bit: pa, psb). Sizes are the instance's: wi/ngi the TGs to ip/in, wv/ngv the
* TGs to vcm, wn/wp the driver's output inverters.
.subckt hacstep_grp bp bn ip in vcm en ph othb vdd vss wi=1u ngi=1 wv=1u ngv=1 wn=0.3u wp=0.6u
xd  ph othb en gi gib gv gvb vdd vss hacstep_drv wn={wn} wp={wp}
xip bp ip  gi gib vdd vss hacstep_tg w={wi} ng={ngi}
xvp bp vcm gv gvb vdd vss hacstep_tg w={wv} ng={ngv}
xin bn in  gi gib vdd vss hacstep_tg w={wi} ng={ngi}
xvn bn vcm gv gvb vdd vss hacstep_tg w={wv} ng={ngv}
.ends hacstep_grp

* ---- 8-unit cell of stage 2 ----
* Cu2 = 10 fF: 2.53 um square, 1.5 x 6.401 + 0.04 x 10.12 = 10.01 fF; eight separate instances
* (eight mismatch draws). Stage 3's units live in its array cell (cells/hacstep_array3.sp).
.subckt hacstep_cu2x8 top bot
xc0 top bot cap_cmim w=2.53u l=2.53u
xc1 top bot cap_cmim w=2.53u l=2.53u
xc2 top bot cap_cmim w=2.53u l=2.53u
xc3 top bot cap_cmim w=2.53u l=2.53u
xc4 top bot cap_cmim w=2.53u l=2.53u
xc5 top bot cap_cmim w=2.53u l=2.53u
xc6 top bot cap_cmim w=2.53u l=2.53u
xc7 top bot cap_cmim w=2.53u l=2.53u
.ends hacstep_cu2x8
