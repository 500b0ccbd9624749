v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -600 -700 0 0 0.3 0.3 {}
T {zp_boost.sch  bootstrapped driver of one boosted phase line} -600 -680 0 0 0.3 0.3 {}
T {============================================================} -600 -660 0 0 0.3 0.3 {}
T {k is the line's gate load in units of 10 um of 0.13 um switch width. The line takes all of its charge from CB, which
is held at vboost while the line is low. When inb falls, MPO joins x to the line before MPK lifts b, so x never
overshoots the final level r (vdd + vboost), r = CB / (CB + line + x parasitics), about 0.94. No device sees more than
the line level, and the bulk of MPO and MPR stays on x, the highest node of the booster.} -600 -600 0 0 0.22 0.22 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inb}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vboost}
C {opin.sym} -600 -320 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPO l=0.13u w='k*1.2u' ng='max(1,floor(k/2+0.5))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0s lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=inb}
C {lab_pin.sym} 20 30 0 1 {name=l0d lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l0b lab=x}
T {pass device, bulk on its source x; on before b rises, so x and the line rise together} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MND l=0.13u w='k*0.8u' ng='max(1,floor(k/4+0.5))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l1d lab=out}
C {lab_pin.sym} -20 250 0 0 {name=l1g lab=inb}
C {lab_pin.sym} 20 280 0 1 {name=l1s lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l1b lab=vss}
T {pull-down, line below 10% within about 0.1 ns; Vds stays under 1.6 V, so no cascode} 60 230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPK l=0.13u w='k*0.35u' ng='max(1,floor(k/4+0.5))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l2s lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l2g lab=inb}
C {lab_pin.sym} 20 530 0 1 {name=l2d lab=b}
C {lab_pin.sym} 20 500 0 1 {name=l2b lab=vdd}
T {kick, lifts b to vdd in about 0.25 ns, slow enough that x overshoots its final level by little} 60 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNK l=0.13u w='max(0.15u,k*0.12u)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l3d lab=b}
C {lab_pin.sym} -20 750 0 0 {name=l3g lab=inb}
C {lab_pin.sym} 20 780 0 1 {name=l3s lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l3b lab=vss}
T {weak: b falls after the line, so x never drops below the line and MPO's drain junction stays off} 60 730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPR l=0.5u w='max(0.3u,k*0.2u)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l4s lab=x}
C {lab_pin.sym} -20 1000 0 0 {name=l4g lab=out}
C {lab_pin.sym} 20 1030 0 1 {name=l4d lab=vboost}
C {lab_pin.sym} 20 1000 0 1 {name=l4b lab=x}
T {recharge at low supply; gate on the line, so it is off while x is boosted} 60 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MNR l=0.5u w='max(0.3u,k*0.2u)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l5d lab=vboost}
C {lab_pin.sym} -20 1250 0 0 {name=l5g lab=inb}
C {lab_pin.sym} 20 1280 0 1 {name=l5s lab=x}
C {lab_pin.sym} 20 1250 0 1 {name=l5b lab=vss}
T {recharge at high supply, where vboost is too low for MPR; L = 0.5 um spreads the charge over a few ns} 60 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CB model=cap_cmim w='10.4u*sqrt(k+0.3)' l='10.4u*sqrt(k+0.3)' m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l6p lab=b}
C {lab_pin.sym} 0 1530 0 1 {name=l6m lab=x}
T {about 16 times the line load, r near 0.94; the 0.3 offset covers the fixed parasitics of small lines.
The kit's series resistor sits on the driven plate b: on the floating plate it stopped the solver.} 60 1480 0 0 0.18 0.18 {}
