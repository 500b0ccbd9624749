* zanli-polyphase summer and delay stages under P-CDS, ideal phase lines
* ==============================================================================
* delay_line.sp  summer and three delay stages, stage errors
* ==============================================================================
.include corner.inc
.include lines_ideal.inc
.param amplitude=0.15
.param tsteady=1145n
.param tstop=1845n

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vpd    pd 0 0
xbias  vdd 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias

* ------------------------------------------------------------------------------
* Input staircase through 250 ohm per side
* ------------------------------------------------------------------------------
* steady +amplitude until tsteady, then alternating every period; each step
* lands 9.4 ns into the period with the DAC and has 0.5 ns edges
vsteady xs1 0 pwl(0 0 9.4n 0 9.9n {amplitude} {tsteady+9.4n} {amplitude} {tsteady+9.9n} 0)
valt    xs2 xs1 pulse(0 {-2*amplitude} {tsteady+9.4n} 0.5n 0.5n 49.5n 100n)
exp     xsp 0 vol='0.6 + v(xs2)'
exn     xsn 0 vol='0.6 - v(xs2)'
rxp     xsp xp 250
rxn     xsn xn 250

* ------------------------------------------------------------------------------
* Summer and delay chain
* ------------------------------------------------------------------------------
xsd  vdd 0 xp xn t1p t1n t2p t2n t3p t3n t4p t4n vocm vicm vbn vbc vbp p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_sumdelay
xd2  vdd 0 t1p t1n t2p t2n vocm vicm vbn vbc vbp p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=8
xd3  vdd 0 t2p t2n t3p t3n vocm vicm vbn vbc vbp p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=4
xd4  vdd 0 t3p t3n t4p t4n vocm vicm vbn vbc vbp p1 p2 p1a e1 o1 e2 o2 e2a o2a rst rst_b zp_adb k=4

* ------------------------------------------------------------------------------
* Accumulator taps
* ------------------------------------------------------------------------------
* Each branch capacitor is empty when it connects: branches 0 and 2 connect
* at c3 (s0), branch 1 at c4 (s1). Values are the b' taps at 38.3 fF a unit,
* switches as drawn in zp_acc. The dump goes to a bench source, because the
* bench has no accumulator opamp to take the charge off vocm.
vdump  dump 0 0.6
.subckt tapload tap dump vicm s d c=1p w=10u
xs   tap s node 0 sg13_lv_nmos w={w} l=0.13u ng=2
xr   node d dump 0 sg13_lv_nmos w=4u l=0.13u ng=1
cl   node vicm {c}
.ends
xb01p t1p dump vicm s0 d0 tapload c=0.689p w=6.2u
xb01n t1n dump vicm s0 d0 tapload c=0.689p w=6.2u
xb21p t1p dump vicm s0 d0 tapload c=1.340p w=12u
xb21n t1n dump vicm s0 d0 tapload c=1.340p w=12u
xb11p t1p dump vicm s1 d1 tapload c=1.072p w=9.5u
xb11n t1n dump vicm s1 d1 tapload c=1.072p w=9.5u
xb02p t2p dump vicm s0 d0 tapload c=1.111p w=10.1u
xb02n t2n dump vicm s0 d0 tapload c=1.111p w=10.1u
xb22p t2p dump vicm s0 d0 tapload c=0.383p w=3.5u
xb22n t2n dump vicm s0 d0 tapload c=0.383p w=3.5u
xb12p t2p dump vicm s1 d1 tapload c=0.843p w=7.5u
xb12n t2n dump vicm s1 d1 tapload c=0.843p w=7.5u
xb03p t3p dump vicm s0 d0 tapload c=0.479p w=4u
xb03n t3n dump vicm s0 d0 tapload c=0.479p w=4u
xb13p t3p dump vicm s1 d1 tapload c=0.192p w=2u
xb13n t3n dump vicm s1 d1 tapload c=0.192p w=2u
xb04p t4p dump vicm s0 d0 tapload c=0.038p w=1u
xb04n t4n dump vicm s0 d0 tapload c=0.038p w=1u
xb14p t4p dump vicm s1 d1 tapload c=0.038p w=1u
xb14n t4n dump vicm s1 d1 tapload c=0.038p w=1u

* ------------------------------------------------------------------------------
* Bench-only operating point of each CMFB node
* ------------------------------------------------------------------------------
* The inductor closes an ideal common-mode loop at the operating point and is
* open over the run, so each opamp starts near its set point instead of
* spending tens of periods on its SC CMFB.
ecm1   cm1 0 vol='v(vbn) + 10*((v(t1p) + v(t1n))/2 - v(vocm))'
lcm1   cm1 xsd.x1.cmfb 1k
ecm2   cm2 0 vol='v(vbn) + 10*((v(t2p) + v(t2n))/2 - v(vocm))'
lcm2   cm2 xd2.x1.cmfb 1k
ecm3   cm3 0 vol='v(vbn) + 10*((v(t3p) + v(t3n))/2 - v(vocm))'
lcm3   cm3 xd3.x1.cmfb 1k
ecm4   cm4 0 vol='v(vbn) + 10*((v(t4p) + v(t4n))/2 - v(vocm))'
lcm4   cm4 xd4.x1.cmfb 1k

.option num_threads=1 method=gear reltol=1e-3
.save v(vocm) v(vicm) v(xp) v(xn) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n)
.tran 1n {tstop}

.control
run
rusage time traniter tranpoints
linearize v(xp) v(xn) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n)
* samples on the 1 ns grid of linearize
let dt = 1n
let periods = floor(length(v(xp))*dt/50n)
if periods < 36
  echo "delay_line: transient ended early"
  quit 1
end

* one line per period m: values 0.35 ns before the bottom plates open, and
* the common mode 0.35 ns before the predict slot ends
let m = 1
while m < periods
  let ic = floor(m*50n/dt + 0.5)
  let ip = floor((m*50n - 25n)/dt + 0.5)
  let x = v(xp)[ic] - v(xn)[ic]
  let d1 = v(t1p)[ic] - v(t1n)[ic]
  let d2 = v(t2p)[ic] - v(t2n)[ic]
  let d3 = v(t3p)[ic] - v(t3n)[ic]
  let d4 = v(t4p)[ic] - v(t4n)[ic]
  let c1 = (v(t1p)[ic] + v(t1n)[ic])/2
  let c2 = (v(t2p)[ic] + v(t2n)[ic])/2
  let c3 = (v(t3p)[ic] + v(t3n)[ic])/2
  let c4 = (v(t4p)[ic] + v(t4n)[ic])/2
  let q1 = (v(t1p)[ip] + v(t1n)[ip])/2
  let q2 = (v(t2p)[ip] + v(t2n)[ip])/2
  let q3 = (v(t3p)[ip] + v(t3n)[ip])/2
  let q4 = (v(t4p)[ip] + v(t4n)[ip])/2
  let early = v(t1p)[ic - 4] - v(t1n)[ic - 4]
  echo "S $&m $&x $&d1 $&d2 $&d3 $&d4 $&c1 $&c2 $&c3 $&c4 $&q1 $&q2 $&q3 $&q4 $&early"
  let m = m + 1
end
.endc
.end
