* The whole PGA as every transient bench sees it: the macro and its stages, the bench's sources
* and load (dut.inc), the bench clock (clock.inc), and the RTL decoder in d_cosim driving the
* enables (decoder.inc; the one truth of the code mapping). A deck that includes this drives
* the node vid and the decoder's inputs dstrobe, dreg_*, dstep_*, dtrim_*.
.include ../cells/hacstep.sp
.include ../cells/hacstep_switch.sp
.include ../cells/hacstep_stage1.sp
.include ../cells/hacstep_stage2.sp
.include ../cells/hacstep_stage3.sp
.include dut.inc
.include clock.inc
.include decoder.inc
* the decoder is clocked by p1 and released from reset after the first 50 ns
edclk dclk 0 p1 0 1
vdrst drst_n 0 pwl(0 0 50n 0 50.2n {vdd})
* Start-up aid of the transient benches (not part of the macro): over the first cycle and a
* quarter, each stage's CMFB control node is held by a 1 mS ideal conductance to the SC CMFB's own
* steady law, cmfb = vbcm + outCM - vcm, and then let go over 1 ns. The operating point and the
* first cycle thus leave each sense cap Cs at vbcm - vcm, its steady charge, and the output CM at
* its steady value; left to the refresh caps alone, the CM started 0.32 V off and halved each cycle
* (-319, -160, -81, -41, -20 mV at the ADC instants of cycles 1 to 5 at tt). The benches read
* their first code at cycle 4.
.param taid={1.25*tper}
vaid aid 0 pwl(0 1 {taid} 1 {taid+1n} 0)
baid1 xdut.xs1.cmfb 0 i = 1m*v(aid)*(v(xdut.xs1.cmfb) - v(xdut.vbcm) - (v(xdut.o1p) + v(xdut.o1n))/2 + v(vcm))
baid2 xdut.xs2.cmfb 0 i = 1m*v(aid)*(v(xdut.xs2.cmfb) - v(xdut.vbcm) - (v(xdut.o2p) + v(xdut.o2n))/2 + v(vcm))
baid3 xdut.xs3.cmfb 0 i = 1m*v(aid)*(v(xdut.xs3.cmfb) - v(xdut.vbcm) - (v(outp) + v(outn))/2 + v(vcm))
