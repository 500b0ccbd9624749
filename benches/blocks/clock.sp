* ============================================================================
* clock.sp  clock generator, boosters and vboost on their line loads
* ============================================================================
.include corner.inc
.param SWSOA=1
.option num_threads=1 method=gear
.param tclk=8.3333n tpd=20n tbias=250n trst=300n tstop=550n
.csparam tstop={tstop}

* ---------------------------------------------------------------- supply and stimuli
vdd     vdd   0 {vdd}
vclk    clks  0 pulse(0 {vdd} {tclk-25p} 50p 50p {0.5*tclk-50p} {tclk})
rclk    clks  clk 50
vpd     pds   0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)
rpd     pds   pd 250
vbok    boks  0 pwl(0 0 {tbias} 0 {tbias+0.5n} {vdd})
rbok    boks  bias_ok 1k
vdl     dls   0 pwl(0 {vdd} {trst} {vdd} {trst+0.5n} 0)
rdl     dls   dl_rst 1k

* vbn stand-in for zp_bias: a tail-density diode (2 uA/um, L = 0.5 um), off in power-down
ibn     vdd   vbn pwl(0 0 {tpd} 0 {tpd+50n} 20u)
xbn     vbn   vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
cbn     vbn   0 1p

* ---------------------------------------------------------------- clock system
xvb   vdd 0 pd vbn vboost zp_vboost
xgen  vdd 0 clk pd bias_ok dl_rst p1 p2 dac_clk rst rst_b p1a_b e1_b o1_b e2_b o2_b e2a_b o2a_b
+     p2_b s0a_b s1_b s1a_b d0_b d1_b d2o_b d2e_b kp_b kpa_b kc_b zp_clkgen
xbp1a vdd 0 p1a_b vboost p1a zp_boost k=5
xbe1  vdd 0 e1_b  vboost e1  zp_boost k=10
xbo1  vdd 0 o1_b  vboost o1  zp_boost k=10
xbe2  vdd 0 e2_b  vboost e2  zp_boost k=24.5
xbo2  vdd 0 o2_b  vboost o2  zp_boost k=24.5
xbe2a vdd 0 e2a_b vboost e2a zp_boost k=7
xbo2a vdd 0 o2a_b vboost o2a zp_boost k=7
xbs0  vdd 0 p2_b  vboost s0  zp_boost k=6
xbs0a vdd 0 s0a_b vboost s0a zp_boost k=2.4
xbs1  vdd 0 s1_b  vboost s1  zp_boost k=5.5
xbs1a vdd 0 s1a_b vboost s1a zp_boost k=2.4
xbd0  vdd 0 d0_b  vboost d0  zp_boost k=8.4
xbd1  vdd 0 d1_b  vboost d1  zp_boost k=8.4
xbd2o vdd 0 d2o_b vboost d2o zp_boost k=8.4
xbd2e vdd 0 d2e_b vboost d2e zp_boost k=8.4
xbkp  vdd 0 kp_b  vboost kp  zp_boost k=1.6
xbkpa vdd 0 kpa_b vboost kpa zp_boost k=1.6
xbkc  vdd 0 kc_b  vboost kc  zp_boost k=8.4

* ---------------------------------------------------------------- line loads
* one switch per line with the gate width of zp_core (10 um per unit of k), channel on 0.6 V through 300 ohm
vmid  mid 0 0.6
xlp1a n_p1a p1a n_p1a 0 sg13_lv_nmos w=50u  l=0.13u ng=10
rlp1a n_p1a mid 300
xle1  n_e1  e1  n_e1  0 sg13_lv_nmos w=100u  l=0.13u ng=20
rle1  n_e1  mid 300
xlo1  n_o1  o1  n_o1  0 sg13_lv_nmos w=100u  l=0.13u ng=20
rlo1  n_o1  mid 300
xle2  n_e2  e2  n_e2  0 sg13_lv_nmos w=245u l=0.13u ng=49
rle2  n_e2  mid 300
xlo2  n_o2  o2  n_o2  0 sg13_lv_nmos w=245u l=0.13u ng=49
rlo2  n_o2  mid 300
xle2a n_e2a e2a n_e2a 0 sg13_lv_nmos w=70u  l=0.13u ng=14
rle2a n_e2a mid 300
xlo2a n_o2a o2a n_o2a 0 sg13_lv_nmos w=70u  l=0.13u ng=14
rlo2a n_o2a mid 300
xls0  n_s0  s0  n_s0  0 sg13_lv_nmos w=60u  l=0.13u ng=12
rls0  n_s0  mid 300
xls0a n_s0a s0a n_s0a 0 sg13_lv_nmos w=24u  l=0.13u ng=5
rls0a n_s0a mid 300
xls1  n_s1  s1  n_s1  0 sg13_lv_nmos w=55u  l=0.13u ng=11
rls1  n_s1  mid 300
xls1a n_s1a s1a n_s1a 0 sg13_lv_nmos w=24u  l=0.13u ng=5
rls1a n_s1a mid 300
xld0  n_d0  d0  n_d0  0 sg13_lv_nmos w=84u  l=0.13u ng=17
rld0  n_d0  mid 300
xld1  n_d1  d1  n_d1  0 sg13_lv_nmos w=84u  l=0.13u ng=17
rld1  n_d1  mid 300
xld2o n_d2o d2o n_d2o 0 sg13_lv_nmos w=84u  l=0.13u ng=17
rld2o n_d2o mid 300
xld2e n_d2e d2e n_d2e 0 sg13_lv_nmos w=84u  l=0.13u ng=17
rld2e n_d2e mid 300
xlkp  n_kp  kp  n_kp  0 sg13_lv_nmos w=16u  l=0.13u ng=3
rlkp  n_kp  mid 300
xlkpa n_kpa kpa n_kpa 0 sg13_lv_nmos w=16u  l=0.13u ng=3
rlkpa n_kpa mid 300
* kc carries 74 um of load plus the 10/0.13 um switch measured below
xlkc  n_kc  kc  n_kc  0 sg13_lv_nmos w=74u  l=0.13u ng=15
rlkc  n_kc  mid 300
xlp1  n_p1  p1  n_p1  0 sg13_lv_nmos w=40u  l=1u ng=8
rlp1  n_p1  mid 300
xlp2  n_p2  p2  n_p2  0 sg13_lv_nmos w=40u  l=1u ng=8
rlp2  n_p2  mid 300
xlr   n_r   rst n_r   0 sg13_lv_nmos w=30u  l=0.13u ng=6
rlr   n_r   mid 300
xlrb  n_rb  rst_b n_rb vdd sg13_lv_pmos w=30u l=0.13u ng=6
rlrb  n_rb  mid 300
cdac  dac_clk 0 50f

* ---------------------------------------------------------------- probes
* 10/0.13 um switch on kc passing 0.8 V, 10 mV across it
vrd   rond 0 0.8
vrs   rons 0 0.79
xron  rond kc rons 0 sg13_lv_nmos w=10u l=0.13u ng=2
* bench-only device held past the oxide limit, so a zero count is known to be live
vsoa  soag 0 1.7
xsoa  soad soag 0 0 sg13_lv_nmos w=0.5u l=0.13u
rsoa  soad 0 1k

.control
save p1 p2 dac_clk p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc rst rst_b vboost clk i(vrs) pd
+ xbe2.x xbe2.b xbkc.x xbkc.b xbkpa.x xbkpa.b xbs0a.x xbs0a.b e2_b kc_b kpa_b s0a_b
tran 0.1n $&tstop 0 1n
rusage time traniter tranpoints
wrdata clock.txt p1 p2 dac_clk p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc rst rst_b vboost clk i(vrs) pd
+ xbe2.x xbe2.b xbkc.x xbkc.b xbkpa.x xbkpa.b xbs0a.x xbs0a.b e2_b kc_b kpa_b s0a_b
quit
.endc
.end
