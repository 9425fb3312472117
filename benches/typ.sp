typ: code ramp of the whole PGA at typical, one region a run (the project's own row)
* 64 codes of one region (steps c = 0, 2, ..., 126), each held three cycles of 5 MS/s:
*   cycle A samples +0.4/G volts differential, cycle B samples -0.4/G, cycle C flushes the
*   pipeline while the decoder loads the next code at the strobe (gain changes at a frame edge).
* With 1.5 cycles of latency, sample A is at the output at the ADC instant (fall of p2e) of
* cycle B, and sample B at that of cycle C. G = (Vout(A) - Vout(B)) / (0.8/G_ideal): two
* differential DC levels, the output at +/-0.4 V, so offsets cancel (specification, Part 2).
* Figure: gain_error_pct = 100 (G/G_ideal - 1) at each code, before trim (t = 16).
.include pga.inc

.param region=0
.param base={region<0.5 ? 1 : region<1.5 ? 1.5 : region<2.5 ? 2 : 3}
* codes start after n0 = 3 cycles of power-up; a code lasts tc = 3 cycles
.param n0=3 tc={3*tper}
* region bits
vreg0 dreg_0 0 {vdd*(region - 2*floor(region/2))}
vreg1 dreg_1 0 {vdd*floor(region/2)}
* step = 2j: bit 0 low, bit k (k = 1..6) is bit k-1 of j; inputs change 100 ns before the code's first cycle
vst0 dstep_0 0 0
vst1 dstep_1 0 pulse(0 {vdd} {n0*tper-100n+1*tc}  0.2n 0.2n {1*tc-0.2n}  {2*tc})
vst2 dstep_2 0 pulse(0 {vdd} {n0*tper-100n+2*tc}  0.2n 0.2n {2*tc-0.2n}  {4*tc})
vst3 dstep_3 0 pulse(0 {vdd} {n0*tper-100n+4*tc}  0.2n 0.2n {4*tc-0.2n}  {8*tc})
vst4 dstep_4 0 pulse(0 {vdd} {n0*tper-100n+8*tc}  0.2n 0.2n {8*tc-0.2n}  {16*tc})
vst5 dstep_5 0 pulse(0 {vdd} {n0*tper-100n+16*tc} 0.2n 0.2n {16*tc-0.2n} {32*tc})
vst6 dstep_6 0 pulse(0 {vdd} {n0*tper-100n+32*tc} 0.2n 0.2n {32*tc-0.2n} {64*tc})
* trim at its nominal code 16
vtr0 dtrim_0 0 0
vtr1 dtrim_1 0 0
vtr2 dtrim_2 0 0
vtr3 dtrim_3 0 0
vtr4 dtrim_4 0 {vdd}
* the strobe is high across the p1 edge that starts each code's first cycle
vstb dstrobe 0 pulse(0 {vdd} {n0*tper-50n} 0.2n 0.2n 100n {tc})
* input sign: + in cycle A, - in cycle B, 0 in cycle C; edges 50 ns before the cycle starts
vsa spos 0 pulse(0 {vdd} {n0*tper-50n}      0.2n 0.2n {tper-0.2n} {tc})
vsb sneg 0 pulse(0 {vdd} {(n0+1)*tper-50n}  0.2n 0.2n {tper-0.2n} {tc})
bvid vid 0 v = 0.4*(v(spos)-v(sneg))/{vdd} / ({base}*(1 + (2*v(dstep_1)+4*v(dstep_2)+8*v(dstep_3)
+ +16*v(dstep_4)+32*v(dstep_5)+64*v(dstep_6))/({vdd}*64)))

* Newton and truncation tolerance: the project's 1e-4 (signoff/hacstep.toml) costs about three times
* the time of 3e-3 here and moves a gain by 0.014 % (code 128, tt: G/1.5 = 0.999146 at 1e-4,
* 0.999041 at 1e-3, 0.999010 at 3e-3; hand runs of the trim's deck, 2026-12-22), 1/70 of this
* row's bound
.option reltol=3e-3
.tran 5n 39.4u

.control
set num_threads=1
* keep the analog truncation-error tolerance that XSPICE devices would lower (decoder.inc)
set xtrtol=7
* the decoder's .vvp: on a fresh clone, make rtl builds it here, under a lock (the sign-off runs
* several decks at once); the run folder's link to it (cosim*) names the project
shell readlink -m cosim* | sed "s|/build/rtl/.*||" | xargs flock /tmp/hacstep_rtl.lock make -s rtl -C
* the nets that the benches name in the stages (cmfb, the summing nodes, stage 3's series caps'
* inner nets) must be in the netlist this run has, by name: the extracted stage 3 is flat, and a
* missing name prints an 'Error:' line that voids the run (benches/pgadeck.py, check_nets)
shell readlink -m cosim* | sed "s|/build/rtl/.*|/benches/pgadeck.py|" | xargs python3
save v(outp) v(outn)
run
let vd = v(outp) - v(outn)
let tper = 200e-9
let tadc = 196.4e-9
let n0 = 3
let j = 0
while j < 64
  let ta = (n0 + 3*j + 1)*tper + tadc
  let tb = (n0 + 3*j + 2)*tper + tadc
  meas tran va find vd at=$&ta
  meas tran vb find vd at=$&tb
  let err = 100*((va - vb)/0.8 - 1)
  let code = 2*j
  echo "gain_error_pct = $&err"
  echo "step $&code: vout(+) $&va V, vout(-) $&vb V"
  let j = j + 1
end
.endc
.end
