* ============================================================================
* line_drive.inc  zp_lines with its logic from sources
* ============================================================================
* The deck gives vdd, pd, vbn from its zp_bias, and tlines, the instant at
* which the drives start. Lines and their drives keep zp_core's names.
.param tclk=8.3333n rise=1.05n normal=0.65n advanced=0.35n
.func high(slots, fall) {slots*tclk - rise + fall - 50p}
.csparam tclk={tclk} rise={rise} normal={normal} advanced={advanced}

* Active-low drives in the 12-slot frame, held high until tlines. Each falls
* at the line's rise and rises at its normal or advanced fall.
vip1a  dp1a 0 pulse({vdd} 0 {tlines+0*tclk+rise}  50p 50p {high(3,advanced)} {6*tclk})
vie1   de1  0 pulse({vdd} 0 {tlines+0*tclk+rise}  50p 50p {high(3,normal)}   {12*tclk})
vio1   do1  0 pulse({vdd} 0 {tlines+6*tclk+rise}  50p 50p {high(3,normal)}   {12*tclk})
vie2   de2  0 pulse({vdd} 0 {tlines+3*tclk+rise}  50p 50p {high(3,normal)}   {12*tclk})
vio2   do2  0 pulse({vdd} 0 {tlines+9*tclk+rise}  50p 50p {high(3,normal)}   {12*tclk})
vie2a  de2a 0 pulse({vdd} 0 {tlines+3*tclk+rise}  50p 50p {high(3,advanced)} {12*tclk})
vio2a  do2a 0 pulse({vdd} 0 {tlines+9*tclk+rise}  50p 50p {high(3,advanced)} {12*tclk})
vis0   ds0  0 pulse({vdd} 0 {tlines+3*tclk+rise}  50p 50p {high(3,normal)}   {6*tclk})
vis0a  ds0a 0 pulse({vdd} 0 {tlines+3*tclk+rise}  50p 50p {high(3,advanced)} {6*tclk})
vis1   ds1  0 pulse({vdd} 0 {tlines+4*tclk+rise}  50p 50p {high(2,normal)}   {6*tclk})
vis1a  ds1a 0 pulse({vdd} 0 {tlines+4*tclk+rise}  50p 50p {high(2,advanced)} {6*tclk})
vid0   dd0  0 pulse({vdd} 0 {tlines+0*tclk+rise}  50p 50p {high(2,normal)}   {6*tclk})
vid1   dd1  0 pulse({vdd} 0 {tlines+2*tclk+rise}  50p 50p {high(2,normal)}   {6*tclk})
vid2o  dd2o 0 pulse({vdd} 0 {tlines+4*tclk+rise}  50p 50p {high(2,normal)}   {12*tclk})
vid2e  dd2e 0 pulse({vdd} 0 {tlines+10*tclk+rise} 50p 50p {high(2,normal)}   {12*tclk})
vikp   dkp  0 pulse({vdd} 0 {tlines+0*tclk+rise}  50p 50p {high(1,normal)}   {2*tclk})
vikpa  dkpa 0 pulse({vdd} 0 {tlines+0*tclk+rise}  50p 50p {high(1,advanced)} {2*tclk})
vikc   dkc  0 pulse({vdd} 0 {tlines+1*tclk+rise}  50p 50p {high(1,normal)}   {2*tclk})
rip1a  dp1a p1a_b 1k
rie1   de1  e1_b  1k
rio1   do1  o1_b  1k
rie2   de2  e2_b  1k
rio2   do2  o2_b  1k
rie2a  de2a e2a_b 1k
rio2a  do2a o2a_b 1k
ris0   ds0  p2_b  1k
ris0a  ds0a s0a_b 1k
ris1   ds1  s1_b  1k
ris1a  ds1a s1a_b 1k
rid0   dd0  d0_b  1k
rid1   dd1  d1_b  1k
rid2o  dd2o d2o_b 1k
rid2e  dd2e d2e_b 1k
rikp   dkp  kp_b  1k
rikpa  dkpa kpa_b 1k
rikc   dkc  kc_b  1k

xlines vdd 0 pd vbn vboost
+      p1a_b e1_b o1_b e2_b o2_b e2a_b o2a_b p2_b s0a_b s1_b s1a_b
+      d0_b d1_b d2o_b d2e_b kp_b kpa_b kc_b
+      p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc zp_lines
