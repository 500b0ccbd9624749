* accumulator: branch gains against the quantised taps
* ============================================================================
*  acc_gain.sp  --  zp_acc branch gains on held inputs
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
*  Boosted lines and held inputs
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
Vxd xd 0 PWL(0 0 58.3333n 0.00000 58.8333n 0.01501 108.3333n 0.01501 108.8333n 0.04483 158.3333n 0.04483 158.8333n -0.02364 208.3333n -0.02364 208.8333n 0.00642 258.3333n 0.00642 258.8333n -0.03416 308.3333n -0.03416 308.8333n 0.00179 358.3333n 0.00179 358.8333n -0.00038 408.3333n -0.00038 408.8333n -0.03593 458.3333n -0.03593 458.8333n -0.02789)
Exp xsp 0 VOL='0.6+V(xd)'
Exn xsn 0 VOL='0.6-V(xd)'
Rxp xsp xp 250
Rxn xsn xn 250
Vt1d t1d 0 PWL(0 0 58.3333n 0.00000 58.8333n 0.04767 108.3333n 0.04767 108.8333n -0.05937 158.3333n -0.05937 158.8333n -0.02659 208.3333n -0.02659 208.8333n 0.05946 258.3333n 0.05946 258.8333n -0.04077 308.3333n -0.04077 308.8333n -0.00406 358.3333n -0.00406 358.8333n -0.03030 408.3333n -0.03030 408.8333n -0.01566 458.3333n -0.01566 458.8333n 0.04564)
Et1p t1sp 0 VOL='0.6+V(t1d)'
Et1n t1sn 0 VOL='0.6-V(t1d)'
Rt1p t1sp t1p 250
Rt1n t1sn t1n 250
Vt2d t2d 0 PWL(0 0 58.3333n 0.00000 58.8333n 0.03308 108.3333n 0.03308 108.8333n 0.03855 158.3333n 0.03855 158.8333n -0.02942 208.3333n -0.02942 208.8333n 0.03512 258.3333n 0.03512 258.8333n 0.01350 308.3333n 0.01350 308.8333n 0.05006 358.3333n 0.05006 358.8333n -0.05858 408.3333n -0.05858 408.8333n -0.05955 458.3333n -0.05955 458.8333n 0.00117)
Et2p t2sp 0 VOL='0.6+V(t2d)'
Et2n t2sn 0 VOL='0.6-V(t2d)'
Rt2p t2sp t2p 250
Rt2n t2sn t2n 250
Vt3d t3d 0 PWL(0 0 58.3333n 0.00000 58.8333n -0.03298 108.3333n -0.03298 108.8333n 0.03565 158.3333n 0.03565 158.8333n -0.00659 208.3333n -0.00659 208.8333n 0.01466 258.3333n 0.01466 258.8333n -0.05473 308.3333n -0.05473 308.8333n 0.01551 358.3333n 0.01551 358.8333n -0.03691 408.3333n -0.03691 408.8333n 0.03961 458.3333n 0.03961 458.8333n 0.04166)
Et3p t3sp 0 VOL='0.6+V(t3d)'
Et3n t3sn 0 VOL='0.6-V(t3d)'
Rt3p t3sp t3p 250
Rt3n t3sn t3n 250
Vt4d t4d 0 PWL(0 0 58.3333n 0.00000 58.8333n -0.02398 108.3333n -0.02398 108.8333n -0.00385 158.3333n -0.00385 158.8333n 0.00055 208.3333n 0.00055 208.8333n 0.05868 258.3333n 0.05868 258.8333n -0.05572 308.3333n -0.05572 308.8333n 0.00169 358.3333n 0.00169 358.8333n 0.02304 408.3333n 0.02304 408.8333n -0.04146 458.3333n -0.04146 458.8333n 0.01677)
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
set periods = 10
tran 0.05n 550n
let dout = v(outp)-v(outn)
linearize dout
let dt = 0.05n
if length(dout) < floor(($periods+1)*50n/dt)
  echo "acc_gain: transient ended early"
  quit 1
end
let e0 = vector(10)*0
let e0[0] = 0.000000e+00
let e0[1] = 1.019735e-01
let e0[2] = 2.538107e-02
let e0[3] = -9.260945e-02
let e0[4] = 1.469855e-01
let e0[5] = -5.429625e-02
let e0[6] = 1.006368e-01
let e0[7] = -1.696514e-01
let e0[8] = -1.123768e-01
let e0[9] = 7.914925e-02
let e1 = vector(10)*0
let e1[0] = 0.000000e+00
let e1[1] = 1.262589e-01
let e1[2] = -3.638498e-02
let e1[3] = -9.498443e-02
let e1[4] = 1.616984e-01
let e1[5] = -7.331460e-02
let e1[6] = 6.910010e-02
let e1[7] = -1.501238e-01
let e1[8] = -1.053613e-01
let e1[9] = 9.284433e-02
let e2 = vector(10)*0
let e2[0] = 0.000000e+00
let e2[1] = 1.291131e-01
let e2[2] = -8.756502e-02
let e2[3] = -8.945661e-02
let e2[4] = 1.618721e-01
let e2[5] = -1.053712e-01
let e2[6] = 2.823982e-02
let e2[7] = -1.188688e-01
let e2[8] = -7.447582e-02
let e2[9] = 1.060389e-01

let step = 8.333333n
let first = 2
let gains = vector(4)*0
let p = 0
while p < 3
  let num = 0
  let den = 0
  let m = first
  while m < $periods
    let index = floor(((m+1)*50n + (2*p+2)*step - 0.2n)/dt + 0.5)
    let y = dout[index]
    if p = 0
      let e = e0[m]
    end
    if p = 1
      let e = e1[m]
    end
    if p = 2
      let e = e2[m]
    end
    let num = num + y*e
    let den = den + e*e
    let m = m + 1
  end
  let gains[p] = num/den
  let p = p + 1
end
let acc_gain0_err = gains[0] - 1
let acc_gain1_err = gains[1] - 1
let acc_gain2_err = gains[2] - 1
let acc_gain_spread = vecmax(gains[0,2]) - vecmin(gains[0,2])
print acc_gain0_err
print acc_gain1_err
print acc_gain2_err
print acc_gain_spread
.endc
.end
