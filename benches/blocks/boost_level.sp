* ============================================================================
* boost_level.sp  line levels, vboost droop and wake-up of zp_lines
* ============================================================================
.include corner.inc
.include ../spice/zp_core.spice
.param SWSOA=1
.option num_threads=1 method=gear
.param tpd=0.3u tlines=1.5u tstop=2.0u
.csparam tstop={tstop}

* ---------------------------------------------------------------- supply and power-down
vdd     vdd   0 {vdd}
vpd     pds   0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)
rpd     pds   pd 250

* ---------------------------------------------------------------- bias and line drivers
xbias   vdd 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias
.include line_drive.inc
.include line_loads.inc

* ---------------------------------------------------------------- SOA probe
* bench-only device held past the oxide limit, so a zero count is known to be live
vsoa  soag 0 1.7
xsoa  soad soag 0 0 sg13_lv_nmos w=0.5u l=0.13u
rsoa  soad 0 1k

.control
set wr_singlescale
set wr_vecnames
save vboost pd p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc
+ xlines.xbp1a.x xlines.xbe1.x xlines.xbo1.x xlines.xbe2.x xlines.xbo2.x xlines.xbe2a.x xlines.xbo2a.x
+ xlines.xbs0.x xlines.xbs0a.x xlines.xbs1.x xlines.xbs1a.x xlines.xbd0.x xlines.xbd1.x xlines.xbd2o.x
+ xlines.xbd2e.x xlines.xbkp.x xlines.xbkpa.x xlines.xbkc.x
tran 0.1n $&tstop 0 0.2n
rusage time traniter tranpoints
wrdata boost_level.txt vboost pd p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc
+ xlines.xbp1a.x xlines.xbe1.x xlines.xbo1.x xlines.xbe2.x xlines.xbo2.x xlines.xbe2a.x xlines.xbo2a.x
+ xlines.xbs0.x xlines.xbs0a.x xlines.xbs1.x xlines.xbs1a.x xlines.xbd0.x xlines.xbd1.x xlines.xbd2o.x
+ xlines.xbd2e.x xlines.xbkp.x xlines.xbkpa.x xlines.xbkc.x
quit
.endc
.end
