* ============================================================================
* boost_k.sp  --  zp_boost rise, fall and level for each k
* ============================================================================
.include corner.inc
.include zp_boost.spice
.include sg13g2_stdcell.spice
.option num_threads=1 method=gear

* ---------------------------------------------------------------- supplies
vdd   vdd   0 pwl(0 0 5n {supply})
vicm  vicm  0 pwl(0 0 5n {vicm_level})

* ---------------------------------------------------------------- stimulus
* 30 MHz, driven through the generator's own output cell
vin   ins   0 pulse(0 {supply} 20n 50p 50p 16.6n 33.3n)
rin   ins   ina 50
xdrv  in    ina vdd 0 sg13g2_inv_2
xdrv2 inn   in  vdd 0 sg13g2_inv_2

* ---------------------------------------------------------------- boosters and loads
xb0 vdd 0 inn o0 vicm zp_boost k=0.3
xb1 vdd 0 inn o1 vicm zp_boost k=1
xb2 vdd 0 inn o2 vicm zp_boost k=3
xb3 vdd 0 inn o3 vicm zp_boost k=10
xb4 vdd 0 inn o4 vicm zp_boost k=15
cl0 o0 0 30f
cl1 o1 0 100f
cl2 o2 0 300f
cl3 o3 0 1p
cl4 o4 0 1.5p

.control
save inn o0 o1 o2 o3 o4 xb0.x xb1.x xb2.x xb3.x xb4.x
tran 50p 120n
write boost_k.raw
quit
.endc
.end
