* zanli-polyphase SFDR testbench: 2.1875 MHz at 0.6 Vpp differential, whole core
* ==============================================================================
* sfdr.sp  whole-core tone run for SFDR, gain and images
* ==============================================================================
.include ../spice/zp_core.spice
.param vdd=1.2
.param vcm=0.6
.param amplitude=0.15
.param tone=2.1875meg
.param SWSOA=1

* ------------------------------------------------------------------------------
* Supplies and control
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vss    vss 0 0

* clk at 120 MHz through 50 ohm, 50 ps edges
vclk   clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.1167n 8.3333n)
rclk   clk_src clk 50

* pd falls at 50 ns; dl_rst is released 1.5 us later, after the slowest bias_ok
vpd    pd_src 0 pwl(0 {vdd} 50n {vdd} 50.5n 0)
rpd    pd_src pd 50
vrst   rst_src 0 pwl(0 {vdd} 1.55u {vdd} 1.5505u 0)
rrst   rst_src dl_rst 50

* ------------------------------------------------------------------------------
* DAC: an ideal sine held from each rising edge of dac_clk, 0.5 ns edges
* ------------------------------------------------------------------------------
vsig   sig 0 sin(0 1 {tone} 0 0 20)
rdly   dac_clk dac_dly 1k
cdly   dac_dly 0 0.3p
bstrb  strobe 0 v = (v(dac_clk) > {vdd/2} && v(dac_dly) < {vdd/2}) ? 1 : 0
strack sig held strobe 0 track
.model track sw vt=0.5 vh=0.1 ron=1 roff=1e12
chold  held 0 10p
eshape shape_in 0 held 0 1
rshape shape_in shaped 1k
cshape shaped 0 0.2p
einp   inp_src 0 vol = {vcm} + {amplitude}*v(shaped)
einn   inn_src 0 vol = {vcm} - {amplitude}*v(shaped)
rinp   inp_src inp 250
rinn   inn_src inn 250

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

.param tstop=6.05u
.param tmax=0.1n
.tran 1n {tstop} 0 {tmax}
.save v(inp) v(inn) v(outp) v(outn) v(dac_clk) v(xdut.kc) v(xdut.t1p) v(xdut.t1n)
.save v(xdut.p1a) v(xdut.e1) v(xdut.o1) v(xdut.e2) v(xdut.o2) v(xdut.e2a) v(xdut.o2a) v(xdut.s0) v(xdut.s0a) v(xdut.s1) v(xdut.s1a) v(xdut.d0) v(xdut.d1) v(xdut.d2o) v(xdut.d2e) v(xdut.kp) v(xdut.kpa) v(xdut.kc)

* The configuration's reltol 1e-4 with a 0.1 ns step ceiling: at reltol 1e-3
* the generator's RC-timed instants stop the run with "timestep too small".

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints
wrdata sfdr.txt v(inp) v(inn) v(outp) v(outn) v(dac_clk) v(xdut.kc) v(xdut.t1p) v(xdut.t1n)
wrdata lines.txt v(xdut.p1a) v(xdut.e1) v(xdut.o1) v(xdut.e2) v(xdut.o2) v(xdut.e2a) v(xdut.o2a) v(xdut.s0) v(xdut.s0a) v(xdut.s1) v(xdut.s1a) v(xdut.d0) v(xdut.d1) v(xdut.d2o) v(xdut.d2e) v(xdut.kp) v(xdut.kpa) v(xdut.kc)
.endc
.end
