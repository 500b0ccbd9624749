v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -600 -700 0 0 0.3 0.3 {}
T {zp_vboost.sch  buffered booster reference, vdd + vboost held constant} -600 -680 0 0 0.3 0.3 {}
T {============================================================} -600 -660 0 0 0.3 0.3 {}
T {The loop holds the midpoint of vdd and vboost at vref, so vdd + vboost = 2 vref and the boosted level r (vdd + vboost)
does not follow the supply. vref is a diode at about 42 uA/um, L = 1 um, where the threshold and mobility shifts of
ss_cold and ff_hot nearly cancel. The reference current is mirrored from vbn at 2 uA/um.} -600 -600 0 0 0.22 0.22 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=pd}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vbn}
C {opin.sym} -600 -320 0 0 {name=p4 lab=vboost}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1d lab=r1}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l1s lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=vss}
T {20 uA from the tail density of vbn} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l2s lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l2g lab=r1}
C {lab_pin.sym} 420 30 0 1 {name=l2d lab=r1}
C {lab_pin.sym} 420 0 0 1 {name=l2b lab=vdd}
T {mirror diode, wide for headroom at 1.08 V} 460 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l3s lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l3g lab=r1}
C {lab_pin.sym} 820 30 0 1 {name=l3d lab=vref}
C {lab_pin.sym} 820 0 0 1 {name=l3b lab=vdd}
T {1:1 copy into the reference diode} 860 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=1u w=0.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l4d lab=vref}
C {lab_pin.sym} 1180 0 0 0 {name=l4g lab=vref}
C {lab_pin.sym} 1220 30 0 1 {name=l4s lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l4b lab=vss}
T {reference diode, W sets the line level (0.05 um is about 60 mV of line); 0.49 um keeps ff_hot under 1.6 V} 1260 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5d lab=oa}
C {lab_pin.sym} -20 300 0 0 {name=l5g lab=m}
C {lab_pin.sym} 20 330 0 1 {name=l5s lab=tl}
C {lab_pin.sym} 20 300 0 1 {name=l5b lab=vss}
T {error pair, divider side} 60 280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l6d lab=o}
C {lab_pin.sym} 380 300 0 0 {name=l6g lab=vref}
C {lab_pin.sym} 420 330 0 1 {name=l6s lab=tl}
C {lab_pin.sym} 420 300 0 1 {name=l6b lab=vss}
T {error pair, reference side} 460 280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l7s lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l7g lab=oa}
C {lab_pin.sym} 820 330 0 1 {name=l7d lab=oa}
C {lab_pin.sym} 820 300 0 1 {name=l7b lab=vdd}
T {mirror load} 860 280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l8s lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l8g lab=oa}
C {lab_pin.sym} 1220 330 0 1 {name=l8d lab=o}
C {lab_pin.sym} 1220 300 0 1 {name=l8b lab=vdd}
T {mirror load, drives the pass gate} 1260 280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9d lab=tl}
C {lab_pin.sym} -20 600 0 0 {name=l9g lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l9s lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l9b lab=vss}
T {20 uA tail} 60 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M10 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l10s lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l10g lab=o}
C {lab_pin.sym} 420 630 0 1 {name=l10d lab=vboost}
C {lab_pin.sym} 420 600 0 1 {name=l10b lab=vdd}
T {pass device, sources the recharge peaks of several hundred uA} 460 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M11 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l11d lab=vboost}
C {lab_pin.sym} 780 600 0 0 {name=l11g lab=vbn}
C {lab_pin.sym} 820 630 0 1 {name=l11s lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l11b lab=vss}
T {20 uA sink, keeps the pass device on with the boosters idle} 860 580 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R1 w=0.5e-6 l=115.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=lr1p lab=rt}
C {lab_pin.sym} 1200 630 0 1 {name=lr1m lab=m}
T {60 kohm, upper half of the divider} 1240 580 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R2 w=0.5e-6 l=115.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 1 {name=lr2p lab=m}
C {lab_pin.sym} 1600 630 0 1 {name=lr2m lab=vboost}
T {60 kohm, equal to R1 so m = (vdd + vboost) / 2} 1640 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l12s lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l12g lab=pd}
C {lab_pin.sym} 20 930 0 1 {name=l12d lab=rt}
C {lab_pin.sym} 20 900 0 1 {name=l12b lab=vdd}
T {opens the divider in power-down} 60 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l13s lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l13g lab=pd}
C {lab_pin.sym} 420 930 0 1 {name=l13d lab=pdb}
C {lab_pin.sym} 420 900 0 1 {name=l13b lab=vdd}
T {pd inverter} 460 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l14d lab=pdb}
C {lab_pin.sym} 780 900 0 0 {name=l14g lab=pd}
C {lab_pin.sym} 820 930 0 1 {name=l14s lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l14b lab=vss}
T {pd inverter} 860 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l15s lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l15g lab=pdb}
C {lab_pin.sym} 1220 930 0 1 {name=l15d lab=o}
C {lab_pin.sym} 1220 900 0 1 {name=l15b lab=vdd}
T {holds the pass device off in power-down} 1260 880 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l16d lab=vboost}
C {lab_pin.sym} 1580 900 0 0 {name=l16g lab=pd}
C {lab_pin.sym} 1620 930 0 1 {name=l16s lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l16b lab=vss}
T {vboost to vss in power-down} 1660 880 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CD model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=lcdp lab=vss}
C {lab_pin.sym} 0 1230 0 1 {name=lcdm lab=vboost}
T {15 pF reservoir for the recharge peaks that follow each shared fall; series resistor on vss} 40 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CC model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=lccp lab=vboost}
C {lab_pin.sym} 400 1230 0 1 {name=lccm lab=o}
T {40 fF from the pass gate to vboost, damps the loop. The series resistor sits on vboost, the node
held by CD, never on the high-impedance gate node o.} 440 1180 0 0 0.18 0.18 {}
