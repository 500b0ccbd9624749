* zanli-polyphase zp_ota open-loop gain, loop margin and output window
* ==============================================================================
* ota_ac.sp  zp_ota k=8 gain, margin and window
* ==============================================================================
.param vdd=1.2
.param k=8
.param cf={1.2p*k/8}
.param cs={1.2p*k/8}
.param cheavy={5p*k/8}


* ------------------------------------------------------------------------------
* Supply, bias and boosted CMFB phase
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vpd    pd 0 0
vph1   ph1 0 {vdd+0.45}
xbias  vdd 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Loop broken at the outputs
* ------------------------------------------------------------------------------
* Bench-only: the inductors close the loop at DC and the 1 F capacitors carry
* the AC test signal. ecm stands in for the SC CMFB at DC, cmfb = vbn + (vcm - vocm).
xota   vdd 0 inp inn outp outn vocm vbn vbc vbp ph1 0 zp_ota k={k}
lbp    outp fbp 1k
lbn    outn fbn 1k
ctp    fbp tp 1
ctn    fbn tn 1
vtest  tp 0 dc 0 ac 0.5
etest  tn 0 tp 0 -1
cfp    fbp inn {cf}
cfn    fbn inp {cf}
csp    inn vicm {cs}
csn    inp vicm {cs}
ldp    inn vicm 1meg
ldn    inp vicm 1meg
ccopyp outp 0 {cf*cs/(cf+cs)}
ccopyn outn 0 {cf*cs/(cf+cs)}
clp    outp 0 {cheavy}
cln    outn 0 {cheavy}
ecm    cme 0 vol = v(vbn) + (v(outp) + v(outn))/2 - v(vocm)
lcm    cme xota.cmfb 1k
* open-loop copy, inputs at vicm +/- vid/2
xol    vdd 0 olip olin olp oln vocm vbn vbc vbp ph1 0 zp_ota k={k}
vid    vid 0 0
eolp   olip vicm vid 0 0.5
eoln   olin vicm vid 0 -0.5
colp   olp 0 {cheavy}
coln   oln 0 {cheavy}
ecmol  cmeol 0 vol = v(vbn) + (v(olp) + v(oln))/2 - v(vocm)
lcmol  cmeol xol.cmfb 1k

.nodeset v(outp)=0.6 v(outn)=0.6 v(xota.tail)=0.12 v(xota.x1)=0.3 v(xota.x2)=0.3

.option num_threads=1

.control
op
let vcm_err = (v(outp) + v(outn))/2 - v(vocm)
if abs(vcm_err) > 0.02
  echo ERROR output common mode off by $&vcm_err V
  quit 1
end

* loop gain at the full load, then at 1 pF (k=8)
ac dec 40 10k 20g
let loop = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
meas ac loop_db find vdb(loop) at=10k
meas ac fc_heavy when vdb(loop)=0
meas ac ph_heavy find vp(loop) when vdb(loop)=0
alter clp 1e-12
alter cln 1e-12
ac dec 40 10k 20g
let loop = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
meas ac fc_light when vdb(loop)=0
meas ac ph_light find vp(loop) when vdb(loop)=0

* open-loop transfer of a second copy
dc vid -20m 20m 0.1m
let vod = v(olp) - v(oln)
let gain = deriv(vod)
meas dc a0 find gain when vod=0
meas dc a_high find gain when vod=0.4
meas dc a_low find gain when vod=-0.4
meas dc out_high find v(olp) when vod=0.4
meas dc out_low find v(oln) when vod=0.4

if ac1.loop_db > 0 & ac1.fc_heavy > 0 & ac2.fc_light > 0 & a0 > 0 & a_high > 0 & a_low > 0 & out_high > 0
  let loop_db = ac1.loop_db
  let fc_heavy = ac1.fc_heavy
  let fc_light = ac2.fc_light
  let pm_heavy = 180 + ac1.ph_heavy*180/pi
  let pm_light = 180 + ac2.ph_light*180/pi
  let a0_db = db(a0)
  let edge_db = db(min(a_high, a_low))
  let fch = fc_heavy/1e6
  let fcl = fc_light/1e6
  echo a0_db = $&a0_db
  echo a0_window_edge_db = $&edge_db
  echo window_low_v = $&out_low
  echo window_high_v = $&out_high
  echo loop_gain_db = $&loop_db
  echo fc_heavy_mhz = $&fch
  echo pm_heavy_deg = $&pm_heavy
  echo fc_light_mhz = $&fcl
  echo pm_light_deg = $&pm_light
else
  echo ERROR a measure failed
end
.endc
.end
