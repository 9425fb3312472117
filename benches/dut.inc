* The PGA between the bench's sources and its load (specification, Part 2, "Bench conditions
* common to every bench"): supplies from {vdd}, vcm 0.6 V and vcmi from ideal sources, 10 uA into
* iref drawn from vdd, the pixel-like source (2.5 kOhm, 0.5 pF at each pin) about vcm, and the
* ADC's 1 pF sampling capacitor on each output. A deck drives the node vid (the differential
* input, volts), the phases p1 p1e p2 p2e and the enables.
.param vcmi_v=0.25
vdd  vdd  0 {vdd}
vcm  vcm  0 0.6
vcmi vcmi 0 {vcmi_v}
iref vdd iref 10u
bsp sp 0 v = 0.6 + v(vid)/2
bsn sn 0 v = 0.6 - v(vid)/2
rsp sp inp 2.5k
rsn sn inn 2.5k
cpp inp 0 0.5p
cpn inn 0 0.5p
xdut vdd 0 inp inn outp outn vcm vcmi iref p1 p1e p2 p2e
+ e1_0 e1_1 e1_2 e2b_0 e2b_1 e2b_2 e2t_0 e2t_1 e2t_2 e3b_0 e3b_1 e3b_2
+ e3t_0 e3t_1 e3t_2 e3t_3 e3t_4 e3t_5 e3t_6 e3t_7 e3t_8 e3t_9 e3t_10 e3t_11
+ t_0 t_1 t_2 t_3 t_4 hacstep
cadcp outp 0 1p
cadcn outn 0 1p
* Stage 2 amplifies on p1, which is high at t = 0, so its summing nodes start at vcmi. The SC
* CMFB's control nodes hold only charge: the transient's operating point holds them at 0.35 V
* (.ic), and the start-up aid in pga.inc then sets their sense caps' charge in the first cycle.
* Without the .ic the operating point failed at ss_cold and ff_cold ("Transient op failed,
* timestep too small", trouble with node iref; CI run of 2026-12-23); with it, it converges by
* dynamic gmin there, and the output CM is 0.5 mV (ss_cold) and 0.85 mV (tt) from its steady
* value at the first read, cycle 4 (build/lead/opfix, 2026-12-23). The static benches hold the
* control nodes by their own DC law (pgadeck.py), where .ic has no effect.
.ic v(xdut.xs2.sp)=0.25 v(xdut.xs2.sn)=0.25
.ic v(xdut.xs1.cmfb)=0.35 v(xdut.xs2.cmfb)=0.35 v(xdut.xs3.cmfb)=0.35
