* ============================================================================
* phases.sp  clock generator with a booster per line
* ============================================================================
.include corner.inc
.include zp_clkgen.spice
.include zp_boost.spice
.include sg13g2_stdcell.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
* separate sources for the generator and the boosters, so each current is read alone
vddc  vddc  0 pwl(0 0 5n {supply})
vddb  vddb  0 pwl(0 0 5n {supply})
vref  vrefs 0 pwl(0 0 5n {vicm_level})
rref  vrefs vicm 1k
cref  vicm  0 20p

* ---------------------------------------------------------------- stimuli
vclk  clks  0 pulse(0 {supply} 30n 50p 50p {0.5*tclk-50p} {tclk})
rclk  clks  clk 50
vpd   pd    0 0
vbok  boks  0 pwl(0 0 20n 0 20.5n {supply})
rbok  boks  bias_ok 250

* ---------------------------------------------------------------- generator
xgen vddc 0 clk pd bias_ok dac_clk p1 p2 p1a p2a e1 o1 e2 o2 e2a o2a te to s1 s1a k0 k1 k2 k3
+ k4e k4o k5e k5o d0 d1 d2e d2o kp kc zp_clkgen
cdac dac_clk 0 50f

* ---------------------------------------------------------------- boosters and loads
* k = max(1, load / 100 fF)
xb_p1   vddb 0 p1   bp1   vicm zp_boost k=10
xb_p2   vddb 0 p2   bp2   vicm zp_boost k=10
xb_p1a  vddb 0 p1a  bp1a  vicm zp_boost k=3
xb_p2a  vddb 0 p2a  bp2a  vicm zp_boost k=3
xb_e1   vddb 0 e1   be1   vicm zp_boost k=3
xb_o1   vddb 0 o1   bo1   vicm zp_boost k=3
xb_e2   vddb 0 e2   be2   vicm zp_boost k=5
xb_o2   vddb 0 o2   bo2   vicm zp_boost k=5
xb_e2a  vddb 0 e2a  be2a  vicm zp_boost k=3
xb_o2a  vddb 0 o2a  bo2a  vicm zp_boost k=3
xb_te   vddb 0 te   bte   vicm zp_boost k=10
xb_to   vddb 0 to   bto   vicm zp_boost k=10
xb_s1   vddb 0 s1   bs1   vicm zp_boost k=5
xb_s1a  vddb 0 s1a  bs1a  vicm zp_boost k=3
xb_k0   vddb 0 k0   bk0   vicm zp_boost k=3
xb_k1   vddb 0 k1   bk1   vicm zp_boost k=3
xb_k2   vddb 0 k2   bk2   vicm zp_boost k=3
xb_k3   vddb 0 k3   bk3   vicm zp_boost k=3
xb_k4e  vddb 0 k4e  bk4e  vicm zp_boost k=3
xb_k4o  vddb 0 k4o  bk4o  vicm zp_boost k=3
xb_k5e  vddb 0 k5e  bk5e  vicm zp_boost k=3
xb_k5o  vddb 0 k5o  bk5o  vicm zp_boost k=3
xb_d0   vddb 0 d0   bd0   vicm zp_boost k=5
xb_d1   vddb 0 d1   bd1   vicm zp_boost k=5
xb_d2e  vddb 0 d2e  bd2e  vicm zp_boost k=5
xb_d2o  vddb 0 d2o  bd2o  vicm zp_boost k=5
xb_kp   vddb 0 kp   bkp   vicm zp_boost k=3
xb_kc   vddb 0 kc   bkc   vicm zp_boost k=3

cl_p1   bp1   0 1p
cl_p2   bp2   0 1p
cl_p1a  bp1a  0 0.3p
cl_p2a  bp2a  0 0.3p
cl_e1   be1   0 0.3p
cl_o1   bo1   0 0.3p
cl_e2   be2   0 0.5p
cl_o2   bo2   0 0.5p
cl_e2a  be2a  0 0.3p
cl_o2a  bo2a  0 0.3p
cl_te   bte   0 1p
cl_to   bto   0 1p
cl_s1   bs1   0 0.5p
cl_s1a  bs1a  0 0.3p
cl_k0   bk0   0 0.3p
cl_k1   bk1   0 0.3p
cl_k2   bk2   0 0.3p
cl_k3   bk3   0 0.3p
cl_k4e  bk4e  0 0.3p
cl_k4o  bk4o  0 0.3p
cl_k5e  bk5e  0 0.3p
cl_k5o  bk5o  0 0.3p
cl_d0   bd0   0 0.5p
cl_d1   bd1   0 0.5p
cl_d2e  bd2e  0 0.5p
cl_d2o  bd2o  0 0.5p
cl_kp   bkp   0 0.3p
cl_kc   bkc   0 0.3p

* ---------------------------------------------------------------- run
.control
save clk dac_clk vicm i(vddc) i(vddb) i(vref) xgen.q0 xgen.q1 xgen.q2 xgen.pp
+ p1 p2 p1a p2a e1 o1 e2 o2 e2a o2a te to s1 s1a k0 k1 k2 k3 k4e k4o k5e k5o d0 d1 d2e d2o kp kc
+ bp1 bp2 bp1a bp2a be1 bo1 be2 bo2 be2a bo2a bte bto bs1 bs1a bk0 bk1 bk2 bk3 bk4e bk4o bk5e bk5o bd0 bd1 bd2e bd2o bkp bkc
+ xb_p1.inb xb_p1.d xb_p1.a xb_p1.m xb_p1.u xb_p1.x xb_p1.y xb_p1.n
+ xb_te.inb xb_te.d xb_te.a xb_te.m xb_te.u xb_te.x xb_te.y xb_te.n
+ xb_e2.inb xb_e2.d xb_e2.a xb_e2.m xb_e2.u xb_e2.x xb_e2.y xb_e2.n
+ xb_d0.inb xb_d0.d xb_d0.a xb_d0.m xb_d0.u xb_d0.x xb_d0.y xb_d0.n
+ xb_kp.inb xb_kp.d xb_kp.a xb_kp.m xb_kp.u xb_kp.x xb_kp.y xb_kp.n
+ xb_kc.inb xb_kc.d xb_kc.a xb_kc.m xb_kc.u xb_kc.x xb_kc.y xb_kc.n
+ xb_o2a.inb xb_o2a.d xb_o2a.a xb_o2a.m xb_o2a.u xb_o2a.x xb_o2a.y xb_o2a.n
+ xb_k5e.inb xb_k5e.d xb_k5e.a xb_k5e.m xb_k5e.u xb_k5e.x xb_k5e.y xb_k5e.n
tran 1n 1200n
write phases.raw
quit
.endc
.end
