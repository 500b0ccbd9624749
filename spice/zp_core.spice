* ==============================================================================
* zp_core.spice  interpolator core: bias, clocks, boosters, signal path
* ==============================================================================
* The leaf cells come from their schematics (build/netlists); the decks include
* them through signoff, or through tools/run_block.py when run by hand.

* ==============================================================================
* zp_lines  boost reference, line boosters and their routes
* ==============================================================================
* Benches that need the real line levels without the signal path place this
* subcircuit as zp_core does, with zp_bias's vbn.
.subckt zp_lines vdd vss pd vbn vboost
+      l_p1a_b l_e1_b l_o1_b l_e2_b l_o2_b l_e2a_b l_o2a_b l_p2_b l_s0a_b l_s1_b l_s1a_b
+      l_d0_b l_d1_b l_d2o_b l_d2e_b l_kp_b l_kpa_b l_kc_b
+      p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc
xvbst  vdd vss pd vbn vboost zp_vboost

* boosters; k counts the line's load in units of 10 um of switch gate, its
* route at about 14 fF a unit, since the boosted level depends on CB against
* the whole load
xbp1a  vdd vss l_p1a_b vboost p1a zp_boost k=11.5
xbe1   vdd vss l_e1_b  vboost e1  zp_boost k=15.6
xbo1   vdd vss l_o1_b  vboost o1  zp_boost k=15.6
xbe2   vdd vss l_e2_b  vboost e2  zp_boost k=32.1
xbo2   vdd vss l_o2_b  vboost o2  zp_boost k=32.1
xbe2a  vdd vss l_e2a_b vboost e2a zp_boost k=16
xbo2a  vdd vss l_o2a_b vboost o2a zp_boost k=16
xbs0   vdd vss l_p2_b  vboost s0  zp_boost k=9.1
xbs0a  vdd vss l_s0a_b vboost s0a zp_boost k=6
xbs1   vdd vss l_s1_b  vboost s1  zp_boost k=9
xbs1a  vdd vss l_s1a_b vboost s1a zp_boost k=6
xbd0   vdd vss l_d0_b  vboost d0  zp_boost k=11.5
xbd1   vdd vss l_d1_b  vboost d1  zp_boost k=11.5
xbd2o  vdd vss l_d2o_b vboost d2o zp_boost k=11.5
xbd2e  vdd vss l_d2e_b vboost d2e zp_boost k=11.5
xbkp   vdd vss l_kp_b  vboost kp  zp_boost k=5.6
xbkpa  vdd vss l_kpa_b vboost kpa zp_boost k=5.6
xbkc   vdd vss l_kc_b  vboost kc  zp_boost k=13

* estimated line routes at 0.18 fF/um (Metal3, the figure of the kit's OpenROAD
* RC table): lines of the summer and the delay stages about 450 um, lines
* shared with the accumulator about 600 um, accumulator lines about 250 um
xwp1a  p1a vss cparasitic c=80f
xwe1   e1  vss cparasitic c=80f
xwo1   o1  vss cparasitic c=80f
xwe2   e2  vss cparasitic c=110f
xwo2   o2  vss cparasitic c=110f
xwe2a  e2a vss cparasitic c=110f
xwo2a  o2a vss cparasitic c=110f
xws0   s0  vss cparasitic c=45f
xws0a  s0a vss cparasitic c=45f
xws1   s1  vss cparasitic c=45f
xws1a  s1a vss cparasitic c=45f
xwd0   d0  vss cparasitic c=45f
xwd1   d1  vss cparasitic c=45f
xwd2o  d2o vss cparasitic c=45f
xwd2e  d2e vss cparasitic c=45f
xwkp   kp  vss cparasitic c=45f
xwkpa  kpa vss cparasitic c=45f
xwkc   kc  vss cparasitic c=45f
.ends zp_lines

.subckt zp_core vdd vss inp inn outp outn clk pd dl_rst dac_clk bias_ok

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias  vdd vss pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Clock generator and line drivers
* ------------------------------------------------------------------------------
* zp_clkgen drives each booster with an active-low logic line; l_p2_b is both
* the p2 logic and the s0 booster's input.
xclk   vdd vss clk pd bias_ok dl_rst p1 p2 dac_clk rst rst_b
+      l_p1a_b l_e1_b l_o1_b l_e2_b l_o2_b l_e2a_b l_o2a_b l_p2_b l_s0a_b l_s1_b l_s1a_b
+      l_d0_b l_d1_b l_d2o_b l_d2e_b l_kp_b l_kpa_b l_kc_b zp_clkgen
xlines vdd vss pd vbn vboost
+      l_p1a_b l_e1_b l_o1_b l_e2_b l_o2_b l_e2a_b l_o2a_b l_p2_b l_s0a_b l_s1_b l_s1a_b
+      l_d0_b l_d1_b l_d2o_b l_d2e_b l_kp_b l_kpa_b l_kc_b
+      p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc zp_lines

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
xsum   vdd vss inp inn t1p t1n t2p t2n t3p t3n t4p t4n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_sumdelay
xdb2   vdd vss t1p t1n t2p t2n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=8
xdb3   vdd vss t2p t2n t3p t3n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=4
xdb4   vdd vss t3p t3n t4p t4n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=4
xacc   vdd vss pd inp inn t1p t1n t2p t2n t3p t3n t4p t4n outp outn vocm vicm vbn vbc vbp
+      p1 p2 s0 s0a s1 s1a e2 o2 e2a o2a d0 d1 d2e d2o kp kpa kc rst rst_b zp_acc

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* tap nets run the length of the array to every branch
xwt1p  t1p vss cparasitic c=40f
xwt1n  t1n vss cparasitic c=40f
xwt2p  t2p vss cparasitic c=30f
xwt2n  t2n vss cparasitic c=30f
xwt3p  t3p vss cparasitic c=30f
xwt3n  t3n vss cparasitic c=30f
xwt4p  t4p vss cparasitic c=30f
xwt4n  t4n vss cparasitic c=30f
xwinp  inp vss cparasitic c=40f
xwinn  inn vss cparasitic c=40f

* clk runs from the pin across the macro to zp_clkgen's first gate
xwclk  clk vss cparasitic c=50f
xwpd   pd vss cparasitic c=20f

.ends zp_core
