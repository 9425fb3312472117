Hacstep OTA bench: hacstep_ota in its worst loop (stage 2, code 511), with hacstep_bias and hacstep_cmfb
* Network (each side): Cf 0.64 pF from the output to the opposite summing node, Cs + Cp 1.0 pF from
* the summing node to vcm, load 1.36 pF (Cs3 0.96 pF + 0.1 pF wiring + 0.3 pF for the drawn stage-3
* array's routes, design review DR-10, until its extraction gives the number) plus the CMFB's own
* sense caps: ~1.85 pF a side with Cf (1 - beta); beta ~0.39. The CMFB sits in its amplify phase.
* DC: the summing nodes get vcmi + or - vod/2 and cmfb gets outCM - vcm + vbcm (the SC CMFB's
* steady state) from ideal sources through 1 MOhm (fourth round). The first cut's 1e12 H paths
* were DC-correct, but at ss_cold the operating point's Newton steps failed on them and the
* pseudo-transient fallback could not move a 1e12 H inductor ("Transient op failed, timestep too
* small" under the sign-off, build/ota4/sig_ota_ss_cold); 1 GOhm converged but the input pair's
* gate leakage (~60 pA) then lifted the summing nodes by 61 mV at tt. 1 MOhm: leakage x 1 MOhm < 0.1 mV,
* and against the 1 pF nodes its corner is ~0.2 MHz, two decades under every crossover read here;
* the two-injection loop solution below counts it as part of the network.
* Loop gains: two-injection break (series V, shunt I) solved for the forward gain A, the
* source impedance Zx and the load Zy; T = -A / (1 + Zx/Zy) (checked against a toy loop with an
* analytic answer). Differential loop broken at the OTA inputs (antiphase). Common-mode loop (third
* round) broken at the OTA OUTPUTS, injected in phase, summing nodes floating: every CM path is
* inside it (the CMFB's, and the positive one output CM -> Cf -> summing CM -> tail -> output), as in
* benches/loops.py. Breaking at the cmfb pin instead leaves that positive path (loop gain ~100 at
* tt) closed inside the forward gain; it flips the sign and reads T ~ -170 (an apparent positive
* loop) although the whole loop is negative (build/ota3: cmac.sp, and the CM kick cmkick_f0.sp).
* Figures: a0_db and gbw_mhz from Vout_d/Vin_d at the OTA pins (open loop, with this load);
* pm_deg, xover_mhz (differential loop); cmfb_pm_deg, cm_xover_mhz (whole CM loop, CMFB as in its
* amplify phase: sense caps only on cmfb). cmfb_pm_deg is the distance of the crossover phase from
* -180 deg (mod 360): the phase of this T RISES from ~0 deg at low frequency (the OTA output pin ->
* Cgd of the PMOS loads -> vbp line -> tail -> output path is a local loop on the OTA's side of the
* break, so T has right-half-plane poles; with the bias lines replaced by ideal copies T is a plain
* loop, 0 -> -90 deg, and the CM kick response is unchanged, build/ota3/cmkick_ib.sp);
* cm_loop_ph10k_deg prints the phase at 10 kHz. tail_margin_mv = |VDS| - |VDSAT| of the tail;
* swing_v = differential output range (peak to peak) over which the low-frequency gain stays
* above A0/2; cm1_v = first-stage output CM; ocm_err_mv = output CM - vcm (= cmfb - vbcm);
* i2_ua = second-stage current a side; power_uw = OTA supply power.
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
iref vdd iref 10u
vcm  vcm  0 0.6
vcmi vcmi 0 0.25
vpa  pa   0 {vdd}
vpb  pb   0 0
xb vdd 0 iref vbp vbpc vbnc vbn vbcm hacstep_bias
* reset off (rs low, rsb high): the amplify phase
xo vdda 0 inp inn lop lon cmfb 0 vdda vbp vbpc vbnc vbn hacstep_ota
xc vdd 0 outp outn cmfb vcm vbcm pa pb hacstep_cmfb
* feedback network and load (each side): worst loop by default; the lightest loops are the same
* deck with cf/csum/cl changed (stage 1 code 0: 0.75p/2.375p/0.84p, beta 0.24; stage 3 code 0:
* 0.475p/0.964p/1.2p, beta 0.33, ADC 1 pF + 0.2 pF wiring; the first cut's worst loop: cl 1.06p)
.param cf=0.64p csum=1.0p cl=1.36p
cfp outp sn {cf}
cfn outn sp {cf}
csn sn vcm {csum}
csp sp vcm {csum}
clp outp 0 {cl}
cln outn 0 {cl}
* DC only: summing nodes and cmfb
edn dcn 0 vol='v(vcmi)+(v(outp)-v(outn))/2'
edp dcp 0 vol='v(vcmi)-(v(outp)-v(outn))/2'
rdn dcn sn 1e6
rdp dcp sp 1e6
ecm dcc 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
rcm dcc cmfb 1e6
* injections: differential at the OTA inputs (antiphase), common mode at the OTA outputs (in phase)
vin inn sn dc 0 ac 0
vip inp sp dc 0 ac 0
iin 0 inn dc 0 ac 0
iip 0 inp dc 0 ac 0
vlcp outp lop dc 0 ac 0
vlcn outn lon dc 0 ac 0
ilcp 0 outp dc 0 ac 0
ilcn 0 outn dc 0 ac 0
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let tail_margin_mv = (abs(@n.xo.xmt.nsg13_lv_pmos[vds]) - abs(@n.xo.xmt.nsg13_lv_pmos[vdss]))*1000
let cm1_v = (v(xo.o1a)+v(xo.o1b))/2
let ocm_err_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
let i2_ua = @n.xo.xm2a.nsg13_lv_nmos[ids]*1e6
let power_uw = -i(vdda)*v(vdda)*1e6
let bias_uw = -(i(vdd)*v(vdd))*1e6
let vbcm_v = v(vbcm)
let cmfb_v = v(cmfb)
echo "tail_margin_mv = $&tail_margin_mv"
echo "cm1_v = $&cm1_v"
echo "ocm_err_mv = $&ocm_err_mv"
echo "i2_ua = $&i2_ua"
echo "power_uw = $&power_uw"
echo "bias_uw = $&bias_uw"
* differential loop: run 1 voltage, run 2 current injection
alter @vin[acmag]=0.5
alter @vip[acmag]=-0.5
ac dec 20 10 10g
set pd1 = $curplot
alter @vin[acmag]=0
alter @vip[acmag]=0
alter @iin[acmag]=0.5
alter @iip[acmag]=-0.5
ac dec 20 10 10g
set pd2 = $curplot
alter @iin[acmag]=0
alter @iip[acmag]=0
* whole CM loop: run 1 voltage, run 2 current injection, in phase at the OTA outputs
alter @vlcp[acmag]=1
alter @vlcn[acmag]=1
ac dec 20 10 10g
set pc1 = $curplot
alter @vlcp[acmag]=0
alter @vlcn[acmag]=0
alter @ilcp[acmag]=1
alter @ilcn[acmag]=1
ac dec 20 10 10g
set pc2 = $curplot
alter @ilcp[acmag]=0
alter @ilcn[acmag]=0
setplot $pd1
let vx1 = {$pd1}.v(sn)-{$pd1}.v(sp)
let vy1 = {$pd1}.v(inn)-{$pd1}.v(inp)
let i1 = -({$pd1}.i(vin)-{$pd1}.i(vip))
let vx2 = {$pd2}.v(sn)-{$pd2}.v(sp)
let vy2 = {$pd2}.v(inn)-{$pd2}.v(inp)
let i2 = -({$pd2}.i(vin)-{$pd2}.i(vip))
let adm = (vx1*i2-vx2*i1)/(vy1*i2-vy2*i1)
let zx = (vx1*vy2-vx2*vy1)/(vy1*i2-vy2*i1)
let zy = vy1/i1
let tdm = -adm/(1+zx/zy)
let tdm_mag = mag(tdm)
let tdm_ph = cph(tdm)*180/pi
let tdm_ph = tdm_ph - 360*floor((tdm_ph[0]+180)/360)
let aol = ({$pd1}.v(outp)-{$pd1}.v(outn))/({$pd1}.v(inp)-{$pd1}.v(inn))
let aol_mag = mag(aol)
let aol_db = db(aol)
meas ac xover when tdm_mag=1 fall=1
meas ac phx find tdm_ph at=xover
meas ac gbw when aol_mag=1 fall=1
let a0_db = aol_db[0]
let a0 = aol_mag[0]
let pm_deg = 180+phx
let xover_mhz = xover/1e6
let gbw_mhz = gbw/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
echo "xover_mhz = $&xover_mhz"
setplot $pc1
let cx1 = {$pc1}.v(outp)
let ci1 = {$pc1}.i(vlcp)
let cx2 = {$pc2}.v(outp)
let ci2 = {$pc2}.i(vlcp)
* Tian's combination (as benches/loops.py): T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2))
let tcm = -1/(1-1/(2*(ci1*cx2-cx1*ci2)+cx1+ci2))
let tcm_mag = mag(tcm)
let tcm_ph = cph(tcm)*180/pi
let tcm_ph = tcm_ph - 360*floor((tcm_ph[0]+180)/360)
meas ac cxover when tcm_mag=1 fall=last
meas ac cphx find tcm_ph at=cxover
meas ac cph10k find tcm_ph at=1e4
let cphw = cphx - 360*floor((cphx+180)/360)
let cmfb_pm_deg = 180-abs(cphw)
let cm_xover_mhz = cxover/1e6
let cm_dc_db = db(tcm_mag[0])
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cm_xover_mhz = $&cm_xover_mhz"
echo "cm_loop_dc_db = $&cm_dc_db"
echo "cm_loop_ph10k_deg = $&cph10k"
* swing: step the differential output by DC offsets of the series sources (vod = vip - vin)
setplot $pd1
let a0h = aol_mag[0]/2
set a0h = "$&a0h"
set lo = 0
set hi = 0
alter @vin[acmag]=0.5
alter @vip[acmag]=-0.5
* each polarity stepped outwards on its own, so every op starts next to the last
foreach d 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter @vip[dc]=$d/2
  alter @vin[dc]=-$d/2
  ac lin 1 10 10
  let g = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
  let a0hv = $a0h
  if g > a0hv
    set hi = $d
  end
end
foreach d 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter @vip[dc]=-$d/2
  alter @vin[dc]=$d/2
  ac lin 1 10 10
  let g = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
  let a0hv = $a0h
  if g > a0hv
    set lo = $d
  end
end
alter @vip[dc]=0
alter @vin[dc]=0
let swing_v = $lo + $hi
echo "swing_v = $&swing_v"
.endc
.end
