* zanli-polyphase start-up testbench: zp_bias from a dead supply with its real loads
* ==============================================================================
* startup.sp  bias start-up over a 10 us supply ramp
* ==============================================================================
.param vdd=1.2
.param ramp=10u
.param tend=16u

* ------------------------------------------------------------------------------
* Supplies and control
* ------------------------------------------------------------------------------
* zp_bias has its own source so that its current can be read alone.
vddb   vddb 0 pwl(0 0 {ramp} {vdd})
vdda   vdda 0 pwl(0 0 {ramp} {vdd})
vss    vss 0 0

* pd held low through the ramp
vpd    pd_src 0 0
rpd    pd_src pd 50

* ------------------------------------------------------------------------------
* Device under test and the gates it biases
* ------------------------------------------------------------------------------
xbias  vddb vss pd vbn vbc vbp vocm vicm bias_ok zp_bias

* every opamp of the core, inputs on vicm, CMFB in phase 1
xsum   vdda vss vicm vicm sop son vocm vbn vbc vbp vdda vss vdda zp_ota k=16
xdb2   vdda vss vicm vicm d2p d2n vocm vbn vbc vbp vdda vss vdda zp_ota k=4
xdb3   vdda vss vicm vicm d3p d3n vocm vbn vbc vbp vdda vss vdda zp_ota k=2
xdb4   vdda vss vicm vicm d4p d4n vocm vbn vbc vbp vdda vss vdda zp_ota k=2
xacc   vdda vss vicm vicm aop aon vocm vbn vbc vbp vdda vss zp_ota_acc
xvbst  vdda vss pd vbn vboost zp_vboost

* bottom plates and resets that vicm and vocm charge in the core
xlic   vicm vss cparasitic c=4p
xlcm   vocm vss cparasitic c=1p

.tran 1n {tend} uic
.save i(vddb) v(bias_ok) v(vbn) v(vbp) v(vbc) v(vicm) v(vocm) v(xvbst.vref)

.control
run
let ibias_read = 0
let ibias_end = 0
let ok_rise = 0
let vref_read = 0
let vref_end = 0

* bias current 2 us after the ramp, against its settled value
* (times repeat the .param values, which the control section cannot read)
let tread = 12e-6
let tend = 16e-6
let window = 50e-9
let read_end = tread + window
let end_start = tend - window
meas tran ibias_read avg i(vddb) from=$&tread to=$&read_end
meas tran ibias_end avg i(vddb) from=$&end_start to=$&tend
meas tran ok_rise when v(bias_ok)=0.6 rise=1
meas tran vref_read avg v(xvbst.vref) from=$&tread to=$&read_end
meas tran vref_end avg v(xvbst.vref) from=$&end_start to=$&tend

* A reference that never starts leaves its current at leakage level, where the
* ratio means nothing: it is reported as wholly off its operating current.
let ibias_ua = -1e6*ibias_end
echo ibias_settled_ua = $&ibias_ua
if ibias_read < 0 & ibias_end < -1e-6
  let ibias_err_pct = 100*abs(ibias_read/ibias_end - 1)
else
  let ibias_err_pct = 100
  echo the bias current stays below 1 uA: the reference did not start
end
echo ibias_err_pct = $&ibias_err_pct

* zp_vboost's bandgap starts on its own; a core that rests with both PNPs off
* leaves vref far below a junction voltage
let vref_v = vref_end
echo vref_settled_v = $&vref_v
if vref_end > 0.4
  let vref_err_pct = 100*abs(vref_read/vref_end - 1)
else
  let vref_err_pct = 100
  echo vref stays below 0.4 V: the bandgap did not start
end
echo vref_err_pct = $&vref_err_pct
if ok_rise > 0
  let ok_rise_us = 1e6*ok_rise
  echo bias_ok_rise_us = $&ok_rise_us
else
  echo bias_ok_rise_us: bias_ok never rose
end
rusage time traniter tranpoints
.endc
.end
