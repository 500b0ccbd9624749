* settle: zp_acc output step of 0.5 V differential
* ============================================================================
*  settle.sp  --  accumulator settling of a 0.5 V step
* ============================================================================
.param vb={vdd+0.45}
.option num_threads=1
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
*  Supplies and bias
* ---------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Xbias vdd 0 pd vbn_bias vbc_bias vbp_bias vocm_bias vicm_bias bias_ok zp_bias
* Bench-only buffers: the block benches judge the SC blocks, so the bias
* levels reach them without the charge that the switches return to the lines.
Evbn  vbn  0 vbn_bias  0 1
Evbc  vbc  0 vbc_bias  0 1
Evbp  vbp  0 vbp_bias  0 1
Evocm vocm 0 vocm_bias 0 1
Evicm vicm 0 vicm_bias 0 1

* ---------------------------------------------------------------------------
*  Boosted lines
* ---------------------------------------------------------------------------
* Bench sources stand in for zp_clkgen and its zp_boost lines: each source
* below is replaced by the booster output of the same name.
Vp1 p1 0 PULSE(0 {vb} 0.3000n 0.1n 0.1n 24.5000n 50.0000n)
Vp2 p2 0 PULSE(0 {vb} 25.3000n 0.1n 0.1n 24.5000n 50.0000n)
Vp1a p1a 0 PULSE(0 {vb} 0.3000n 0.1n 0.1n 24.2500n 50.0000n)
Vp2a p2a 0 PULSE(0 {vb} 25.3000n 0.1n 0.1n 24.2500n 50.0000n)
Ve1 e1 0 PULSE(0 {vb} 0.3000n 0.1n 0.1n 24.5000n 100.0000n)
Vo1 o1 0 PULSE(0 {vb} 50.3000n 0.1n 0.1n 24.5000n 100.0000n)
Ve2 e2 0 PULSE(0 {vb} 25.3000n 0.1n 0.1n 24.5000n 100.0000n)
Vo2 o2 0 PULSE(0 {vb} 75.3000n 0.1n 0.1n 24.5000n 100.0000n)
Ve2a e2a 0 PULSE(0 {vb} 25.3000n 0.1n 0.1n 24.2500n 100.0000n)
Vo2a o2a 0 PULSE(0 {vb} 75.3000n 0.1n 0.1n 24.2500n 100.0000n)
Vte te 0 PULSE(0 {vb} 0.3000n 0.1n 0.1n 49.5000n 100.0000n)
Vto to 0 PULSE(0 {vb} 50.3000n 0.1n 0.1n 49.5000n 100.0000n)
Vs1 s1 0 PULSE(0 {vb} 33.6333n 0.1n 0.1n 16.1667n 50.0000n)
Vs1a s1a 0 PULSE(0 {vb} 33.6333n 0.1n 0.1n 15.9167n 50.0000n)
Vk0 k0 0 PULSE(0 {vb} 0.3000n 0.1n 0.1n 7.8333n 50.0000n)
Vk1 k1 0 PULSE(0 {vb} 8.6333n 0.1n 0.1n 7.8333n 50.0000n)
Vk2 k2 0 PULSE(0 {vb} 16.9667n 0.1n 0.1n 7.8333n 50.0000n)
Vk3 k3 0 PULSE(0 {vb} 25.3000n 0.1n 0.1n 7.8333n 50.0000n)
Vk4e k4e 0 PULSE(0 {vb} 33.6333n 0.1n 0.1n 7.8333n 100.0000n)
Vk4o k4o 0 PULSE(0 {vb} 83.6333n 0.1n 0.1n 7.8333n 100.0000n)
Vk5e k5e 0 PULSE(0 {vb} 41.9667n 0.1n 0.1n 7.8333n 100.0000n)
Vk5o k5o 0 PULSE(0 {vb} 91.9667n 0.1n 0.1n 7.8333n 100.0000n)
Vd0 d0 0 PULSE(0 {vb} 0.3000n 0.1n 0.1n 16.1667n 50.0000n)
Vd1 d1 0 PULSE(0 {vb} 16.9667n 0.1n 0.1n 16.1667n 50.0000n)
Vd2e d2e 0 PULSE(0 {vb} 33.6333n 0.1n 0.1n 16.1667n 100.0000n)
Vd2o d2o 0 PULSE(0 {vb} 83.6333n 0.1n 0.1n 16.1667n 100.0000n)
Vkp kp 0 PULSE(0 {vb} 0.3000n 0.1n 0.1n 7.5833n 16.6667n)
Vkc kc 0 PULSE(0 {vb} 8.6333n 0.1n 0.1n 7.8333n 16.6667n)
Vrst rst 0 PWL(0 {vb} 44.9n {vb} 45n 0)
Vpd pd 0 0

* ---------------------------------------------------------------------------
*  Held inputs, -0.25 V to +0.25 V at every branch output
* ---------------------------------------------------------------------------
Vxd xd 0 PWL(0 -0.03533 158.3333n -0.03533 158.8333n 0.03533)
Exp xsp 0 VOL='0.6+V(xd)'
Exn xsn 0 VOL='0.6-V(xd)'
Rxp xsp xp 250
Rxn xsn xn 250
Vt1d t1d 0 PWL(0 -0.07858 158.3333n -0.07858 158.8333n 0.07858)
Et1p t1sp 0 VOL='0.6+V(t1d)'
Et1n t1sn 0 VOL='0.6-V(t1d)'
Rt1p t1sp t1p 250
Rt1n t1sn t1n 250
Vt2d t2d 0 PWL(0 -0.05229 158.3333n -0.05229 158.8333n 0.05229)
Et2p t2sp 0 VOL='0.6+V(t2d)'
Et2n t2sn 0 VOL='0.6-V(t2d)'
Rt2p t2sp t2p 250
Rt2n t2sn t2n 250
Vt3d t3d 0 PWL(0 -0.09774 158.3333n -0.09774 158.8333n 0.09774)
Et3p t3sp 0 VOL='0.6+V(t3d)'
Et3n t3sn 0 VOL='0.6-V(t3d)'
Rt3p t3sp t3p 250
Rt3n t3sn t3n 250
Vt4d t4d 0 PWL(0 0.00293 158.3333n 0.00293 158.8333n -0.00293)
Et4p t4sp 0 VOL='0.6+V(t4d)'
Et4n t4sn 0 VOL='0.6-V(t4d)'
Rt4p t4sp t4p 250
Rt4n t4sn t4n 250

* ---------------------------------------------------------------------------
*  Accumulator and pin load
* ---------------------------------------------------------------------------
Xacc vdd 0 pd xp xn t1p t1n t2p t2n t3p t3n t4p t4n outp outn vocm vicm vbn vbc vbp p1 p2 p2a s1 s1a
+ e2 o2 e2a o2a k0 k1 k2 k3 k4e k4o k5e k5o d0 d1 d2e d2o kp kc rst zp_acc
Cop outp 0 1p
Con outn 0 1p
.nodeset v(outp)=0.6 v(outn)=0.6 v(xacc.opp)=0.6 v(xacc.opn)=0.6
* Bench-only DC path for each SC CMFB node, which only capacitors hold: the
* inductor closes a common-mode loop at the operating point and is open over
* the run, so every opamp starts at its set point instead of settling for
* tens of periods.
Ecmacc cmacc 0 vol='v(vbn) + 10*((v(xacc.opp) + v(xacc.opn))/2 - v(vocm))'
Lcmacc cmacc xacc.x1.cmfb 1k
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 0.05n 300n
wrdata settle.txt v(outp) v(outn)
.endc
.end
