v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -600 -700 0 0 0.3 0.3 {}
T {zp_boost.sch  bootstrapped driver of one boosted phase line} -600 -680 0 0 0.3 0.3 {}
T {============================================================} -600 -660 0 0 0.3 0.3 {}
T {k is the line's load in units of 10 um of 0.13 um switch gate, its route included. The line takes all of its charge from CB, which
is held at vboost while the line is low. When ia falls, MPO joins x to the line before MPK lifts b, so x never
overshoots the final level r (vdd + vboost), r = CB / (CB + line + x parasitics), about 0.92. No device sees more than
the line level, and the bulk of MPO and MPR stays on x, the highest node of the booster.} -600 -600 0 0 0.22 0.22 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inb}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vboost}
C {opin.sym} -600 -320 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MBN1 l=0.13u w='max(0.3u,k*0.15u)' ng='max(1,floor(k/8+0.5))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=lb1d lab=ib}
C {lab_pin.sym} -420 0 0 0 {name=lb1g lab=inb}
C {lab_pin.sym} -380 30 0 1 {name=lb1s lab=vss}
C {lab_pin.sym} -380 0 0 1 {name=lb1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 250 0 0 {name=MBP1 l=0.13u w='max(0.6u,k*0.3u)' ng='max(1,floor(k/8+0.5))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 220 0 1 {name=lb2s lab=vdd}
C {lab_pin.sym} -420 250 0 0 {name=lb2g lab=inb}
C {lab_pin.sym} -380 280 0 1 {name=lb2d lab=ib}
C {lab_pin.sym} -380 250 0 1 {name=lb2b lab=vdd}
T {input inverter, about an eighth of the booster's gate load: the decode gates of zp_clkgen see about the same load
whatever k, so a booster sized for a long route does not slow its line's edges} -340 230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=MBN2 l=0.13u w='k*0.5u' ng='max(1,floor(k/4+0.5))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=lb3d lab=ia}
C {lab_pin.sym} -420 500 0 0 {name=lb3g lab=ib}
C {lab_pin.sym} -380 530 0 1 {name=lb3s lab=vss}
C {lab_pin.sym} -380 500 0 1 {name=lb3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 750 0 0 {name=MBP2 l=0.13u w='k*1u' ng='max(1,floor(k/2+0.5))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 720 0 1 {name=lb4s lab=vdd}
C {lab_pin.sym} -420 750 0 0 {name=lb4g lab=ib}
C {lab_pin.sym} -380 780 0 1 {name=lb4d lab=ia}
C {lab_pin.sym} -380 750 0 1 {name=lb4b lab=vdd}
T {drive of ia, which switches MPO, MND, MPK, MNK and MNR. Driven straight from the three-input NANDs of zp_clkgen,
the large boosters took about 1 ns to turn on, and the crowbar through MND cost up to 40 mV of line level} -340 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPO l=0.13u w='k*0.6u' ng='max(1,floor(k/2+0.5))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0s lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=ia}
C {lab_pin.sym} 20 30 0 1 {name=l0d lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l0b lab=x}
T {pass device, bulk on its source x; on before b rises, so x and the line rise together. k 0.6 um rises faster than 1.2 um on
the large lines at ss_cold, with less channel charge to dump on the line at each fall} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MND l=0.13u w='k*0.8u' ng='max(1,floor(k/4+0.5))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l1d lab=out}
C {lab_pin.sym} -20 250 0 0 {name=l1g lab=ia}
C {lab_pin.sym} 20 280 0 1 {name=l1s lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l1b lab=vss}
T {pull-down, line below 10% within about 0.1 ns; Vds stays under 1.6 V, so no cascode} 60 230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPK l=0.13u w='k*0.7u' ng='max(1,floor(k/4+0.5))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l2s lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l2g lab=ia}
C {lab_pin.sym} 20 530 0 1 {name=l2d lab=b}
C {lab_pin.sym} 20 500 0 1 {name=l2b lab=vdd}
T {kick, lifts b and CG to vdd in about 0.3 ns, slow enough that x overshoots its final level by little} 60 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNK l=0.13u w='max(0.3u,k*0.12u)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l3d lab=b}
C {lab_pin.sym} -20 750 0 0 {name=l3g lab=ia}
C {lab_pin.sym} 20 780 0 1 {name=l3s lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l3b lab=vss}
T {weak: b falls after the line, so x never drops below the line and MPO's drain junction stays off} 60 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPR l=0.5u w='max(2u,k*0.8u)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l4s lab=x}
C {lab_pin.sym} -20 1000 0 0 {name=l4g lab=out}
C {lab_pin.sym} 20 1030 0 1 {name=l4d lab=vboost}
C {lab_pin.sym} 20 1000 0 1 {name=l4b lab=x}
T {recharge at low supply; gate on the line, so it is off while x is boosted. Wide enough to refill CB within the 8 ns
low time of kp, kpa and kc at ss_cold, where 0.3 um left them 50 to 75 mV below the other lines} 60 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MNR l=0.5u w='max(2u,k*0.8u)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l5d lab=vboost}
C {lab_pin.sym} -20 1250 0 0 {name=l5g lab=ia}
C {lab_pin.sym} 20 1280 0 1 {name=l5s lab=x}
C {lab_pin.sym} 20 1250 0 1 {name=l5b lab=vss}
T {recharge at high supply, where vboost is too low for MPR; L = 0.5 um spreads the charge over a few ns} 60 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CB model=cap_cmim w='10.4u*sqrt(k+0.3)' l='10.4u*sqrt(k+0.3)' m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l6p lab=b}
C {lab_pin.sym} 0 1530 0 1 {name=l6m lab=x}
T {about 16 times the line load, r near 0.94; the 0.3 offset covers the fixed parasitics of small lines.
The kit's series resistor sits on the driven plate b: on the floating plate it stopped the solver.} 60 1480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=CG model=cap_cmim w='10.4u*sqrt((k+0.3)/8)' l='10.4u*sqrt((k+0.3)/8)' m=1 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 1 {name=l7p lab=vss}
C {lab_pin.sym} 0 1780 0 1 {name=l7m lab=b}
T {CB / 8 on the kick plate. Without it b floats once MPK is off at each fall, and MPO's channel charge lifts x, b and
the line together by about 100 mV (1.65 V at ss_cold); with it the line rises by about 30 mV.} 60 1730 0 0 0.18 0.18 {}
