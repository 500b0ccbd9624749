* ==============================================================================
* zp_core.spice  interpolator core: bias, clocks, boosters, signal path
* ==============================================================================
* The leaf cells come from their schematics (build/netlists); the decks include
* them through signoff, or through spice/cells.spice when run by hand.

.subckt zp_core vdd vss inp inn outp outn clk pd dl_rst dac_clk bias_ok

* ------------------------------------------------------------------------------
* Bias and clock phases
* ------------------------------------------------------------------------------
xbias  vdd vss pd vbn vbc vbp vocm vicm bias_ok zp_bias

xclk   vdd vss clk pd bias_ok dac_clk
+      l_p1 l_p2 l_p1a l_p2a l_e1 l_o1 l_e2 l_o2 l_e2a l_o2a l_te l_to l_s1 l_s1a
+      l_k0 l_k1 l_k2 l_k3 l_k4e l_k4o l_k5e l_k5o l_d0 l_d1 l_d2e l_d2o l_kp l_kc
+      zp_clkgen

* ------------------------------------------------------------------------------
* Line boosters
* ------------------------------------------------------------------------------
* drive set by each line's gate load
xbp1   vdd vss l_p1  p1  vicm zp_boost k=4
xbp2   vdd vss l_p2  p2  vicm zp_boost k=4
xbp1a  vdd vss l_p1a p1a vicm zp_boost k=2
xbp2a  vdd vss l_p2a p2a vicm zp_boost k=2
xbe1   vdd vss l_e1  e1  vicm zp_boost k=2
xbo1   vdd vss l_o1  o1  vicm zp_boost k=2
xbe2   vdd vss l_e2  e2  vicm zp_boost k=4
xbo2   vdd vss l_o2  o2  vicm zp_boost k=4
xbe2a  vdd vss l_e2a e2a vicm zp_boost k=2
xbo2a  vdd vss l_o2a o2a vicm zp_boost k=2
xbte   vdd vss l_te  te  vicm zp_boost k=4
xbto   vdd vss l_to  to  vicm zp_boost k=4
xbs1   vdd vss l_s1  s1  vicm zp_boost k=2
xbs1a  vdd vss l_s1a s1a vicm zp_boost k=1
xbk0   vdd vss l_k0  k0  vicm zp_boost k=2
xbk1   vdd vss l_k1  k1  vicm zp_boost k=2
xbk2   vdd vss l_k2  k2  vicm zp_boost k=2
xbk3   vdd vss l_k3  k3  vicm zp_boost k=2
xbk4e  vdd vss l_k4e k4e vicm zp_boost k=2
xbk4o  vdd vss l_k4o k4o vicm zp_boost k=2
xbk5e  vdd vss l_k5e k5e vicm zp_boost k=2
xbk5o  vdd vss l_k5o k5o vicm zp_boost k=2
xbd0   vdd vss l_d0  d0  vicm zp_boost k=2
xbd1   vdd vss l_d1  d1  vicm zp_boost k=2
xbd2e  vdd vss l_d2e d2e vicm zp_boost k=2
xbd2o  vdd vss l_d2o d2o vicm zp_boost k=2
xbkp   vdd vss l_kp  kp  vicm zp_boost k=1
xbkc   vdd vss l_kc  kc  vicm zp_boost k=2
xbrst  vdd vss dl_rst rst vicm zp_boost k=4

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
xsum   vdd vss inp inn t1p t1n t2p t2n t3p t3n t4p t4n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a te to rst zp_sumdelay
xdb2   vdd vss t1p t1n t2p t2n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a te to rst zp_adb k=4
xdb3   vdd vss t2p t2n t3p t3n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a te to rst zp_adb k=2
xdb4   vdd vss t3p t3n t4p t4n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a te to rst zp_adb k=2
xacc   vdd vss pd inp inn t1p t1n t2p t2n t3p t3n t4p t4n outp outn vocm vicm vbn vbc vbp
+      p1 p2 p2a s1 s1a e2 o2 e2a o2a k0 k1 k2 k3 k4e k4o k5e k5o d0 d1 d2e d2o kp kc rst
+      zp_acc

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

.ends zp_core
