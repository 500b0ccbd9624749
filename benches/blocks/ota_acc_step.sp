* zanli-polyphase zp_ota_acc closed-loop step settling
* ==============================================================================
* ota_acc_step.sp  zp_ota_acc 0.5 V step, 0.1% settling
* ==============================================================================
.param vdd=1.2
.param cf=1.22p
.param cs=2.44p
.param cload=2p
.param tstep=5n
.param tend=40n

* ------------------------------------------------------------------------------
* Supply, bias and CMFB phase
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vpd    pd 0 0
vph1   ph1 0 {vdd + 0.45}
xbias  vdd 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Step source, 250 ohm per side, 0.5 ns edges
* ------------------------------------------------------------------------------
* 0.25 V differential at the input gives 0.5 V at the output (gain cs/cf = 2)
vstep  step 0 pwl(0 0 {tstep} 0 {tstep + 0.5n} 0.125)
einp   inp_src vicm step 0 1
einn   inn_src vicm step 0 -1
rinp   inp_src sp 250
rinn   inn_src sn 250

* ------------------------------------------------------------------------------
* Opamp in its feedback network, beta about 0.33
* ------------------------------------------------------------------------------
xota   vdd 0 gn gp outp outn vocm vbn vbc vbp ph1 0 zp_ota_acc
csp    sp gp {cs}
csn    sn gn {cs}
cfp    outp gp {cf}
cfn    outn gn {cf}
clp    outp 0 {cload}
cln    outn 0 {cload}
* Bench-only: the 1 MH inductors bias the summing nodes and, through ecm, the
* CMFB node at DC; both are open over the step.
lgp    gp vicm 1meg
lgn    gn vicm 1meg
ecm    cme 0 vol = v(vbn) + (v(outp) + v(outn))/2 - v(vocm)
lcm    cme xota.cmfb 1meg

.option num_threads=1
.tran 5p {tend}
.save v(outp) v(outn) v(step)

.control
run
* tstep repeats the .param value, which the control section cannot read
let tstep = 5e-9
let vod = v(outp) - v(outn)
let final = vod[length(vod) - 1]
let start = vod[0]
let band = 0.001*abs(final - start)
let error = abs(vod - final)
let settled = 0
meas tran settled when error=band cross=last from=$&tstep
if settled > 0 & abs(final - start) > 0.4
  let settle_ns = 1e9*(settled - tstep)
  let step_v = final - start
  echo settle_ns = $&settle_ns
  echo step_v = $&step_v
else
  echo Error: the step or its settling was not measured
end
.endc
.end
