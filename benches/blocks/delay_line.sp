* zanli-polyphase summer and delay stages under P-CDS, ideal phase lines
* ==============================================================================
* delay_line.sp  summer and three delay stages, stage errors
* ==============================================================================
* Run from a folder that holds corner.inc (models, .param vdd, .temp), the
* netlists of zp_bias, zp_ota, zp_adb and zp_sumdelay, and lines_ideal.inc.
* delay_line_post.py reads the S lines of the log and prints the figures.
.include corner.inc
.include zp_bias.spice
.include zp_ota.spice
.include zp_adb.spice
.include zp_sumdelay.spice
.include lines_ideal.inc
.param amplitude=0.15
.param tsteady=645n
.param tstop=1345n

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
* Each tap sees an empty capacitor of the accumulator's size from c3 on, which
* is cleared to vicm in c0 and c1.
.subckt tapload tap vicm s0 d0 c=0.8p
xs   tap s0 node 0 sg13_lv_nmos w=10u l=0.13u ng=2
xr   node d0 vicm 0 sg13_lv_nmos w=4u l=0.13u ng=1
cl   node vicm {c}
.ends
xa1p t1p vicm s0 d0 tapload c=1.4p
xa1n t1n vicm s0 d0 tapload c=1.4p
xa2p t2p vicm s0 d0 tapload c=0.8p
xa2n t2n vicm s0 d0 tapload c=0.8p
xa3p t3p vicm s0 d0 tapload c=0.8p
xa3n t3n vicm s0 d0 tapload c=0.8p
xa4p t4p vicm s0 d0 tapload c=0.8p
xa4n t4n vicm s0 d0 tapload c=0.8p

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
.save v(xp) v(xn) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n)
.tran 0.05n {tstop}

.control
run
rusage time traniter tranpoints
linearize v(xp) v(xn) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n)
let dt = 0.05n
let periods = floor(length(v(xp))*dt/50n)
if periods < 26
  echo "delay_line: transient ended early"
  quit 1
end

* one line per period m: values just before the bottom plates open
* (50 ns m + 0.3 ns), and the common mode at the end of the predict slot
let m = 1
while m < periods
  let ic = floor((m*50n + 0.3n)/dt + 0.5)
  let ip = floor((m*50n - 24.6n)/dt + 0.5)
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
  echo "S $&m $&x $&d1 $&d2 $&d3 $&d4 $&c1 $&c2 $&c3 $&c4 $&q1 $&q2 $&q3 $&q4"
  let m = m + 1
end
.endc
.end
