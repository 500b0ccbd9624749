* zanli-polyphase accumulator tone testbench: gain from the taps to the output at 2.1875 MHz
* ==============================================================================
* acc_tone.sp  zp_acc gain at the tone on the lines of zp_lines
* ==============================================================================
* zp_acc samples x and the four taps, held at the values that a 2.1875 MHz tone
* gives them in zp_core, and dumps them on its 1 pF pin loads. Its switch gates
* come from zp_lines, fed by this bench's zp_bias as zp_core feeds it, with the
* other stages' switches on the shared lines as gate loads. The post compares
* the tone of the read output with that of the b' sums of the held inputs.
.include ../spice/zp_core.spice
.param vdd=1.2
.param tone=2.1875meg
.param tlines=1.0u trst=1.3u tstop=3.25u
.csparam tstop={tstop}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vss    vss 0 0
* The bench starts powered down, as the core does: with pd low from the start,
* the operating point fails on the nodes that the open switches leave floating.
* The lines start once the bias has settled, and zp_acc leaves reset 0.3 us
* later.
vpd    pd_src 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
rpd    pd_src pd 50
xbias  vdd vss pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Boosted lines, logic phases and reset
* ------------------------------------------------------------------------------
.include blocks/line_drive.inc
.include blocks/gateload.inc

* switches of the summer and the delay stages on the lines (line_loads.inc
* totals less zp_acc's own gates)
xgp1a  p1a gateload w=50u
xge1   e1  gateload w=100u
xgo1   o1  gateload w=100u
xge2   e2  gateload w=191u
xgo2   o2  gateload w=191u
xge2a  e2a gateload w=46u
xgo2a  o2a gateload w=46u

* p1 over c0..c2 and p2 over c3..c5, repeating each two input periods from 0;
* vp1s holds p1 high with p2 for the first 0.3 ns, so the CMFB capacitors
* start at their set point
vp1    p1_src 0 pwl(0 0 1.0500n 0 1.1500n {vdd} 25.6500n {vdd} 25.7500n 0 51.0500n 0 51.1500n {vdd} 75.6500n {vdd} 75.7500n 0 100.0000n 0) r=0
vp1s   p1_mid p1_src pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
rp1    p1_mid p1 50
vp2    p2_src 0 pwl(0 {vdd} 0.6500n {vdd} 0.7500n 0 26.0500n 0 26.1500n {vdd} 50.6500n {vdd} 50.7500n 0 76.0500n 0 76.1500n {vdd} 100.0000n {vdd}) r=0
rp2    p2_src p2 50
vrst   rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+0.1n} 0)
rrst   rst_src rst 50
vrstb  rstb_src 0 pwl(0 0 {trst} 0 {trst+0.1n} {vdd})
rrstb  rstb_src rst_b 50

* ------------------------------------------------------------------------------
* Inputs at the tone
* ------------------------------------------------------------------------------
* x at 0.6 Vpp differential and the taps w[n-1] to w[n-4] of the quantised
* coefficient set's state at the tone (0.5 x / D(z), 0.1803 V peak, each 39.375
* deg later than the one before), from model/coeffs.py. Each is tracked for 2 ns
* from the start of c1 and held for the period, then split about 0.6 V.
vhold  hold 0 pulse(0 1 {tlines+tclk+rise} 50p 50p 2n 50n)
.model track sw vt=0.5 vh=0.1 ron=100 roff=1e12
vx     xc  0 sin(0 0.3     {tone} 0 0  90)
vt1    t1c 0 sin(0 0.18034 {tone} 0 0  56.534)
vt2    t2c 0 sin(0 0.18034 {tone} 0 0  17.159)
vt3    t3c 0 sin(0 0.18034 {tone} 0 0 -22.216)
vt4    t4c 0 sin(0 0.18034 {tone} 0 0 -61.591)
sx     xc  xh  hold 0 track
st1    t1c t1h hold 0 track
st2    t2c t2h hold 0 track
st3    t3c t3h hold 0 track
st4    t4c t4h hold 0 track
cxh    xh  0 2p
ct1h   t1h 0 2p
ct2h   t2h 0 2p
ct3h   t3h 0 2p
ct4h   t4h 0 2p
exp    xsp  0 vol='0.6 + v(xh)/2'
exn    xsn  0 vol='0.6 - v(xh)/2'
et1p   t1sp 0 vol='0.6 + v(t1h)/2'
et1n   t1sn 0 vol='0.6 - v(t1h)/2'
et2p   t2sp 0 vol='0.6 + v(t2h)/2'
et2n   t2sn 0 vol='0.6 - v(t2h)/2'
et3p   t3sp 0 vol='0.6 + v(t3h)/2'
et3n   t3sn 0 vol='0.6 - v(t3h)/2'
et4p   t4sp 0 vol='0.6 + v(t4h)/2'
et4n   t4sn 0 vol='0.6 - v(t4h)/2'
rxp    xsp  xp  250
rxn    xsn  xn  250
rt1p   t1sp t1p 250
rt1n   t1sn t1n 250
rt2p   t2sp t2p 250
rt2n   t2sn t2n 250
rt3p   t3sp t3p 250
rt3n   t3sn t3n 250
rt4p   t4sp t4p 250
rt4n   t4sn t4n 250

* tap and input wires as in zp_core
xwxp   xp  vss cparasitic c=40f
xwxn   xn  vss cparasitic c=40f
xwt1p  t1p vss cparasitic c=40f
xwt1n  t1n vss cparasitic c=40f
xwt2p  t2p vss cparasitic c=30f
xwt2n  t2n vss cparasitic c=30f
xwt3p  t3p vss cparasitic c=30f
xwt3n  t3n vss cparasitic c=30f
xwt4p  t4p vss cparasitic c=30f
xwt4n  t4n vss cparasitic c=30f

* ------------------------------------------------------------------------------
* Accumulator and pin loads
* ------------------------------------------------------------------------------
xacc   vdd vss pd xp xn t1p t1n t2p t2n t3p t3n t4p t4n outp outn vocm vicm vbn vbc vbp
+      p1 p2 s0 s0a s1 s1a e2 o2 e2a o2a d0 d1 d2e d2o kp kpa kc rst rst_b zp_acc
cloadp outp 0 1p
cloadn outn 0 1p

.tran 1n {tstop} 0 0.1n
.save v(outp) v(outn) v(hold) v(xh) v(t1h) v(t2h) v(t3h) v(t4h) v(vboost)
.save v(p1a) v(e1) v(o1) v(e2) v(o2) v(e2a) v(o2a) v(s0) v(s0a) v(s1) v(s1a) v(d0) v(d1) v(d2o) v(d2e) v(kp) v(kpa) v(kc)

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints
wrdata acc_tone.txt v(outp) v(outn) v(hold) v(kc) v(xh) v(t1h) v(t2h) v(t3h) v(t4h) v(vboost)
wrdata lines.txt v(p1a) v(e1) v(o1) v(e2) v(o2) v(e2a) v(o2a) v(s0) v(s0a) v(s1) v(s1a) v(d0) v(d1) v(d2o) v(d2e) v(kp) v(kpa) v(kc)
.endc
.end
