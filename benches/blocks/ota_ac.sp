* zanli-polyphase zp_ota open-loop gain over the swing, GBW, vicm and window
* ==============================================================================
* ota_ac.sp  zp_ota gain, GBW, vicm and output window
* ==============================================================================
* Two opamps are measured: k = 4 (t3, t4) into 1.4 pF and k = 16 (summer)
* into 3 pF per side.
.include corner.inc
.param outcm=0.6

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vpd    pd 0 0
xbias  vdd 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Open-loop opamps, inputs at vicm +/- vid/2
* ------------------------------------------------------------------------------
* Bench-only: the E source and inductor hold each output common mode at
* outcm through the CMFB node at DC and are open at AC; CMFB phases idle.
* The window is where the differential gain of the k = 4 opamp stays above
* 35 dB, given as the single-ended levels of the two outputs there.
vid    vid 0 dc 0 ac 1
eip    ip vicm vid 0 0.5
ein    in vicm vid 0 -0.5
xs     vdd 0 ip in sp sn vocm vbn vbc vbp 0 0 0 zp_ota k=4
csp    sp 0 1.4p
csn    sn 0 1.4p
ecms   cms 0 vol='v(vbn) + 10*((v(sp) + v(sn))/2 - {outcm})'
lcms   cms xs.cmfb 1k
xl     vdd 0 ip in lp ln vocm vbn vbc vbp 0 0 0 zp_ota k=16
clp    lp 0 3p
cln    ln 0 3p
ecml   cml 0 vol='v(vbn) + 10*((v(lp) + v(ln))/2 - {outcm})'
lcml   cml xl.cmfb 1k

.option num_threads=1
.nodeset v(sp)=0.6 v(sn)=0.6 v(lp)=0.6 v(ln)=0.6

.control
op
echo vicm_v = $&v(vicm)
echo vocm_v = $&v(vocm)
let tail_v = v(xs.tail)
echo tail_v = $&tail_v
let supply_ma = -1e3*i(vdd)
echo supply_ma = $&supply_ma

* gain over +/- 0.2 V per side around outcm
dc vid -20m 20m 0.05m
let vod = v(sp) - v(sn)
let gain = deriv(vod)
meas dc a0 find gain when vod=0
meas dc a_high find gain when vod=0.4
meas dc a_low find gain when vod=-0.4
meas dc vod_lo find vod when gain=56.2 rise=1
meas dc vod_hi find vod when gain=56.2 fall=last
let outcm = 0.6
let a0_db = db(a0)
let swing_db = db(min(a_high, a_low))
let half_swing = min(abs(vod_lo), abs(vod_hi))/2
let window_high_v = outcm + half_swing
let window_low_v = outcm - half_swing
echo a0_db = $&a0_db
echo a0_swing_db = $&swing_db
echo window_low_v = $&window_low_v
echo window_high_v = $&window_high_v

* unity-gain frequency and phase margin of the open loop
ac dec 40 100k 10g
let ols = (v(sp) - v(sn))
let oll = (v(lp) - v(ln))
meas ac gbw_k4 when vdb(ols)=0
meas ac ph_k4 find vp(ols) when vdb(ols)=0
meas ac gbw_k16 when vdb(oll)=0
meas ac ph_k16 find vp(oll) when vdb(oll)=0
let gbw_k4_mhz = gbw_k4/1e6
let gbw_k16_mhz = gbw_k16/1e6
let pm_k4_deg = 180 + ph_k4*180/pi
let pm_k16_deg = 180 + ph_k16*180/pi
echo gbw_k4_mhz = $&gbw_k4_mhz
echo gbw_k16_mhz = $&gbw_k16_mhz
echo open_loop_pm_k4_deg = $&pm_k4_deg
echo open_loop_pm_k16_deg = $&pm_k16_deg
.endc
.end
