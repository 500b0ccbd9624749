* delay line: zp_sumdelay and three zp_adb against the recursion
* ============================================================================
*  delay_line.sp  --  summer and delay stages on a held staircase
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
*  Boosted lines, reset and input
* ---------------------------------------------------------------------------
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
Vxd xd 0 PWL(0 0 58.3333n 0.00000 58.8333n 0.13280 108.3333n 0.13280 108.8333n 0.14690 158.3333n 0.14690 158.8333n 0.09431 208.3333n 0.09431 208.8333n -0.00110 258.3333n -0.00110 258.8333n -0.09600 308.3333n -0.09600 308.8333n -0.14733 358.3333n -0.14733 358.8333n -0.13177 408.3333n -0.13177 408.8333n -0.05639 458.3333n -0.05639 458.8333n 0.04459 508.3333n 0.04459 508.8333n 0.12533 558.3333n 0.12533 558.8333n 0.14917 608.3333n 0.14917 608.8333n 0.10529 658.3333n 0.10529 658.8333n 0.01361 708.3333n 0.01361 708.8333n -0.08424 758.3333n -0.08424 758.8333n -0.14386)
Exp xsp 0 VOL='0.6+V(xd)'
Exn xsn 0 VOL='0.6-V(xd)'
Rxp xsp xp 250
Rxn xsn xn 250

* ---------------------------------------------------------------------------
*  Delay line, loaded by the accumulator
* ---------------------------------------------------------------------------
Xsd vdd 0 xp xn t1p t1n t2p t2n t3p t3n t4p t4n vocm vicm vbn vbc vbp p1 p2 p1a e1 o1 e2 o2 e2a o2a te to rst zp_sumdelay
Xd2 vdd 0 t1p t1n t2p t2n vocm vicm vbn vbc vbp p1 p2 p1a e1 o1 e2 o2 e2a o2a te to rst zp_adb k=4
Xd3 vdd 0 t2p t2n t3p t3n vocm vicm vbn vbc vbp p1 p2 p1a e1 o1 e2 o2 e2a o2a te to rst zp_adb k=2
Xd4 vdd 0 t3p t3n t4p t4n vocm vicm vbn vbc vbp p1 p2 p1a e1 o1 e2 o2 e2a o2a te to rst zp_adb k=2
Xacc vdd 0 pd xp xn t1p t1n t2p t2n t3p t3n t4p t4n outp outn vocm vicm vbn vbc vbp p1 p2 p2a s1 s1a
+ e2 o2 e2a o2a k0 k1 k2 k3 k4e k4o k5e k5o d0 d1 d2e d2o kp kc rst zp_acc
Cop outp 0 1p
Con outn 0 1p

.nodeset v(t1p)=0.6 v(t1n)=0.6 v(t2p)=0.6 v(t2n)=0.6 v(t3p)=0.6 v(t3n)=0.6 v(t4p)=0.6 v(t4n)=0.6
* Bench-only DC path for each SC CMFB node, which only capacitors hold: the
* inductor closes a common-mode loop at the operating point and is open over
* the run, so every opamp starts at its set point instead of settling for
* tens of periods.
Ecmsd cmsd 0 vol='v(vbn) + 10*((v(t1p) + v(t1n))/2 - v(vocm))'
Lcmsd cmsd xsd.x1.cmfb 1k
Ecmd2 cmd2 0 vol='v(vbn) + 10*((v(t2p) + v(t2n))/2 - v(vocm))'
Lcmd2 cmd2 xd2.x1.cmfb 1k
Ecmd3 cmd3 0 vol='v(vbn) + 10*((v(t3p) + v(t3n))/2 - v(vocm))'
Lcmd3 cmd3 xd3.x1.cmfb 1k
Ecmd4 cmd4 0 vol='v(vbn) + 10*((v(t4p) + v(t4n))/2 - v(vocm))'
Lcmd4 cmd4 xd4.x1.cmfb 1k
Ecmacc cmacc 0 vol='v(vbn) + 10*((v(xacc.opp) + v(xacc.opn))/2 - v(vocm))'
Lcmacc cmacc xacc.x1.cmfb 1k
.save v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(xp) v(xn)

.control
set periods = 12
tran 0.05n 600n
let d1 = v(t1p)-v(t1n)
let d2 = v(t2p)-v(t2n)
let d3 = v(t3p)-v(t3n)
let d4 = v(t4p)-v(t4n)
let dx = v(xp)-v(xn)
linearize d1 d2 d3 d4 dx
let dt = 0.05n
if length(d1) < floor($periods*50n/dt)
  echo "delay_line: transient ended early"
  quit 1
end
let xs = vector($periods)*0
let s1 = xs
let s2 = xs
let s3 = xs
let s4 = xs
let s1e = xs
let m = 1
while m < $periods
  let index = floor(((m+1)*50n - 0.2n)/dt + 0.5)
  let xs[m] = dx[index]
  let s1[m] = d1[index]
  let s2[m] = d2[index]
  let s3[m] = d3[index]
  let s4[m] = d4[index]
  let s1e[m] = d1[floor(((m+1)*50n - 1.2n)/dt + 0.5)]
  let m = m + 1
end
* stage k+1 at period m against stage k at m-1
let first = 4
let g2num = 0
let g2den = 0
let g3num = 0
let g3den = 0
let g4num = 0
let g4den = 0
let gsnum = 0
let gsden = 0
let slope = 0
let m = first
while m < $periods
  let g2num = g2num + s2[m]*s1[m-1]
  let g2den = g2den + s1[m-1]*s1[m-1]
  let g3num = g3num + s3[m]*s2[m-1]
  let g3den = g3den + s2[m-1]*s2[m-1]
  let g4num = g4num + s4[m]*s3[m-1]
  let g4den = g4den + s3[m-1]*s3[m-1]
  let ideal = 0.500000*xs[m-1] - (-0.445619)*s1[m-1] - (0.603997)*s2[m-1] - (-0.293767)*s3[m-1] - (0.091481)*s4[m-1]
  let gsnum = gsnum + s1[m]*ideal
  let gsden = gsden + ideal*ideal
  let slope = max(slope, abs(s1[m]-s1e[m]))
  let m = m + 1
end
let sum_gain_err = gsnum/gsden - 1
let adb2_gain_err = g2num/g2den - 1
let adb3_gain_err = g3num/g3den - 1
let adb4_gain_err = g4num/g4den - 1
let t1_last_ns_change = slope/vecmax(abs(s1))
print sum_gain_err
print adb2_gain_err
print adb3_gain_err
print adb4_gain_err
print t1_last_ns_change
.endc
.end
