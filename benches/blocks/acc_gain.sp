* acc_gain: zp_acc branch gains against the drawn taps
* ==============================================================================
* acc_gain.sp  zp_acc branch gains on held random inputs
* ==============================================================================
.param vdd=1.2
.param vline=1.54
.param tclk0=0
.param trst=45n
.option num_threads=1
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vpd   pd  0 0
xbias vdd 0 pd vbn_bias vbc_bias vbp_bias vocm_bias vicm_bias bias_ok zp_bias

* bench-only buffers, as in the settle bench
evbn  vbn  0 vbn_bias  0 1
evbc  vbc  0 vbc_bias  0 1
evbp  vbp  0 vbp_bias  0 1
evocm vocm 0 vocm_bias 0 1
evicm vicm 0 vicm_bias 0 1

* ------------------------------------------------------------------------------
* Phase lines, 50 ohm and 0.1 ns edges
* ------------------------------------------------------------------------------
* These sources stand in for zp_clkgen and its boosters until the clock system
* is rebuilt. Each repeats every two input periods (r=0).
vp1   p1_src  0 pwl(0 0 {tclk0+1.0500n} 0 {tclk0+1.1500n} {vdd} {tclk0+25.6500n} {vdd} {tclk0+25.7500n} 0 {tclk0+51.0500n} 0 {tclk0+51.1500n} {vdd} {tclk0+75.6500n} {vdd} {tclk0+75.7500n} 0 {tclk0+100.0000n} 0) r=0
* vp1s holds p1 high with p2 for the first 0.3 ns: with both refresh
* switches of the CMFB on, the operating point finds its capacitors at the set
* point instead of floating.
vp1s  p1_mid  p1_src pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
rp1   p1_mid  p1 50
vp2   p2_src  0 pwl(0 {vdd} {tclk0+0.6500n} {vdd} {tclk0+0.7500n} 0 {tclk0+26.0500n} 0 {tclk0+26.1500n} {vdd} {tclk0+50.6500n} {vdd} {tclk0+50.7500n} 0 {tclk0+76.0500n} 0 {tclk0+76.1500n} {vdd} {tclk0+100.0000n} {vdd}) r=0
rp2   p2_src  p2 50
ve2   e2_src  0 pwl(0 0 {tclk0+26.0500n} 0 {tclk0+26.1500n} {vline} {tclk0+50.6500n} {vline} {tclk0+50.7500n} 0 {tclk0+100.0000n} 0) r=0
re2   e2_src  e2 50
vo2   o2_src  0 pwl(0 {vline} {tclk0+0.6500n} {vline} {tclk0+0.7500n} 0 {tclk0+76.0500n} 0 {tclk0+76.1500n} {vline} {tclk0+100.0000n} {vline}) r=0
ro2   o2_src  o2 50
ve2a  e2a_src 0 pwl(0 0 {tclk0+26.0500n} 0 {tclk0+26.1500n} {vline} {tclk0+50.3500n} {vline} {tclk0+50.4500n} 0 {tclk0+100.0000n} 0) r=0
re2a  e2a_src e2a 50
vo2a  o2a_src 0 pwl(0 {vline} {tclk0+0.3500n} {vline} {tclk0+0.4500n} 0 {tclk0+76.0500n} 0 {tclk0+76.1500n} {vline} {tclk0+100.0000n} {vline}) r=0
ro2a  o2a_src o2a 50
vs0   s0_src  0 pwl(0 {vline} {tclk0+0.6500n} {vline} {tclk0+0.7500n} 0 {tclk0+26.0500n} 0 {tclk0+26.1500n} {vline} {tclk0+50.6500n} {vline} {tclk0+50.7500n} 0 {tclk0+76.0500n} 0 {tclk0+76.1500n} {vline} {tclk0+100.0000n} {vline}) r=0
rs0   s0_src  s0 50
vs0a  s0a_src 0 pwl(0 {vline} {tclk0+0.3500n} {vline} {tclk0+0.4500n} 0 {tclk0+26.0500n} 0 {tclk0+26.1500n} {vline} {tclk0+50.3500n} {vline} {tclk0+50.4500n} 0 {tclk0+76.0500n} 0 {tclk0+76.1500n} {vline} {tclk0+100.0000n} {vline}) r=0
rs0a  s0a_src s0a 50
vs1   s1_src  0 pwl(0 {vline} {tclk0+0.6500n} {vline} {tclk0+0.7500n} 0 {tclk0+34.3833n} 0 {tclk0+34.4833n} {vline} {tclk0+50.6500n} {vline} {tclk0+50.7500n} 0 {tclk0+84.3833n} 0 {tclk0+84.4833n} {vline} {tclk0+100.0000n} {vline}) r=0
rs1   s1_src  s1 50
vs1a  s1a_src 0 pwl(0 {vline} {tclk0+0.3500n} {vline} {tclk0+0.4500n} 0 {tclk0+34.3833n} 0 {tclk0+34.4833n} {vline} {tclk0+50.3500n} {vline} {tclk0+50.4500n} 0 {tclk0+84.3833n} 0 {tclk0+84.4833n} {vline} {tclk0+100.0000n} {vline}) r=0
rs1a  s1a_src s1a 50
vd0   d0_src  0 pwl(0 0 {tclk0+1.0500n} 0 {tclk0+1.1500n} {vline} {tclk0+17.3167n} {vline} {tclk0+17.4167n} 0 {tclk0+51.0500n} 0 {tclk0+51.1500n} {vline} {tclk0+67.3167n} {vline} {tclk0+67.4167n} 0 {tclk0+100.0000n} 0) r=0
rd0   d0_src  d0 50
vd1   d1_src  0 pwl(0 0 {tclk0+17.7167n} 0 {tclk0+17.8167n} {vline} {tclk0+33.9833n} {vline} {tclk0+34.0833n} 0 {tclk0+67.7167n} 0 {tclk0+67.8167n} {vline} {tclk0+83.9833n} {vline} {tclk0+84.0833n} 0 {tclk0+100.0000n} 0) r=0
rd1   d1_src  d1 50
vd2o  d2o_src 0 pwl(0 0 {tclk0+34.3833n} 0 {tclk0+34.4833n} {vline} {tclk0+50.6500n} {vline} {tclk0+50.7500n} 0 {tclk0+100.0000n} 0) r=0
rd2o  d2o_src d2o 50
vd2e  d2e_src 0 pwl(0 {vline} {tclk0+0.6500n} {vline} {tclk0+0.7500n} 0 {tclk0+84.3833n} 0 {tclk0+84.4833n} {vline} {tclk0+100.0000n} {vline}) r=0
rd2e  d2e_src d2e 50
vkp   kp_src  0 pwl(0 0 {tclk0+1.0500n} 0 {tclk0+1.1500n} {vline} {tclk0+8.9833n} {vline} {tclk0+9.0833n} 0 {tclk0+17.7167n} 0 {tclk0+17.8167n} {vline} {tclk0+25.6500n} {vline} {tclk0+25.7500n} 0 {tclk0+34.3833n} 0 {tclk0+34.4833n} {vline} {tclk0+42.3167n} {vline} {tclk0+42.4167n} 0 {tclk0+51.0500n} 0 {tclk0+51.1500n} {vline} {tclk0+58.9833n} {vline} {tclk0+59.0833n} 0 {tclk0+67.7167n} 0 {tclk0+67.8167n} {vline} {tclk0+75.6500n} {vline} {tclk0+75.7500n} 0 {tclk0+84.3833n} 0 {tclk0+84.4833n} {vline} {tclk0+92.3167n} {vline} {tclk0+92.4167n} 0 {tclk0+100.0000n} 0) r=0
rkp   kp_src  kp 50
vkpa  kpa_src 0 pwl(0 0 {tclk0+1.0500n} 0 {tclk0+1.1500n} {vline} {tclk0+8.6833n} {vline} {tclk0+8.7833n} 0 {tclk0+17.7167n} 0 {tclk0+17.8167n} {vline} {tclk0+25.3500n} {vline} {tclk0+25.4500n} 0 {tclk0+34.3833n} 0 {tclk0+34.4833n} {vline} {tclk0+42.0167n} {vline} {tclk0+42.1167n} 0 {tclk0+51.0500n} 0 {tclk0+51.1500n} {vline} {tclk0+58.6833n} {vline} {tclk0+58.7833n} 0 {tclk0+67.7167n} 0 {tclk0+67.8167n} {vline} {tclk0+75.3500n} {vline} {tclk0+75.4500n} 0 {tclk0+84.3833n} 0 {tclk0+84.4833n} {vline} {tclk0+92.0167n} {vline} {tclk0+92.1167n} 0 {tclk0+100.0000n} 0) r=0
rkpa  kpa_src kpa 50
vkc   kc_src  0 pwl(0 {vline} {tclk0+0.6500n} {vline} {tclk0+0.7500n} 0 {tclk0+9.3833n} 0 {tclk0+9.4833n} {vline} {tclk0+17.3167n} {vline} {tclk0+17.4167n} 0 {tclk0+26.0500n} 0 {tclk0+26.1500n} {vline} {tclk0+33.9833n} {vline} {tclk0+34.0833n} 0 {tclk0+42.7167n} 0 {tclk0+42.8167n} {vline} {tclk0+50.6500n} {vline} {tclk0+50.7500n} 0 {tclk0+59.3833n} 0 {tclk0+59.4833n} {vline} {tclk0+67.3167n} {vline} {tclk0+67.4167n} 0 {tclk0+76.0500n} 0 {tclk0+76.1500n} {vline} {tclk0+83.9833n} {vline} {tclk0+84.0833n} 0 {tclk0+92.7167n} 0 {tclk0+92.8167n} {vline} {tclk0+100.0000n} {vline}) r=0
rkc   kc_src  kc 50
vrst  rst_src  0 pwl(0 {vdd} {trst} {vdd} {trst+0.1n} 0)
rrst  rst_src  rst 50
vrstb rstb_src 0 pwl(0 0 {trst} 0 {trst+0.1n} {vdd})
rrstb rstb_src rst_b 50

* ------------------------------------------------------------------------------
* Held inputs, 250 ohm a side, new values with dac_clk in c1 of every period
* ------------------------------------------------------------------------------
vxd  xd  0 pwl(0 0 59.38n 0.0000 59.88n -0.0054 109.38n -0.0054 109.88n -0.0530 159.38n -0.0530 159.88n 0.0032 209.38n 0.0032 209.88n -0.0127 259.38n -0.0127 259.88n -0.0600 309.38n -0.0600 309.88n -0.0561 359.38n -0.0561 359.88n 0.0681 409.38n 0.0681 409.88n 0.0272 459.38n 0.0272 459.88n -0.0072 509.38n -0.0072 509.88n 0.0196 559.38n 0.0196 559.88n -0.0321)
vt1d t1d 0 pwl(0 0 59.38n 0.0000 59.88n -0.0597 109.38n -0.0597 109.88n -0.0626 159.38n -0.0626 159.88n 0.0430 209.38n 0.0430 209.88n 0.0439 259.38n 0.0439 259.88n -0.0693 309.38n -0.0693 309.88n -0.0238 359.38n -0.0238 359.88n -0.0575 409.38n -0.0575 409.88n -0.0045 459.38n -0.0045 459.88n 0.0165 509.38n 0.0165 509.88n 0.0071 559.38n 0.0071 559.88n -0.0512)
vt2d t2d 0 pwl(0 0 59.38n 0.0000 59.88n 0.0158 109.38n 0.0158 109.88n -0.0046 159.38n -0.0046 159.88n -0.0284 209.38n -0.0284 209.88n 0.0586 259.38n 0.0586 259.88n -0.0583 309.38n -0.0583 309.88n -0.0497 359.38n -0.0497 359.88n -0.0170 409.38n -0.0170 409.88n -0.0337 459.38n -0.0337 459.88n 0.0163 509.38n 0.0163 509.88n 0.0272 559.38n 0.0272 559.88n 0.0285)
vt3d t3d 0 pwl(0 0 59.38n 0.0000 59.88n -0.0455 109.38n -0.0455 109.88n 0.0345 159.38n 0.0345 159.88n -0.0356 209.38n -0.0356 209.88n 0.0050 259.38n 0.0050 259.88n -0.0390 309.38n -0.0390 309.88n 0.0437 359.38n 0.0437 359.88n -0.0549 409.38n -0.0549 409.88n -0.0097 459.38n -0.0097 459.88n 0.0187 509.38n 0.0187 509.88n 0.0276 559.38n 0.0276 559.88n -0.0566)
vt4d t4d 0 pwl(0 0 59.38n 0.0000 59.88n -0.0294 109.38n -0.0294 109.88n -0.0075 159.38n -0.0075 159.88n -0.0275 209.38n -0.0275 209.88n -0.0644 259.38n -0.0644 259.88n -0.0358 309.38n -0.0358 309.88n -0.0242 359.38n -0.0242 359.88n 0.0105 409.38n 0.0105 409.88n -0.0603 459.38n -0.0603 459.88n 0.0603 509.38n 0.0603 509.88n -0.0422 559.38n -0.0422 559.88n 0.0041)
exp  xsp  0 vol='0.6 + v(xd)'
exn  xsn  0 vol='0.6 - v(xd)'
et1p t1sp 0 vol='0.6 + v(t1d)'
et1n t1sn 0 vol='0.6 - v(t1d)'
et2p t2sp 0 vol='0.6 + v(t2d)'
et2n t2sn 0 vol='0.6 - v(t2d)'
et3p t3sp 0 vol='0.6 + v(t3d)'
et3n t3sn 0 vol='0.6 - v(t3d)'
et4p t4sp 0 vol='0.6 + v(t4d)'
et4n t4sn 0 vol='0.6 - v(t4d)'
rxp  xsp  xp  250
rxn  xsn  xn  250
rt1p t1sp t1p 250
rt1n t1sn t1n 250
rt2p t2sp t2p 250
rt2n t2sn t2n 250
rt3p t3sp t3p 250
rt3n t3sn t3n 250
rt4p t4sp t4p 250
rt4n t4sn t4n 250

* ------------------------------------------------------------------------------
* Accumulator and pin load
* ------------------------------------------------------------------------------
xacc vdd 0 pd xp xn t1p t1n t2p t2n t3p t3n t4p t4n outp outn vocm vicm vbn vbc vbp p1 p2
+ s0 s0a s1 s1a e2 o2 e2a o2a d0 d1 d2e d2o kp kpa kc rst rst_b zp_acc
cop outp 0 1p
con outn 0 1p

.save v(outp) v(outn)

.control
tran 0.05n 651n
rusage time traniter tranpoints
let dout = v(outp) - v(outn)
linearize dout
let dt = 0.05n
if length(dout) < floor(650n/dt)
  echo "Error: the transient ended early"
  quit 1
end

* inputs of each period (per side) and the drawn taps, b'[p][k] = units/C_F;
* negative values sit in parentheses, or compose reads them as subtractions
compose dx  values 0 (-0.0054) (-0.0530) 0.0032 (-0.0127) (-0.0600) (-0.0561) 0.0681 0.0272 (-0.0072) 0.0196 (-0.0321)
compose dt1 values 0 (-0.0597) (-0.0626) 0.0430 0.0439 (-0.0693) (-0.0238) (-0.0575) (-0.0045) 0.0165 0.0071 (-0.0512)
compose dt2 values 0 0.0158 (-0.0046) (-0.0284) 0.0586 (-0.0583) (-0.0497) (-0.0170) (-0.0337) 0.0163 0.0272 0.0285
compose dt3 values 0 (-0.0455) 0.0345 (-0.0356) 0.0050 (-0.0390) 0.0437 (-0.0549) (-0.0097) 0.0187 0.0276 (-0.0566)
compose dt4 values 0 (-0.0294) (-0.0075) (-0.0275) (-0.0644) (-0.0358) (-0.0242) 0.0105 (-0.0603) 0.0603 (-0.0422) 0.0041
compose q0 values 0.0132671 0.5920329 0.9652957 0.2818284 0.0029664
compose q1 values 0.0589303 0.9047505 0.7162945 0.1466838 (-0.0107744)
compose q2 values 0.1548840 1.1459023 0.3321564 0.1231165 (-0.0283254)

* ideal output of each branch for the inputs of each period
let e0 = 2*(q0[0]*dx + q0[1]*dt1 + q0[2]*dt2 + q0[3]*dt3 + q0[4]*dt4)
let e1 = 2*(q1[0]*dx + q1[1]*dt1 + q1[2]*dt2 + q1[3]*dt3 + q1[4]*dt4)
let e2 = 2*(q2[0]*dx + q2[1]*dt1 + q2[2]*dt2 + q2[3]*dt3 + q2[4]*dt4)

* Each dump is read 0.2 ns before its correct slot ends and fitted as
* y = gain*e + k*(e_prev - e): the second term is the history of the slot
* before, common to all branches, which would otherwise bias the gains.
let step = 50n/6
let first = 1
let last = 11
let gains = vector(4)*0
let g = 0
while g < 4
  let p = g
  if g = 3
    let p = 2
  end
  let see = 0
  let seh = 0
  let shh = 0
  let sye = 0
  let syh = 0
  let m = first
  while m < last
    let bank = m - 2*floor(m/2)
    let keep = 1
    if g = 2 & bank = 1
      let keep = 0
    end
    if g = 3 & bank = 0
      let keep = 0
    end
    if keep = 1
      if p = 0
        let e = e0[m]
        let h = e2[m-1] - e
      end
      if p = 1
        let e = e1[m]
        let h = e0[m] - e
      end
      if p = 2
        let e = e2[m]
        let h = e1[m] - e
      end
      let index = floor(((m+1)*50n + (2*p+2)*step + 0.45n)/dt + 0.5)
      let y = dout[index]
      let see = see + e*e
      let seh = seh + e*h
      let shh = shh + h*h
      let sye = sye + y*e
      let syh = syh + y*h
    end
    let m = m + 1
  end
  let gains[g] = (sye*shh - syh*seh)/(see*shh - seh*seh)
  let g = g + 1
end

let acc_gain0_err = gains[0] - 1
let acc_gain1_err = gains[1] - 1
let acc_gain2e_err = gains[2] - 1
let acc_gain2o_err = gains[3] - 1
let acc_gain_spread = vecmax(gains) - vecmin(gains)
echo acc_gain0_err = $&acc_gain0_err
echo acc_gain1_err = $&acc_gain1_err
echo acc_gain2e_err = $&acc_gain2e_err
echo acc_gain2o_err = $&acc_gain2o_err
echo acc_gain_spread = $&acc_gain_spread
.endc
.end
