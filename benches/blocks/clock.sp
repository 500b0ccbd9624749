* ============================================================================
* clock.sp  clock generator, boosters and vboost on their line loads
* ============================================================================
.include corner.inc
.include ../spice/zp_core.spice
.param SWSOA=1
.option num_threads=1 method=gear
.param tclk=8.3333n tpd=20n trst=1520n tstop=1820n
.csparam tstop={tstop}

* ---------------------------------------------------------------- supply and stimuli
vdd     vdd   0 {vdd}
vclk    clks  0 pulse(0 {vdd} {tclk-25p} 50p 50p {0.5*tclk-50p} {tclk})
rclk    clks  clk 50
vpd     pds   0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)
rpd     pds   pd 250
vdl     dls   0 pwl(0 {vdd} {trst} {vdd} {trst+0.5n} 0)
rdl     dls   dl_rst 1k

* bias as in the core; its bias_ok releases the generator, and dl_rst follows 1.5 us after pd
xbias   vdd   0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ---------------------------------------------------------------- clock system
xgen  vdd 0 clk pd bias_ok dl_rst p1 p2 dac_clk rst rst_b p1a_b e1_b o1_b e2_b o2_b e2a_b o2a_b
+     p2_b s0a_b s1_b s1a_b d0_b d1_b d2o_b d2e_b kp_b kpa_b kc_b zp_clkgen
xlines vdd 0 pd vbn vboost
+      p1a_b e1_b o1_b e2_b o2_b e2a_b o2a_b p2_b s0a_b s1_b s1a_b
+      d0_b d1_b d2o_b d2e_b kp_b kpa_b kc_b
+      p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc zp_lines

* ---------------------------------------------------------------- line loads
* boosted lines as in line_loads.inc (the kc probe below adds 10 um to kc's 84 um),
* logic lines as one switch each, channel on 0.6 V through 300 ohm
.include line_loads.inc
vmid  mid 0 0.6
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
+ xlines.xbe2.x xlines.xbe2.b xlines.xbe2.ia xlines.xbkc.x xlines.xbkc.b xlines.xbkc.ia xlines.xbkpa.x xlines.xbkpa.b xlines.xbkpa.ia xlines.xbs0a.x xlines.xbs0a.b xlines.xbs0a.ia e2_b kc_b kpa_b s0a_b
tran 0.1n $&tstop 0 1n
rusage time traniter tranpoints
wrdata clock.txt p1 p2 dac_clk p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc rst rst_b vboost clk i(vrs) pd
+ xlines.xbe2.x xlines.xbe2.b xlines.xbe2.ia xlines.xbkc.x xlines.xbkc.b xlines.xbkc.ia xlines.xbkpa.x xlines.xbkpa.b xlines.xbkpa.ia xlines.xbs0a.x xlines.xbs0a.b xlines.xbs0a.ia e2_b kc_b kpa_b s0a_b
quit
.endc
.end
