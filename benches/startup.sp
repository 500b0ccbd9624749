* zanli-polyphase start-up testbench: bias and clock generator from a dead supply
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

* clk at 120 MHz through 50 ohm, 50 ps edges, its level following the supply
vclk   clk_unit 0 pulse(0 1 2n 50p 50p 4.1167n 8.3333n)
bclk   clk_src 0 v = v(clk_unit)*v(vdda)
rclk   clk_src clk 50

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias  vddb vss pd vbn vbc vbp vocm vicm bias_ok zp_bias
xclk   vdda vss clk pd bias_ok dac_clk p1 p2 p1a p2a e1 o1 e2 o2 e2a o2a te to
+      s1 s1a k0 k1 k2 k3 k4e k4o k5e k5o d0 d1 d2e d2o kp kc zp_clkgen

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Bias lines: the gates that they drive in the core, 24.25 zp_ota units in all
* (summer 8, delay blocks 4 + 2 + 2, accumulator 8.25).
xlbn   vss vbn vss vss sg13_lv_nmos w=1940u l=0.5u ng=388
xlbc   vss vbc vss vss sg13_lv_nmos w=11640u l=1u ng=2910
xlbp   vdda vbp vdda vdda sg13_lv_pmos w=9700u l=4u ng=970
xlic   vicm 0 cap_cmim w=20u l=20u
xlcm   vocm 0 cap_cmim w=20u l=20u

* clock lines: one booster input each, dac_clk its 50 fF pin load
cldac  dac_clk 0 50f
clp1   p1 0 20f
clp2   p2 0 20f
clp1a  p1a 0 20f
clp2a  p2a 0 20f
cle1   e1 0 20f
clo1   o1 0 20f
cle2   e2 0 20f
clo2   o2 0 20f
cle2a  e2a 0 20f
clo2a  o2a 0 20f
clte   te 0 20f
clto   to 0 20f
cls1   s1 0 20f
cls1a  s1a 0 20f
clk0   k0 0 20f
clk1   k1 0 20f
clk2   k2 0 20f
clk3   k3 0 20f
clk4e  k4e 0 20f
clk4o  k4o 0 20f
clk5e  k5e 0 20f
clk5o  k5o 0 20f
cld0   d0 0 20f
cld1   d1 0 20f
cld2e  d2e 0 20f
cld2o  d2o 0 20f
clkp   kp 0 20f
clkc   kc 0 20f

.option num_threads=1
.tran 0.1n {tend} uic
.save i(vddb) v(vddb) v(bias_ok) v(vbn) v(vbp) v(vbc) v(vicm) v(vocm) v(p1) v(p2)

.control
run
let ibias_read = 0
let ibias_end = 0
let ok_rise = 0

* bias current 2 us after the ramp, against its settled value
* (times repeat the .param values, which the control section cannot read)
let tread = 12e-6
let tend = 16e-6
let window = 33.333e-9
let read_end = tread + window
let end_start = tend - window
meas tran ibias_read avg i(vddb) from=$&tread to=$&read_end
meas tran ibias_end avg i(vddb) from=$&end_start to=$&tend
meas tran ok_rise when v(bias_ok)=0.6 rise=1

if ibias_read < 0 & ibias_end < -1e-6
  let ibias_err_pct = 100*abs(ibias_read/ibias_end - 1)
  let ibias_ua = -1e6*ibias_end
  echo ibias_err_pct = $&ibias_err_pct
  echo ibias_settled_ua = $&ibias_ua
else
  echo Error: the bias supply current was not measured
end
if ok_rise > 0
  let ok_rise_us = 1e6*ok_rise
  echo bias_ok_rise_us = $&ok_rise_us
else
  echo bias_ok_rise_us: bias_ok never rose
end
.endc
.end
