* settle: zp_acc correct-slot settling of a 0.5 V differential step
* ==============================================================================
* settle.sp  accumulator step settling and branch reset
* ==============================================================================
.param vline=1.54
.param tclk0=0
.param trst=45n
.option num_threads=1
* A 1 Gohm shunt on every node gives the nodes behind open switches a DC path,
* so the operating point converges; it is open over the 218 ns run.
.option rshunt=1e9

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vpd   pd  0 0
xbias vdd 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Phase lines, 50 ohm and 0.1 ns edges
* ------------------------------------------------------------------------------
* These sources stand in for zp_clkgen and its boosters at the boosted level,
* because the bias and clock start-up would cost about 1.3 us a sample over the
* 40 samples of the row. Each repeats every two input periods (r=0).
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
* Held inputs, 250 ohm a side, 0.5 ns edges
* ------------------------------------------------------------------------------
* Every branch gives -0.25 V before and +0.25 V after the step, which comes
* with dac_clk in c1 of the even period from 100 ns and is dumped from 150 ns.
vxd  xd  0 pwl(0 -0.03533 109.38n -0.03533 109.88n 0.03533)
vt1d t1d 0 pwl(0 -0.07858 109.38n -0.07858 109.88n 0.07858)
vt2d t2d 0 pwl(0 -0.05229 109.38n -0.05229 109.88n 0.05229)
vt3d t3d 0 pwl(0 -0.09774 109.38n -0.09774 109.88n 0.09774)
vt4d t4d 0 pwl(0  0.00293 109.38n  0.00293 109.88n -0.00293)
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

.save v(outp) v(outn) v(xacc.y0p) v(xacc.y0n) v(xacc.f0p) v(xacc.f0n) v(xacc.y1p) v(xacc.y1n)
+ v(xacc.f1p) v(xacc.f1n) v(xacc.y2ep) v(xacc.y2en) v(xacc.f2ep) v(xacc.f2en)

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 218n
wrdata settle.txt v(outp) v(outn) v(xacc.y0p) v(xacc.y0n) v(xacc.f0p) v(xacc.f0n) v(xacc.y1p) v(xacc.y1n) v(xacc.f1p) v(xacc.f1n) v(xacc.y2ep) v(xacc.y2en) v(xacc.f2ep) v(xacc.f2en)
rusage time traniter tranpoints
.endc
.end
