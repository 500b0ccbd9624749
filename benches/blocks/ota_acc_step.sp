* ota_acc_step: zp_ota_acc step settling in the correct-slot network and large-signal gain
* ==============================================================================
* ota_acc_step.sp  zp_ota_acc 0.5 V step and gain over the swing
* ==============================================================================
.param vdd=1.2
.param cf=1.155p
.param cb=2.14p
.param ce=0.462p
.param cpin=1p
.param tstep=152n
.option num_threads=1
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, bias and CMFB phases
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vpd   pd  0 0
xbias vdd 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* p1 and p2 of the macro, 20 MHz, 50 ohm, 0.1 ns edges. vp1s holds p1 high
* with p2 for the first 0.3 ns: with both refresh switches on, the operating
* point finds the CMFB capacitors at their set point instead of floating.
vp1   p1_src 0 pulse(0 {vdd} 1.05n 0.1n 0.1n 24.5n 50n)
vp1s  p1_mid p1_src pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
rp1   p1_mid p1 50
vp2   p2_src 0 pulse({vdd} 0 0.65n 0.1n 0.1n 25.4n 50n)
rp2   p2_src p2 50

* ------------------------------------------------------------------------------
* Closed loop: the correct-slot network of one branch
* ------------------------------------------------------------------------------
* The 10 Mohm resistors only bias the floating nodes, so the output starts at
* zero: a first step at 20 ns takes it to +0.25 V, and the measured 0.29 V
* differential step on the tap side takes it to -0.25 V.
vstep step 0 pwl(0 0 20n 0 20.5n -0.0733 {tstep} -0.0733 {tstep+0.5n} 0.0733)
einp  tapp vicm step 0 1
einn  tapn vicm step 0 -1
xota  vdd 0 gn gp opp opn vocm vbn vbc vbp p1 p2 zp_ota_acc
cfp   opp yp {cf}
cfn   opn yn {cf}
cbp   yp tapp {cb}
cbn   yn tapn {cb}
ryp   yp ep 200
ryn   yn en 200
cep   ep gp {ce}
cen   en gn {ce}
rbgp  gp vicm 10meg
rbgn  gn vicm 10meg
rbyp  yp vicm 10meg
rbyn  yn vicm 10meg
rkp   opp outp 100
rkn   opn outn 100
clp   outp 0 {cpin}
cln   outn 0 {cpin}

* ------------------------------------------------------------------------------
* Open loop: slow differential ramp for the gain over +/- 0.2 V a side
* ------------------------------------------------------------------------------
vramp ramp 0 pwl(0 -0.015 100n -0.015 300n 0.015)
eolp  olp vicm ramp 0 0.5
eoln  oln vicm ramp 0 -0.5
xol   vdd 0 olp oln olop olon vocm vbn vbc vbp p1 p2 zp_ota_acc
colp  olop 0 1p
coln  olon 0 1p

.save v(outp) v(outn) v(olop) v(olon) v(ramp)

.control
tran 0.02n 176n
let vod = v(outp) - v(outn)
* the window ends before the CMFB phases change at 175.65 ns, which kicks the
* output through the refresh switches
meas tran before find vod at=151.5n
meas tran final find vod at=174n
let band = 0.001*abs(final - before)
let error = abs(vod - final)
meas tran settled when error=band cross=last from=152n to=174n
if abs(final - before) > 0.4 & settled > 152n
  let settle_ns = 1e9*(settled - 152n)
  let step_v = final - before
  echo settle_ns = $&settle_ns
  echo step_v = $&step_v
else
  echo Error: the step or its settling was not measured
end

tran 0.05n 300n
let olv = v(olop) - v(olon)
meas tran vlow find v(ramp) when olv=-0.4 cross=1
meas tran vhigh find v(ramp) when olv=0.4 cross=1
if vhigh > vlow
  let a0_db = 20*log10(0.8/(vhigh - vlow))
  echo a0_swing_db = $&a0_db
else
  echo Error: the open-loop output did not cross +/- 0.4 V in order
end
rusage time
.endc
.end
