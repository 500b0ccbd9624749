* ============================================================================
* phases.sp  --  clock phases at the boosted line outputs
* ============================================================================
.include corner.inc
.include zp_clkgen.spice
.include zp_boost.spice
.include sg13g2_stdcell.spice
.option num_threads=1 method=gear

* ---------------------------------------------------------------- supplies
* separate sources for the generator and the boosters, so each current is read alone
vddc  vddc  0 pwl(0 0 5n {supply})
vddb  vddb  0 pwl(0 0 5n {supply})
vicm  vicm  0 pwl(0 0 5n {vicm_level})

* ---------------------------------------------------------------- stimuli
vclk  clks  0 pulse(0 {supply} 30n 50p 50p {0.5*tclk-50p} {tclk})
rclk  clks  clk 50
vpd   pds   0 0
rpd   pds   pd 250
vbok  boks  0 pwl(0 0 20n 0 20.5n {supply})
rbok  boks  bias_ok 250

* ---------------------------------------------------------------- generator
xgen vddc 0 clk pd bias_ok dac_clk p1 p2 p1a p2a e1 o1 e2 o2 e2a o2a te to s1 s1a
+ k0 k1 k2 k3 k4e k4o k5e k5o d0 d1 d2e d2o kp kc zp_clkgen
cdac dac_clk 0 50f

* ---------------------------------------------------------------- boosters and loads
xb_p1  vddb 0 p1  bp1  vicm zp_boost k=10
xb_p2  vddb 0 p2  bp2  vicm zp_boost k=10
xb_te  vddb 0 te  bte  vicm zp_boost k=10
xb_to  vddb 0 to  bto  vicm zp_boost k=10
xb_p1a vddb 0 p1a bp1a vicm zp_boost k=3
xb_p2a vddb 0 p2a bp2a vicm zp_boost k=3
xb_e1  vddb 0 e1  be1  vicm zp_boost k=3
xb_o1  vddb 0 o1  bo1  vicm zp_boost k=3
xb_e2  vddb 0 e2  be2  vicm zp_boost k=3
xb_o2  vddb 0 o2  bo2  vicm zp_boost k=3
xb_e2a vddb 0 e2a be2a vicm zp_boost k=3
xb_o2a vddb 0 o2a bo2a vicm zp_boost k=3
xb_s1  vddb 0 s1  bs1  vicm zp_boost k=3
xb_s1a vddb 0 s1a bs1a vicm zp_boost k=3
xb_k0  vddb 0 k0  bk0  vicm zp_boost k=3
xb_k1  vddb 0 k1  bk1  vicm zp_boost k=3
xb_k2  vddb 0 k2  bk2  vicm zp_boost k=3
xb_k3  vddb 0 k3  bk3  vicm zp_boost k=3
xb_k4e vddb 0 k4e bk4e vicm zp_boost k=3
xb_k4o vddb 0 k4o bk4o vicm zp_boost k=3
xb_k5e vddb 0 k5e bk5e vicm zp_boost k=3
xb_k5o vddb 0 k5o bk5o vicm zp_boost k=3
xb_d0  vddb 0 d0  bd0  vicm zp_boost k=3
xb_d1  vddb 0 d1  bd1  vicm zp_boost k=3
xb_d2e vddb 0 d2e bd2e vicm zp_boost k=3
xb_d2o vddb 0 d2o bd2o vicm zp_boost k=3
xb_kp  vddb 0 kp  bkp  vicm zp_boost k=3
xb_kc  vddb 0 kc  bkc  vicm zp_boost k=3

cl_p1  bp1  0 1p
cl_p2  bp2  0 1p
cl_te  bte  0 1p
cl_to  bto  0 1p
cl_p1a bp1a 0 0.3p
cl_p2a bp2a 0 0.3p
cl_e1  be1  0 0.3p
cl_o1  bo1  0 0.3p
cl_e2  be2  0 0.3p
cl_o2  bo2  0 0.3p
cl_e2a be2a 0 0.3p
cl_o2a bo2a 0 0.3p
cl_s1  bs1  0 0.3p
cl_s1a bs1a 0 0.3p
cl_k0  bk0  0 0.3p
cl_k1  bk1  0 0.3p
cl_k2  bk2  0 0.3p
cl_k3  bk3  0 0.3p
cl_k4e bk4e 0 0.3p
cl_k4o bk4o 0 0.3p
cl_k5e bk5e 0 0.3p
cl_k5o bk5o 0 0.3p
cl_d0  bd0  0 0.3p
cl_d1  bd1  0 0.3p
cl_d2e bd2e 0 0.3p
cl_d2o bd2o 0 0.3p
cl_kp  bkp  0 0.3p
cl_kc  bkc  0 0.3p

* ---------------------------------------------------------------- run
.control
save clk i(vddc) i(vddb) i(vicm) dac_clk
+ bp1 bp2 bte bto bp1a bp2a be1 bo1 be2 bo2 be2a bo2a bs1 bs1a bk0 bk1 bk2 bk3
+ bk4e bk4o bk5e bk5o bd0 bd1 bd2e bd2o bkp bkc
+ p1 te kp
+ xb_p1.n1 xb_p1.n2 xb_p1.inb xb_p1.d1 xb_p1.d2 xb_p1.d3 xb_p1.d4 xb_p1.g xb_p1.gm xb_p1.bwb xb_p1.bwm xb_p1.k1 xb_p1.b2 xb_p1.n5 xb_p1.bot xb_p1.x xb_p1.y xb_p1.u xb_p1.nup xb_p1.wl xb_p1.um xb_p1.pdm
+ xb_te.n1 xb_te.n2 xb_te.inb xb_te.d1 xb_te.d2 xb_te.d3 xb_te.d4 xb_te.g xb_te.gm xb_te.bwb xb_te.bwm xb_te.k1 xb_te.b2 xb_te.n5 xb_te.bot xb_te.x xb_te.y xb_te.u xb_te.nup xb_te.wl xb_te.um xb_te.pdm
+ xb_kp.n1 xb_kp.n2 xb_kp.inb xb_kp.d1 xb_kp.d2 xb_kp.d3 xb_kp.d4 xb_kp.g xb_kp.gm xb_kp.bwb xb_kp.bwm xb_kp.k1 xb_kp.b2 xb_kp.n5 xb_kp.bot xb_kp.x xb_kp.y xb_kp.u xb_kp.nup xb_kp.wl xb_kp.um xb_kp.pdm
tran 50p 190n
write phases.raw
quit
.endc
.end
