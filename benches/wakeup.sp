* zanli-polyphase wake-up testbench: zero input, power-down release, supply current
* ==============================================================================
* wakeup.sp  power-down, release and settling of the whole core
* ==============================================================================
.include ../spice/zp_core.spice
.param vdd=1.2
.param vcm=0.6

* ------------------------------------------------------------------------------
* Supplies and control
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vss    vss 0 0

* clk at 120 MHz through 50 ohm, 50 ps edges, running through power-down
vclk   clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.1167n 8.3333n)
rclk   clk_src clk 50

* pd falls at 0.5 us; dl_rst is released 1.0 us later
vpd    pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0)
rpd    pd_src pd 50
vrst   rst_src 0 pwl(0 {vdd} 1.5u {vdd} 1.5005u 0)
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

.tran 1n 3u
.save i(vdd) v(inp) v(inn) v(outp) v(outn) v(dac_clk) v(bias_ok)
.save v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n) v(xdut.vicm) v(xdut.vocm)
.save v(xdut.p1) v(xdut.p2) v(xdut.p1a) v(xdut.p2a) v(xdut.e1) v(xdut.o1) v(xdut.e2) v(xdut.o2) v(xdut.e2a) v(xdut.o2a) v(xdut.te) v(xdut.to) v(xdut.s1) v(xdut.s1a) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3) v(xdut.k4e) v(xdut.k4o) v(xdut.k5e) v(xdut.k5o) v(xdut.d0) v(xdut.d1) v(xdut.d2e) v(xdut.d2o) v(xdut.kp) v(xdut.kc) v(xdut.rst)

.control
set wr_singlescale
set wr_vecnames
run
wrdata wakeup.txt i(vdd) v(outp) v(outn) v(bias_ok)
wrdata stress.txt v(inp) v(inn) v(outp) v(outn) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n) v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n) v(xdut.vicm) v(xdut.vocm) v(xdut.p1) v(xdut.p2) v(xdut.p1a) v(xdut.p2a) v(xdut.e1) v(xdut.o1) v(xdut.e2) v(xdut.o2) v(xdut.e2a) v(xdut.o2a) v(xdut.te) v(xdut.to) v(xdut.s1) v(xdut.s1a) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3) v(xdut.k4e) v(xdut.k4o) v(xdut.k5e) v(xdut.k5o) v(xdut.d0) v(xdut.d1) v(xdut.d2e) v(xdut.d2o) v(xdut.kp) v(xdut.kc) v(xdut.rst)
.endc
.end
