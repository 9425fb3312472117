power: supply power at 5 MS/s, code 511, full-scale signal
* Specification, Part 2, row power: the average of vdd x supply current over 10 whole cycles,
* code 511, full-scale signal (the input alternates between +0.5/8.95 V and -0.5/8.95 V
* differential each cycle, so every stage swings its whole range): bias, OTAs, CMFBs and switch
* drivers, and the 10 uA reference, which the bench draws from vdd.
.include pga.inc

vreg0 dreg_0 0 {vdd}
vreg1 dreg_1 0 {vdd}
vst0 dstep_0 0 {vdd}
vst1 dstep_1 0 {vdd}
vst2 dstep_2 0 {vdd}
vst3 dstep_3 0 {vdd}
vst4 dstep_4 0 {vdd}
vst5 dstep_5 0 {vdd}
vst6 dstep_6 0 {vdd}
vtr0 dtrim_0 0 0
vtr1 dtrim_1 0 0
vtr2 dtrim_2 0 0
vtr3 dtrim_3 0 0
vtr4 dtrim_4 0 {vdd}
vstb dstrobe 0 pulse(0 {vdd} {0.75*tper} 0.2n 0.2n {0.5*tper} {100*tper})
vid vid 0 pulse({-0.5/8.95} {0.5/8.95} {tper-50n} 0.2n 0.2n {tper-0.2n} {2*tper})

.tran 5n 2.6u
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
save v(vdd) i(vdd)
run
* cycles 3..12, after the code is loaded and the pipeline is full
let p = -1000*v(vdd)*i(vdd)
meas tran supply_mw avg p from=600n to=2.6u
.endc
.end
