* zanli-polyphase zp_bias power-down release, bias_ok delay and leakage
* ==============================================================================
* bias_tran.sp  zp_bias wake-up, bias_ok and powered-down current
* ==============================================================================
.param vdd=1.2
.param tfall=1u
.param tend=6u

* ------------------------------------------------------------------------------
* Supply and control
* ------------------------------------------------------------------------------
* pd is high from the start and falls at tfall through 50 ohm
vddb   vddb 0 {vdd}
vpd    pd_src 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 0.5n} 0)
rpd    pd_src pd 50

xbias  vddb 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* the gates that the bias lines drive, 24.25 zp_ota units in all
xlbn   0 vbn 0 0 sg13_lv_nmos w=1940u l=0.5u ng=388
xlbc   0 vbc 0 0 sg13_lv_nmos w=11640u l=1u ng=2910
xlbp   vddb vbp vddb vddb sg13_lv_pmos w=9700u l=4u ng=970
xlic   vicm 0 cap_cmim w=20u l=20u
xlcm   vocm 0 cap_cmim w=20u l=20u
cok    bias_ok 0 20f

.option num_threads=1
.tran 1n {tend}
.save i(vddb) v(bias_ok) v(vbn) v(vbp) v(vbc) v(vicm) v(vocm) v(pd)

.control
run
* times repeat the .param values, which the control section cannot read
let tfall = 1e-6
let tend = 6e-6
let pd_from = tfall - 0.5e-6
let pd_to = tfall - 0.1e-6
let on_from = tend - 0.2e-6
let ipd = 0
let ion = 0
let okrise = 0
let okmax = 0
meas tran ipd avg i(vddb) from=$&pd_from to=$&pd_to
meas tran okmax max v(bias_ok) from=0.1e-6 to=$&tfall
meas tran okrise when v(bias_ok)=0.6 rise=1
meas tran ion avg i(vddb) from=$&on_from to=$&tend

* settling of each line to 0.5% of its final value, in us after pd falls
let final = v(vbn)[length(v(vbn)) - 1]
let error = abs(v(vbn) - final)
let band = 0.005*final
let settle = 0
meas tran settle when error=band cross=last from=$&tfall
if settle > 0
  let settle_vbn_us = 1e6*(settle - tfall)
  echo settle_vbn_us = $&settle_vbn_us
end
let final = v(vbp)[length(v(vbp)) - 1]
let error = abs(v(vbp) - final)
let band = 0.005*final
let settle = 0
meas tran settle when error=band cross=last from=$&tfall
if settle > 0
  let settle_vbp_us = 1e6*(settle - tfall)
  echo settle_vbp_us = $&settle_vbp_us
end
let final = v(vbc)[length(v(vbc)) - 1]
let error = abs(v(vbc) - final)
let band = 0.005*final
let settle = 0
meas tran settle when error=band cross=last from=$&tfall
if settle > 0
  let settle_vbc_us = 1e6*(settle - tfall)
  echo settle_vbc_us = $&settle_vbc_us
end
let final = v(vicm)[length(v(vicm)) - 1]
let error = abs(v(vicm) - final)
let band = 0.005*final
let settle = 0
meas tran settle when error=band cross=last from=$&tfall
if settle > 0
  let settle_vicm_us = 1e6*(settle - tfall)
  echo settle_vicm_us = $&settle_vicm_us
end
let final = v(vocm)[length(v(vocm)) - 1]
let error = abs(v(vocm) - final)
let band = 0.005*final
let settle = 0
meas tran settle when error=band cross=last from=$&tfall
if settle > 0
  let settle_vocm_us = 1e6*(settle - tfall)
  echo settle_vocm_us = $&settle_vocm_us
end

if ipd < 0 & ion < 0 & okrise > 0
  let ipd_ua = -1e6*ipd
  let ion_ua = -1e6*ion
  let ok_us = 1e6*(okrise - tfall)
  echo idd_pd_ua = $&ipd_ua
  echo idd_on_ua = $&ion_ua
  echo bias_ok_delay_us = $&ok_us
  echo bias_ok_max_in_pd_v = $&okmax
else
  echo Error: a measure failed
end
.endc
.end
