* ==============================================================================
* zp_core.spice  interpolator core: bias, clocks, boosters, signal path
* ==============================================================================
* The leaf cells come from their schematics (build/netlists); the decks include
* them through signoff, or through tools/run_block.py when run by hand.

.subckt zp_core vdd vss inp inn outp outn clk pd dl_rst dac_clk bias_ok

* ------------------------------------------------------------------------------
* Bias and boost reference
* ------------------------------------------------------------------------------
xbias  vdd vss pd vbn vbc vbp vocm vicm bias_ok zp_bias
xvbst  vdd vss pd vbn vboost zp_vboost

* ------------------------------------------------------------------------------
* Clock generator and line boosters
* ------------------------------------------------------------------------------
*@CLOCK@

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
xsum   vdd vss inp inn t1p t1n t2p t2n t3p t3n t4p t4n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_sumdelay
xdb2   vdd vss t1p t1n t2p t2n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=4
xdb3   vdd vss t2p t2n t3p t3n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=2
xdb4   vdd vss t3p t3n t4p t4n vocm vicm vbn vbc vbp
+      p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=2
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

.ends zp_core
