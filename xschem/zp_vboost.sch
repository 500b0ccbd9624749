v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -600 -700 0 0 0.3 0.3 {}
T {zp_vboost.sch  bandgap-referenced supply for the line boosters} -600 -680 0 0 0.3 0.3 {}
T {============================================================} -600 -660 0 0 0.3 0.3 {}
T {A low-voltage bandgap (current mode, PNP ratio 8) makes vref across R3. The loop holds m, which is (vdd + vboost) / 2.5,
at vref, so each line settles near r (vdd + vboost) = 0.91 x 2.5 vref, whatever the supply. vbn only biases the amplifiers
and the sink, so its density does not move the level. The reservoir CD, not the loop, carries the boosters' recharge peaks.} -600 -600 0 0 0.22 0.22 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=pd}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vbn}
C {opin.sym} -600 -320 0 0 {name=p4 lab=vboost}
T {bandgap core} -40 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lb1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lb1g lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=lb1d lab=a}
C {lab_pin.sym} 20 0 0 1 {name=lb1b lab=vdd}
T {about 6 uA; W/L 16 keeps Vsd(sat) near 0.1 V, for 0.25 V of headroom at ss_cold} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MB2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=lb2s lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=lb2g lab=pg}
C {lab_pin.sym} 520 30 0 1 {name=lb2d lab=b}
C {lab_pin.sym} 520 0 0 1 {name=lb2b lab=vdd}
T {equal to MB1} 560 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB3 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lb3s lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=lb3g lab=pg}
C {lab_pin.sym} 1020 30 0 1 {name=lb3d lab=vref}
C {lab_pin.sym} 1020 0 0 1 {name=lb3b lab=vdd}
T {output copy; vref sits near Vbe, so its Vds matches MB1} 1060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1500 0 0 0 {name=Q1 model=pnpMPA w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=lq1e lab=a}
C {lab_pin.sym} 1480 0 0 0 {name=lq1b lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=lq1c lab=vss}
T {unit PNP, 2 x 2 um emitter} 1560 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 2000 0 0 0 {name=Q2 model=pnpMPA w=2.0e-6 l=2.0e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lq2e lab=e2}
C {lab_pin.sym} 1980 0 0 0 {name=lq2b lab=vss}
C {lab_pin.sym} 2020 30 0 1 {name=lq2c lab=vss}
T {eight units: VT ln 8 = 54 mV at 27 C} 2060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=R1 w=0.5e-6 l=41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 1 {name=lr1p lab=b}
C {lab_pin.sym} 2500 30 0 1 {name=lr1m lab=e2}
T {21 kohm: 2.5 uA of PTAT current} 2540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R2A w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 1 {name=lr2ap lab=a}
C {lab_pin.sym} 3000 30 0 1 {name=lr2am lab=vss}
T {200 kohm: about 3.7 uA of Vbe current, ratio to R1 set for a small positive TC that follows the boosters' ratio r} 3040 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=R2B w=0.5e-6 l=380e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -30 0 1 {name=lr2bp lab=b}
C {lab_pin.sym} 3500 30 0 1 {name=lr2bm lab=vss}
T {1.3% below R2A: with both PNPs off, b then sits below a and the amplifier raises the current, so the core cannot rest there} 3540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4000 0 0 0 {name=R3 w=0.5e-6 l=195e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -30 0 1 {name=lr3p lab=vref}
C {lab_pin.sym} 4000 30 0 1 {name=lr3m lab=vss}
T {sets vref = 0.671 V at tt and so the line level; 1 um of L is about 3.4 mV of vref, 7.9 mV of line. The
level sits low in the window because the lines still rise about 40 to 60 mV for 50 ps at each fall} 4040 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4500 0 0 0 {name=CR model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 1 {name=lcrp lab=vss}
C {lab_pin.sym} 4500 30 0 1 {name=lcrm lab=vref}
T {0.5 pF: vref rises over about 50 ns, so the loop follows without slewing} 4540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 5000 0 0 0 {name=CPG model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 1 {name=lcpgp lab=vdd}
C {lab_pin.sym} 5000 30 0 1 {name=lcpgm lab=pg}
T {2 pF dominant pole; without it the core relaxes between the start-up kick and collapse} 5040 -20 0 0 0.15 0.15 {}
T {bandgap amplifier} -40 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=la1d lab=ga}
C {lab_pin.sym} -20 300 0 0 {name=la1g lab=b}
C {lab_pin.sym} 20 330 0 1 {name=la1s lab=ta}
C {lab_pin.sym} 20 300 0 1 {name=la1b lab=vss}
T {input on the PTAT side; 20 um2 for a small offset, which R3 / R1 multiplies} 60 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MA2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=la2d lab=pg}
C {lab_pin.sym} 480 300 0 0 {name=la2g lab=a}
C {lab_pin.sym} 520 330 0 1 {name=la2s lab=ta}
C {lab_pin.sym} 520 300 0 1 {name=la2b lab=vss}
T {input on the Vbe side, drives pg} 560 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MA3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=la3s lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=la3g lab=ga}
C {lab_pin.sym} 1020 330 0 1 {name=la3d lab=ga}
C {lab_pin.sym} 1020 300 0 1 {name=la3b lab=vdd}
T {mirror load} 1060 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MA4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=la4s lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=la4g lab=ga}
C {lab_pin.sym} 1520 330 0 1 {name=la4d lab=pg}
C {lab_pin.sym} 1520 300 0 1 {name=la4b lab=vdd}
T {mirror load} 1560 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MA5 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=la5d lab=ta}
C {lab_pin.sym} 1980 300 0 0 {name=la5g lab=vbn}
C {lab_pin.sym} 2020 330 0 1 {name=la5s lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=la5b lab=vss}
T {10 uA tail from vbn; off with vbn in power-down} 2060 280 0 0 0.15 0.15 {}
T {start-up} -40 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=ls1d lab=pg}
C {lab_pin.sym} -20 600 0 0 {name=ls1g lab=sn}
C {lab_pin.sym} 20 630 0 1 {name=ls1s lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=ls1b lab=vss}
T {pulls pg down while a is low; small, so the kick ends before vref overshoots} 60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=ls2d lab=sn}
C {lab_pin.sym} 480 600 0 0 {name=ls2g lab=a}
C {lab_pin.sym} 520 630 0 1 {name=ls2s lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=ls2b lab=vss}
T {senses a, the fast node: releases once the PNPs conduct} 560 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MS3 l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=ls3s lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=ls3g lab=pd}
C {lab_pin.sym} 1020 630 0 1 {name=ls3d lab=sn}
C {lab_pin.sym} 1020 600 0 1 {name=ls3b lab=vdd}
T {weak pull-up, under 1 uA once MS2 holds sn} 1060 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=ls4d lab=sn}
C {lab_pin.sym} 1480 600 0 0 {name=ls4g lab=pd}
C {lab_pin.sym} 1520 630 0 1 {name=ls4s lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=ls4b lab=vss}
T {holds the kick off in power-down} 1560 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=lcsnp lab=vss}
C {lab_pin.sym} 2000 630 0 1 {name=lcsnm lab=sn}
T {150 fF: takes MS3's channel charge as pd falls, which drove sn 0.4 V below vss at 1.32 V} 2040 580 0 0 0.15 0.15 {}
T {divider: m = (vdd + vboost) / 2.5} -40 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=lts lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=ltg lab=pd}
C {lab_pin.sym} 20 930 0 1 {name=ltd lab=rt}
C {lab_pin.sym} 20 900 0 1 {name=ltb lab=vdd}
T {opens the divider in power-down; a few mV across it} 60 880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=RA w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=lrap lab=rt}
C {lab_pin.sym} 500 930 0 1 {name=lram lab=m}
T {100 kohm from vdd} 540 880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RB w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 1 {name=lrbp lab=vboost}
C {lab_pin.sym} 1000 930 0 1 {name=lrbm lab=m}
T {100 kohm from vboost, equal to RA so both count alike} 1040 880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=RG w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 1 {name=lrgp lab=m}
C {lab_pin.sym} 1500 930 0 1 {name=lrgm lab=vss}
T {200 kohm to vss: m near 0.68 V leaves MB3 its headroom} 1540 880 0 0 0.15 0.15 {}
T {error amplifier} -40 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=ME1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=le1d lab=ge}
C {lab_pin.sym} -20 1200 0 0 {name=le1g lab=m}
C {lab_pin.sym} 20 1230 0 1 {name=le1s lab=te}
C {lab_pin.sym} 20 1200 0 1 {name=le1b lab=vss}
T {input on m} 60 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=ME2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=le2d lab=o}
C {lab_pin.sym} 480 1200 0 0 {name=le2g lab=vref}
C {lab_pin.sym} 520 1230 0 1 {name=le2s lab=te}
C {lab_pin.sym} 520 1200 0 1 {name=le2b lab=vss}
T {input on vref} 560 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=ME3 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=le3s lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=le3g lab=ge}
C {lab_pin.sym} 1020 1230 0 1 {name=le3d lab=ge}
C {lab_pin.sym} 1020 1200 0 1 {name=le3b lab=vdd}
T {mirror load at 1/12 of MP's W/L, so o rests where MP needs its gate near the running load; L 1 um gives the DC gain
that holds vboost within about 10 mV between idle and running lines} 1060 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=ME4 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=le4s lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=le4g lab=ge}
C {lab_pin.sym} 1520 1230 0 1 {name=le4d lab=o}
C {lab_pin.sym} 1520 1200 0 1 {name=le4b lab=vdd}
T {mirror load} 1560 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=ME5 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=le5d lab=te}
C {lab_pin.sym} 1980 1200 0 0 {name=le5g lab=vbn}
C {lab_pin.sym} 2020 1230 0 1 {name=le5s lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=le5b lab=vss}
T {20 uA tail} 2060 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2500 1200 0 0 {name=RZ w=0.5e-6 l=128.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1170 0 1 {name=lrzp lab=ge}
C {lab_pin.sym} 2500 1230 0 1 {name=lrzm lab=z}
T {67 kohm with CZ across the mirror: above the zero the gain stays near 7, so the amplifier pole lies above the loop
crossover and the reservoir stays the dominant pole} 2540 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1200 0 0 {name=CZ model=cap_cmim w=28.3u l=28.3u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 1 {name=lczp lab=z}
C {lab_pin.sym} 3000 1230 0 1 {name=lczm lab=o}
T {1.2 pF: zero at 2 MHz, below the crossover. Its wind-up after pd falls is worked off by MK, so vboost settles within
0.5% by about 1 us at ss_cold} 3040 1180 0 0 0.15 0.15 {}
T {output} -40 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP l=0.25u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=lps lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=lpg lab=o}
C {lab_pin.sym} 20 1530 0 1 {name=lpd lab=vboost}
C {lab_pin.sym} 20 1500 0 1 {name=lpb lab=vdd}
T {pass device, 12 times ME4 at balance, near the running load of the boosters and MK; wide, so its gate moves little
between idle and running lines} 60 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MK l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=lkd lab=vboost}
C {lab_pin.sym} 480 1500 0 0 {name=lkg lab=vbn}
C {lab_pin.sym} 520 1530 0 1 {name=lks lab=vss}
C {lab_pin.sym} 520 1500 0 1 {name=lkb lab=vss}
T {80 uA sink at tt: keeps MP conducting with the lines idle, and pulls vboost down after the start-up overshoot} 560 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CD model=cap_cmim w=140u l=140u m=4 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=lcdp lab=vss}
C {lab_pin.sym} 1000 1530 0 1 {name=lcdm lab=vboost}
T {118 pF reservoir. The recharge after each shared fall lasts 1 to 2 ns, far beyond any loop, so CD alone
holds the droop: 6.9 to 14.7 mV at 118 pF with the routed lines (clock.sp). Series resistor on vss.} 1040 1480 0 0 0.15 0.15 {}
T {power-down} -40 1680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=li1s lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=li1g lab=pd}
C {lab_pin.sym} 20 1830 0 1 {name=li1d lab=pdb}
C {lab_pin.sym} 20 1800 0 1 {name=li1b lab=vdd}
T {pd inverter} 60 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=li2d lab=pdb}
C {lab_pin.sym} 480 1800 0 0 {name=li2g lab=pd}
C {lab_pin.sym} 520 1830 0 1 {name=li2s lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=li2b lab=vss}
T {pd inverter} 560 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=lpgs lab=vdd}
C {lab_pin.sym} 980 1800 0 0 {name=lpgg lab=pdb}
C {lab_pin.sym} 1020 1830 0 1 {name=lpgd lab=pg}
C {lab_pin.sym} 1020 1800 0 1 {name=lpgb lab=vdd}
T {turns the bandgap mirror off} 1060 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MOF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=lofs lab=vdd}
C {lab_pin.sym} 1480 1800 0 0 {name=lofg lab=pdb}
C {lab_pin.sym} 1520 1830 0 1 {name=lofd lab=o}
C {lab_pin.sym} 1520 1800 0 1 {name=lofb lab=vdd}
T {holds MP off} 1560 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=lvd lab=vboost}
C {lab_pin.sym} 1980 1800 0 0 {name=lvg lab=pd}
C {lab_pin.sym} 2020 1830 0 1 {name=lvs lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=lvb lab=vss}
T {vboost to vss in power-down} 2060 1780 0 0 0.15 0.15 {}
