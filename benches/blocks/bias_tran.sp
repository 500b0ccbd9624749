* zanli-polyphase zp_bias wake-up, bias_ok, powered-down current and vocm drift
* ==============================================================================
* bias_tran.sp  zp_bias settling, bias_ok, pd current, vocm drift
* ==============================================================================
.include corner.inc
.param tfall=1u
.param tload=2.5u
.param tend=4u

* ------------------------------------------------------------------------------
* Supply and control
* ------------------------------------------------------------------------------
vddb   vddb 0 {vdd}
vpd    pd_src 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 0.5n} 0)
rpd    pd_src pd 50
xbias  vddb 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Gate loads of the whole core
* ------------------------------------------------------------------------------
* 53 k units in all: summer 16, first delay 8, two delays 4, accumulator 21
xlbn   0 vbn 0 0 sg13_lv_nmos w=5300u l=0.5u ng=530
xlbc   0 vbc 0 0 sg13_lv_nmos w=3392u l=0.5u ng=340
xlbp   vddb vbp vddb vddb sg13_lv_pmos w=9540u l=2u ng=954
xlic   0 vicm 0 0 sg13_lv_nmos w=1696u l=0.13u ng=170
cok    bias_ok 0 20f

* ------------------------------------------------------------------------------
* Switched-capacitor load on vicm and vocm
* ------------------------------------------------------------------------------
* Bottom plates and branch resets: 2 pF per side meets vicm at 60 MHz from
* 0.75 V and 0.45 V. CMFB refresh: 2.5 pF per side meets vocm at 20 MHz from
* 50 mV either side of vocm, where the CMFB holds the outputs. Only the bench
* drives the switch gates, and the load starts at tload, after bias_ok.
vk     k 0 pulse(0 1.54 {tload + 1.05n} 0.1n 0.1n 8.1n 16.667n)
vkb    kb 0 pulse(0 1.54 {tload + 9.38n} 0.1n 0.1n 7.8n 16.667n)
vr     r 0 pulse(0 1.54 {tload + 1.05n} 0.1n 0.1n 24.5n 50n)
vrb    rb 0 pulse(0 1.54 {tload + 26.05n} 0.1n 0.1n 24.2n 50n)
vhi    hi 0 0.75
vlo    lo 0 0.45
ehc    hc 0 vol='v(vocm) + 0.05'
elc    lc 0 vol='v(vocm) - 0.05'
xsi1   ci1 k vicm 0 sg13_lv_nmos w=10u l=0.13u ng=2
xsi2   ci1 kb hi 0 sg13_lv_nmos w=10u l=0.13u ng=2
ci1    ci1 0 2p
xsi3   ci2 k vicm 0 sg13_lv_nmos w=10u l=0.13u ng=2
xsi4   ci2 kb lo 0 sg13_lv_nmos w=10u l=0.13u ng=2
ci2    ci2 0 2p
xso1   co1 r vocm 0 sg13_lv_nmos w=4u l=0.13u ng=1
xso2   co1 rb hc 0 sg13_lv_nmos w=4u l=0.13u ng=1
co1    co1 0 2.5p
xso3   co2 r vocm 0 sg13_lv_nmos w=4u l=0.13u ng=1
xso4   co2 rb lc 0 sg13_lv_nmos w=4u l=0.13u ng=1
co2    co2 0 2.5p

.option num_threads=1
.tran 1n {tend}
.save i(vddb) v(bias_ok) v(vbn) v(vbp) v(vbc) v(vicm) v(vocm)

.control
run
* times repeat the .param values, which the control section cannot read
let tfall = 1u
let tload = 2.5u
let tend = 4u
let pd_from = tfall - 0.5u
let pd_to = tfall - 0.1u
let on_from = tload - 0.5u
let supply = -i(vddb)
meas tran ipd avg supply from=$&pd_from to=$&pd_to
meas tran ion avg supply from=$&on_from to=$&tload
meas tran okrise when v(bias_ok)=0.5 rise=1
let ipd_ua = 1e6*ipd
let ion_ma = 1e3*ion
let bias_ok_us = 1e6*(okrise - tfall)
echo pd_current_ua = $&ipd_ua
echo running_current_ma = $&ion_ma
echo bias_ok_us = $&bias_ok_us

* settling to 0.5% of the value just before the switched load starts, in us
* after pd falls, then the mean shift and ripple under the load
let settle_from = tload - 0.2u
let loaded_from = tend - 0.5u
let slowest = 0
foreach line vbn vbc vbp vicm vocm
  let wave = v($line)
  meas tran final avg wave from=$&settle_from to=$&tload
  meas tran loaded avg wave from=$&loaded_from to=$&tend
  meas tran ripple pp wave from=$&loaded_from to=$&tend
  let err = abs(wave - final)/final
  meas tran settled when err=0.005 cross=last from=$&tfall to=$&tload
  let settle_us = 1e6*(settled - tfall)
  let shift_mv = 1e3*(loaded - final)
  let ripple_mv = 1e3*ripple
  echo {$line}_v = $&final
  echo {$line}_settle_us = $&settle_us
  echo {$line}_load_shift_mv = $&shift_mv
  echo {$line}_load_ripple_mv = $&ripple_mv
  if settle_us > slowest
    let slowest = settle_us
  end
end
let margin_us = bias_ok_us - slowest
echo slowest_settle_us = $&slowest
echo bias_ok_margin_us = $&margin_us

* vocm over supply and temperature at this process corner, operating points
* with pd low and the switched loads idle
alter @vpd[pwl] = [ 0 0 1 0 ]
foreach supply 1.08 1.2 1.32
  alter vddb dc=$supply
  foreach temperature -20 27 85
    option temp=$temperature
    op
    echo vocm_at $supply V $temperature C = $&v(vocm)
  end
end
.endc
.end
