* zanli-polyphase wake-up testbench: zero input, power-down release, supply current
* ==============================================================================
* wakeup.sp  power-down, release and settling of the whole core
* ==============================================================================
.include ../spice/zp_core.spice
.param vdd=1.2
.param vcm=0.6
.param SWSOA=1

* ------------------------------------------------------------------------------
* Supplies and control
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vss    vss 0 0

* clk at 120 MHz through 50 ohm, 50 ps edges, running through power-down
vclk   clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.1167n 8.3333n)
rclk   clk_src clk 50

* pd falls at 0.5 us; dl_rst is released 1.5 us later
vpd    pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0)
rpd    pd_src pd 50
vrst   rst_src 0 pwl(0 {vdd} 2.0u {vdd} 2.0005u 0)
rrst   rst_src dl_rst 50

* zero input at the DAC's common mode
vin    in_src 0 {vcm}
rinp   in_src inp 250
rinn   in_src inn 250

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xdut   vdd vss inp inn outp outn clk pd dl_rst dac_clk bias_ok zp_core
cloadp outp 0 1p
cloadn outn 0 1p
cdac   dac_clk 0 50f

* SOA probe: driven past the kit's 1.6 V for 1 ns, so a live check reports it
vsoa   soa_gate 0 pwl(0 0 10n 0 10.1n 1.7 11n 1.7 11.1n 0)
xsoaprobe 0 soa_gate 0 0 sg13_lv_nmos w=1u l=0.13u

.param tmax=0.1n
.tran 1n 3u 0 {tmax}
.save i(vdd) v(inp) v(inn) v(outp) v(outn) v(bias_ok)
.save v(xdut.p1a) v(xdut.e1) v(xdut.o1) v(xdut.e2) v(xdut.o2) v(xdut.e2a) v(xdut.o2a) v(xdut.s0) v(xdut.s0a) v(xdut.s1) v(xdut.s1a) v(xdut.d0) v(xdut.d1) v(xdut.d2o) v(xdut.d2e) v(xdut.kp) v(xdut.kpa) v(xdut.kc) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n) v(xdut.vicm) v(xdut.vocm)

* The configuration's reltol 1e-4 with a 0.1 ns step ceiling: at reltol 1e-3
* the run stops with "timestep too small" at the bandgap of zp_vboost.

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints
wrdata wakeup.txt i(vdd) v(outp) v(outn) v(bias_ok)
wrdata stress.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p1a) v(xdut.e1) v(xdut.o1) v(xdut.e2) v(xdut.o2) v(xdut.e2a) v(xdut.o2a) v(xdut.s0) v(xdut.s0a) v(xdut.s1) v(xdut.s1a) v(xdut.d0) v(xdut.d1) v(xdut.d2o) v(xdut.d2e) v(xdut.kp) v(xdut.kpa) v(xdut.kc) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n) v(xdut.vicm) v(xdut.vocm)
.endc
.end
