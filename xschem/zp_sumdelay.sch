v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================} -400 -400 0 0 0.3 0.3 {}
T {#  zp_sumdelay.sch  --  summer and delay with same-sample correction} -400 -380 0 0 0.3 0.3 {}
T {# ============================================================} -400 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=xp}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=xn}
C {opin.sym} -300 -180 0 0 {name=p5 lab=t1p}
C {opin.sym} -300 -160 0 0 {name=p6 lab=t1n}
C {ipin.sym} -300 -140 0 0 {name=p7 lab=t2p}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=t2n}
C {ipin.sym} -300 -100 0 0 {name=p9 lab=t3p}
C {ipin.sym} -300 -80 0 0 {name=p10 lab=t3n}
C {ipin.sym} -300 -60 0 0 {name=p11 lab=t4p}
C {ipin.sym} -300 -40 0 0 {name=p12 lab=t4n}
C {ipin.sym} -300 -20 0 0 {name=p13 lab=vocm}
C {ipin.sym} -300 0 0 0 {name=p14 lab=vicm}
C {ipin.sym} -300 20 0 0 {name=p15 lab=vbn}
C {ipin.sym} -300 40 0 0 {name=p16 lab=vbc}
C {ipin.sym} -300 60 0 0 {name=p17 lab=vbp}
C {ipin.sym} -300 80 0 0 {name=p18 lab=p1}
C {ipin.sym} -300 100 0 0 {name=p19 lab=p2}
C {ipin.sym} -300 120 0 0 {name=p20 lab=p1a}
C {ipin.sym} -300 140 0 0 {name=p21 lab=e1}
C {ipin.sym} -300 160 0 0 {name=p22 lab=o1}
C {ipin.sym} -300 180 0 0 {name=p23 lab=e2}
C {ipin.sym} -300 200 0 0 {name=p24 lab=o2}
C {ipin.sym} -300 220 0 0 {name=p25 lab=e2a}
C {ipin.sym} -300 240 0 0 {name=p26 lab=o2a}
C {ipin.sym} -300 260 0 0 {name=p27 lab=te}
C {ipin.sym} -300 280 0 0 {name=p28 lab=to}
C {ipin.sym} -300 300 0 0 {name=p29 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=xAp}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=e2}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=xp}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vss}
T {samples 5.00 u, about 0.5 um per unit} 430 -60 0 0 0.15 0.15 {}
C {zp_cap_sd_cx.sym} 660 0 0 0 {name=XC1}
C {lab_pin.sym} 660 30 0 1 {name=l5 lab=xAp}
C {lab_pin.sym} 660 -30 0 1 {name=l6 lab=yAp}
T {set A input capacitor x} 690 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l7 lab=xAn}
C {lab_pin.sym} 900 0 0 0 {name=l8 lab=e2}
C {lab_pin.sym} 940 30 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 940 0 0 1 {name=l10 lab=vss}
T {samples 5.00 u, about 0.5 um per unit} 950 -60 0 0 0.15 0.15 {}
C {zp_cap_sd_cx.sym} 1180 0 0 0 {name=XC2}
C {lab_pin.sym} 1180 30 0 1 {name=l11 lab=xAn}
C {lab_pin.sym} 1180 -30 0 1 {name=l12 lab=yAn}
T {set A input capacitor x} 1210 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=xAp}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=to}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=xAn}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vss}
T {dumps the sample, short across the pair} 1470 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M4 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l17 lab=a1Ap}
C {lab_pin.sym} 1680 0 0 0 {name=l18 lab=e2}
C {lab_pin.sym} 1720 30 0 1 {name=l19 lab=t1p}
C {lab_pin.sym} 1720 0 0 1 {name=l20 lab=vss}
T {samples 4.46 u, about 0.5 um per unit} 1730 -60 0 0 0.15 0.15 {}
C {zp_cap_sd_a1.sym} 1960 0 0 0 {name=XC3}
C {lab_pin.sym} 1960 30 0 1 {name=l21 lab=a1Ap}
C {lab_pin.sym} 1960 -30 0 1 {name=l22 lab=yAp}
T {set A input capacitor a1} 1990 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 0 0 0 {name=M5 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 1 {name=l23 lab=a1An}
C {lab_pin.sym} 2200 0 0 0 {name=l24 lab=e2}
C {lab_pin.sym} 2240 30 0 1 {name=l25 lab=t1n}
C {lab_pin.sym} 2240 0 0 1 {name=l26 lab=vss}
T {samples 4.46 u, about 0.5 um per unit} 2250 -60 0 0 0.15 0.15 {}
C {zp_cap_sd_a1.sym} 2480 0 0 0 {name=XC4}
C {lab_pin.sym} 2480 30 0 1 {name=l27 lab=a1An}
C {lab_pin.sym} 2480 -30 0 1 {name=l28 lab=yAn}
T {set A input capacitor a1} 2510 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 0 0 0 {name=M6 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 1 {name=l29 lab=a1Ap}
C {lab_pin.sym} 2720 0 0 0 {name=l30 lab=to}
C {lab_pin.sym} 2760 30 0 1 {name=l31 lab=a1An}
C {lab_pin.sym} 2760 0 0 1 {name=l32 lab=vss}
T {dumps the sample, short across the pair} 2770 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=a2Ap}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=e2}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=t2n}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=vss}
T {samples 6.04 u, about 0.5 um per unit, crossed for the sign} 430 140 0 0 0.15 0.15 {}
C {zp_cap_sd_a2.sym} 660 200 0 0 {name=XC5}
C {lab_pin.sym} 660 230 0 1 {name=l37 lab=a2Ap}
C {lab_pin.sym} 660 170 0 1 {name=l38 lab=yAp}
T {set A input capacitor a2} 690 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 1 {name=l39 lab=a2An}
C {lab_pin.sym} 900 200 0 0 {name=l40 lab=e2}
C {lab_pin.sym} 940 230 0 1 {name=l41 lab=t2p}
C {lab_pin.sym} 940 200 0 1 {name=l42 lab=vss}
T {samples 6.04 u, about 0.5 um per unit, crossed for the sign} 950 140 0 0 0.15 0.15 {}
C {zp_cap_sd_a2.sym} 1180 200 0 0 {name=XC6}
C {lab_pin.sym} 1180 230 0 1 {name=l43 lab=a2An}
C {lab_pin.sym} 1180 170 0 1 {name=l44 lab=yAn}
T {set A input capacitor a2} 1210 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l45 lab=a2Ap}
C {lab_pin.sym} 1420 200 0 0 {name=l46 lab=to}
C {lab_pin.sym} 1460 230 0 1 {name=l47 lab=a2An}
C {lab_pin.sym} 1460 200 0 1 {name=l48 lab=vss}
T {dumps the sample, short across the pair} 1470 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l49 lab=a3Ap}
C {lab_pin.sym} 1680 200 0 0 {name=l50 lab=e2}
C {lab_pin.sym} 1720 230 0 1 {name=l51 lab=t3p}
C {lab_pin.sym} 1720 200 0 1 {name=l52 lab=vss}
T {samples 2.94 u, about 0.5 um per unit} 1730 140 0 0 0.15 0.15 {}
C {zp_cap_sd_a3.sym} 1960 200 0 0 {name=XC7}
C {lab_pin.sym} 1960 230 0 1 {name=l53 lab=a3Ap}
C {lab_pin.sym} 1960 170 0 1 {name=l54 lab=yAp}
T {set A input capacitor a3} 1990 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 200 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 170 0 1 {name=l55 lab=a3An}
C {lab_pin.sym} 2200 200 0 0 {name=l56 lab=e2}
C {lab_pin.sym} 2240 230 0 1 {name=l57 lab=t3n}
C {lab_pin.sym} 2240 200 0 1 {name=l58 lab=vss}
T {samples 2.94 u, about 0.5 um per unit} 2250 140 0 0 0.15 0.15 {}
C {zp_cap_sd_a3.sym} 2480 200 0 0 {name=XC8}
C {lab_pin.sym} 2480 230 0 1 {name=l59 lab=a3An}
C {lab_pin.sym} 2480 170 0 1 {name=l60 lab=yAn}
T {set A input capacitor a3} 2510 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 200 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 170 0 1 {name=l61 lab=a3Ap}
C {lab_pin.sym} 2720 200 0 0 {name=l62 lab=to}
C {lab_pin.sym} 2760 230 0 1 {name=l63 lab=a3An}
C {lab_pin.sym} 2760 200 0 1 {name=l64 lab=vss}
T {dumps the sample, short across the pair} 2770 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l65 lab=a4Ap}
C {lab_pin.sym} 380 400 0 0 {name=l66 lab=e2}
C {lab_pin.sym} 420 430 0 1 {name=l67 lab=t4n}
C {lab_pin.sym} 420 400 0 1 {name=l68 lab=vss}
T {samples 0.91 u, about 0.5 um per unit, crossed for the sign} 430 340 0 0 0.15 0.15 {}
C {zp_cap_sd_a4.sym} 660 400 0 0 {name=XC9}
C {lab_pin.sym} 660 430 0 1 {name=l69 lab=a4Ap}
C {lab_pin.sym} 660 370 0 1 {name=l70 lab=yAp}
T {set A input capacitor a4} 690 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l71 lab=a4An}
C {lab_pin.sym} 900 400 0 0 {name=l72 lab=e2}
C {lab_pin.sym} 940 430 0 1 {name=l73 lab=t4p}
C {lab_pin.sym} 940 400 0 1 {name=l74 lab=vss}
T {samples 0.91 u, about 0.5 um per unit, crossed for the sign} 950 340 0 0 0.15 0.15 {}
C {zp_cap_sd_a4.sym} 1180 400 0 0 {name=XC10}
C {lab_pin.sym} 1180 430 0 1 {name=l75 lab=a4An}
C {lab_pin.sym} 1180 370 0 1 {name=l76 lab=yAn}
T {set A input capacitor a4} 1210 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l77 lab=a4Ap}
C {lab_pin.sym} 1420 400 0 0 {name=l78 lab=to}
C {lab_pin.sym} 1460 430 0 1 {name=l79 lab=a4An}
C {lab_pin.sym} 1460 400 0 1 {name=l80 lab=vss}
T {dumps the sample, short across the pair} 1470 340 0 0 0.15 0.15 {}
C {zp_cap_sd_cf.sym} 1700 400 0 0 {name=XC11}
C {lab_pin.sym} 1700 430 0 1 {name=l81 lab=fAp}
C {lab_pin.sym} 1700 370 0 1 {name=l82 lab=yAp}
T {set A C_F, reset while sampling} 1730 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 370 0 1 {name=l83 lab=fAp}
C {lab_pin.sym} 1940 400 0 0 {name=l84 lab=e2}
C {lab_pin.sym} 1980 430 0 1 {name=l85 lab=vocm}
C {lab_pin.sym} 1980 400 0 1 {name=l86 lab=vss}
T {C_F reset, 12 ns to settle} 1990 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 400 0 0 {name=M17 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 370 0 1 {name=l87 lab=fAp}
C {lab_pin.sym} 2200 400 0 0 {name=l88 lab=to}
C {lab_pin.sym} 2240 430 0 1 {name=l89 lab=t1p}
C {lab_pin.sym} 2240 400 0 1 {name=l90 lab=vss}
T {output path, carries the load current} 2250 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 400 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 370 0 1 {name=l91 lab=yAp}
C {lab_pin.sym} 2460 400 0 0 {name=l92 lab=e2a}
C {lab_pin.sym} 2500 430 0 1 {name=l93 lab=vicm}
C {lab_pin.sym} 2500 400 0 1 {name=l94 lab=vss}
T {bottom plate to Vicm, advanced, opens first} 2510 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 400 0 0 {name=M19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 370 0 1 {name=l95 lab=yAp}
C {lab_pin.sym} 2720 400 0 0 {name=l96 lab=o1}
C {lab_pin.sym} 2760 430 0 1 {name=l97 lab=vgp}
C {lab_pin.sym} 2760 400 0 1 {name=l98 lab=vss}
T {Y to X in predict, feedback path} 2770 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M20 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l99 lab=yAp}
C {lab_pin.sym} 380 600 0 0 {name=l100 lab=o2}
C {lab_pin.sym} 420 630 0 1 {name=l101 lab=ep}
C {lab_pin.sym} 420 600 0 1 {name=l102 lab=vss}
T {Y to C_e in correct, feedback path} 430 540 0 0 0.15 0.15 {}
C {zp_cap_sd_cf.sym} 660 600 0 0 {name=XC12}
C {lab_pin.sym} 660 630 0 1 {name=l103 lab=fAn}
C {lab_pin.sym} 660 570 0 1 {name=l104 lab=yAn}
T {set A C_F, reset while sampling} 690 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 600 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l105 lab=fAn}
C {lab_pin.sym} 900 600 0 0 {name=l106 lab=e2}
C {lab_pin.sym} 940 630 0 1 {name=l107 lab=vocm}
C {lab_pin.sym} 940 600 0 1 {name=l108 lab=vss}
T {C_F reset, 12 ns to settle} 950 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 600 0 0 {name=M22 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l109 lab=fAn}
C {lab_pin.sym} 1160 600 0 0 {name=l110 lab=to}
C {lab_pin.sym} 1200 630 0 1 {name=l111 lab=t1n}
C {lab_pin.sym} 1200 600 0 1 {name=l112 lab=vss}
T {output path, carries the load current} 1210 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l113 lab=yAn}
C {lab_pin.sym} 1420 600 0 0 {name=l114 lab=e2a}
C {lab_pin.sym} 1460 630 0 1 {name=l115 lab=vicm}
C {lab_pin.sym} 1460 600 0 1 {name=l116 lab=vss}
T {bottom plate to Vicm, advanced, opens first} 1470 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M24 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l117 lab=yAn}
C {lab_pin.sym} 1680 600 0 0 {name=l118 lab=o1}
C {lab_pin.sym} 1720 630 0 1 {name=l119 lab=vgn}
C {lab_pin.sym} 1720 600 0 1 {name=l120 lab=vss}
T {Y to X in predict, feedback path} 1730 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 600 0 0 {name=M25 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 570 0 1 {name=l121 lab=yAn}
C {lab_pin.sym} 1940 600 0 0 {name=l122 lab=o2}
C {lab_pin.sym} 1980 630 0 1 {name=l123 lab=en}
C {lab_pin.sym} 1980 600 0 1 {name=l124 lab=vss}
T {Y to C_e in correct, feedback path} 1990 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M26 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l125 lab=xBp}
C {lab_pin.sym} 380 800 0 0 {name=l126 lab=o2}
C {lab_pin.sym} 420 830 0 1 {name=l127 lab=xp}
C {lab_pin.sym} 420 800 0 1 {name=l128 lab=vss}
T {samples 5.00 u, about 0.5 um per unit} 430 740 0 0 0.15 0.15 {}
C {zp_cap_sd_cx.sym} 660 800 0 0 {name=XC13}
C {lab_pin.sym} 660 830 0 1 {name=l129 lab=xBp}
C {lab_pin.sym} 660 770 0 1 {name=l130 lab=yBp}
T {set B input capacitor x} 690 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 800 0 0 {name=M27 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l131 lab=xBn}
C {lab_pin.sym} 900 800 0 0 {name=l132 lab=o2}
C {lab_pin.sym} 940 830 0 1 {name=l133 lab=xn}
C {lab_pin.sym} 940 800 0 1 {name=l134 lab=vss}
T {samples 5.00 u, about 0.5 um per unit} 950 740 0 0 0.15 0.15 {}
C {zp_cap_sd_cx.sym} 1180 800 0 0 {name=XC14}
C {lab_pin.sym} 1180 830 0 1 {name=l135 lab=xBn}
C {lab_pin.sym} 1180 770 0 1 {name=l136 lab=yBn}
T {set B input capacitor x} 1210 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M28 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l137 lab=xBp}
C {lab_pin.sym} 1420 800 0 0 {name=l138 lab=te}
C {lab_pin.sym} 1460 830 0 1 {name=l139 lab=xBn}
C {lab_pin.sym} 1460 800 0 1 {name=l140 lab=vss}
T {dumps the sample, short across the pair} 1470 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=M29 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l141 lab=a1Bp}
C {lab_pin.sym} 1680 800 0 0 {name=l142 lab=o2}
C {lab_pin.sym} 1720 830 0 1 {name=l143 lab=t1p}
C {lab_pin.sym} 1720 800 0 1 {name=l144 lab=vss}
T {samples 4.46 u, about 0.5 um per unit} 1730 740 0 0 0.15 0.15 {}
C {zp_cap_sd_a1.sym} 1960 800 0 0 {name=XC15}
C {lab_pin.sym} 1960 830 0 1 {name=l145 lab=a1Bp}
C {lab_pin.sym} 1960 770 0 1 {name=l146 lab=yBp}
T {set B input capacitor a1} 1990 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 800 0 0 {name=M30 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 770 0 1 {name=l147 lab=a1Bn}
C {lab_pin.sym} 2200 800 0 0 {name=l148 lab=o2}
C {lab_pin.sym} 2240 830 0 1 {name=l149 lab=t1n}
C {lab_pin.sym} 2240 800 0 1 {name=l150 lab=vss}
T {samples 4.46 u, about 0.5 um per unit} 2250 740 0 0 0.15 0.15 {}
C {zp_cap_sd_a1.sym} 2480 800 0 0 {name=XC16}
C {lab_pin.sym} 2480 830 0 1 {name=l151 lab=a1Bn}
C {lab_pin.sym} 2480 770 0 1 {name=l152 lab=yBn}
T {set B input capacitor a1} 2510 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 800 0 0 {name=M31 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 770 0 1 {name=l153 lab=a1Bp}
C {lab_pin.sym} 2720 800 0 0 {name=l154 lab=te}
C {lab_pin.sym} 2760 830 0 1 {name=l155 lab=a1Bn}
C {lab_pin.sym} 2760 800 0 1 {name=l156 lab=vss}
T {dumps the sample, short across the pair} 2770 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l157 lab=a2Bp}
C {lab_pin.sym} 380 1000 0 0 {name=l158 lab=o2}
C {lab_pin.sym} 420 1030 0 1 {name=l159 lab=t2n}
C {lab_pin.sym} 420 1000 0 1 {name=l160 lab=vss}
T {samples 6.04 u, about 0.5 um per unit, crossed for the sign} 430 940 0 0 0.15 0.15 {}
C {zp_cap_sd_a2.sym} 660 1000 0 0 {name=XC17}
C {lab_pin.sym} 660 1030 0 1 {name=l161 lab=a2Bp}
C {lab_pin.sym} 660 970 0 1 {name=l162 lab=yBp}
T {set B input capacitor a2} 690 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1000 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l163 lab=a2Bn}
C {lab_pin.sym} 900 1000 0 0 {name=l164 lab=o2}
C {lab_pin.sym} 940 1030 0 1 {name=l165 lab=t2p}
C {lab_pin.sym} 940 1000 0 1 {name=l166 lab=vss}
T {samples 6.04 u, about 0.5 um per unit, crossed for the sign} 950 940 0 0 0.15 0.15 {}
C {zp_cap_sd_a2.sym} 1180 1000 0 0 {name=XC18}
C {lab_pin.sym} 1180 1030 0 1 {name=l167 lab=a2Bn}
C {lab_pin.sym} 1180 970 0 1 {name=l168 lab=yBn}
T {set B input capacitor a2} 1210 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=M34 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l169 lab=a2Bp}
C {lab_pin.sym} 1420 1000 0 0 {name=l170 lab=te}
C {lab_pin.sym} 1460 1030 0 1 {name=l171 lab=a2Bn}
C {lab_pin.sym} 1460 1000 0 1 {name=l172 lab=vss}
T {dumps the sample, short across the pair} 1470 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=M35 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l173 lab=a3Bp}
C {lab_pin.sym} 1680 1000 0 0 {name=l174 lab=o2}
C {lab_pin.sym} 1720 1030 0 1 {name=l175 lab=t3p}
C {lab_pin.sym} 1720 1000 0 1 {name=l176 lab=vss}
T {samples 2.94 u, about 0.5 um per unit} 1730 940 0 0 0.15 0.15 {}
C {zp_cap_sd_a3.sym} 1960 1000 0 0 {name=XC19}
C {lab_pin.sym} 1960 1030 0 1 {name=l177 lab=a3Bp}
C {lab_pin.sym} 1960 970 0 1 {name=l178 lab=yBp}
T {set B input capacitor a3} 1990 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1000 0 0 {name=M36 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 970 0 1 {name=l179 lab=a3Bn}
C {lab_pin.sym} 2200 1000 0 0 {name=l180 lab=o2}
C {lab_pin.sym} 2240 1030 0 1 {name=l181 lab=t3n}
C {lab_pin.sym} 2240 1000 0 1 {name=l182 lab=vss}
T {samples 2.94 u, about 0.5 um per unit} 2250 940 0 0 0.15 0.15 {}
C {zp_cap_sd_a3.sym} 2480 1000 0 0 {name=XC20}
C {lab_pin.sym} 2480 1030 0 1 {name=l183 lab=a3Bn}
C {lab_pin.sym} 2480 970 0 1 {name=l184 lab=yBn}
T {set B input capacitor a3} 2510 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1000 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 970 0 1 {name=l185 lab=a3Bp}
C {lab_pin.sym} 2720 1000 0 0 {name=l186 lab=te}
C {lab_pin.sym} 2760 1030 0 1 {name=l187 lab=a3Bn}
C {lab_pin.sym} 2760 1000 0 1 {name=l188 lab=vss}
T {dumps the sample, short across the pair} 2770 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l189 lab=a4Bp}
C {lab_pin.sym} 380 1200 0 0 {name=l190 lab=o2}
C {lab_pin.sym} 420 1230 0 1 {name=l191 lab=t4n}
C {lab_pin.sym} 420 1200 0 1 {name=l192 lab=vss}
T {samples 0.91 u, about 0.5 um per unit, crossed for the sign} 430 1140 0 0 0.15 0.15 {}
C {zp_cap_sd_a4.sym} 660 1200 0 0 {name=XC21}
C {lab_pin.sym} 660 1230 0 1 {name=l193 lab=a4Bp}
C {lab_pin.sym} 660 1170 0 1 {name=l194 lab=yBp}
T {set B input capacitor a4} 690 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1200 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1170 0 1 {name=l195 lab=a4Bn}
C {lab_pin.sym} 900 1200 0 0 {name=l196 lab=o2}
C {lab_pin.sym} 940 1230 0 1 {name=l197 lab=t4p}
C {lab_pin.sym} 940 1200 0 1 {name=l198 lab=vss}
T {samples 0.91 u, about 0.5 um per unit, crossed for the sign} 950 1140 0 0 0.15 0.15 {}
C {zp_cap_sd_a4.sym} 1180 1200 0 0 {name=XC22}
C {lab_pin.sym} 1180 1230 0 1 {name=l199 lab=a4Bn}
C {lab_pin.sym} 1180 1170 0 1 {name=l200 lab=yBn}
T {set B input capacitor a4} 1210 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l201 lab=a4Bp}
C {lab_pin.sym} 1420 1200 0 0 {name=l202 lab=te}
C {lab_pin.sym} 1460 1230 0 1 {name=l203 lab=a4Bn}
C {lab_pin.sym} 1460 1200 0 1 {name=l204 lab=vss}
T {dumps the sample, short across the pair} 1470 1140 0 0 0.15 0.15 {}
C {zp_cap_sd_cf.sym} 1700 1200 0 0 {name=XC23}
C {lab_pin.sym} 1700 1230 0 1 {name=l205 lab=fBp}
C {lab_pin.sym} 1700 1170 0 1 {name=l206 lab=yBp}
T {set B C_F, reset while sampling} 1730 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1200 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1170 0 1 {name=l207 lab=fBp}
C {lab_pin.sym} 1940 1200 0 0 {name=l208 lab=o2}
C {lab_pin.sym} 1980 1230 0 1 {name=l209 lab=vocm}
C {lab_pin.sym} 1980 1200 0 1 {name=l210 lab=vss}
T {C_F reset, 12 ns to settle} 1990 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1200 0 0 {name=M42 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 1170 0 1 {name=l211 lab=fBp}
C {lab_pin.sym} 2200 1200 0 0 {name=l212 lab=te}
C {lab_pin.sym} 2240 1230 0 1 {name=l213 lab=t1p}
C {lab_pin.sym} 2240 1200 0 1 {name=l214 lab=vss}
T {output path, carries the load current} 2250 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1200 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 1 {name=l215 lab=yBp}
C {lab_pin.sym} 2460 1200 0 0 {name=l216 lab=o2a}
C {lab_pin.sym} 2500 1230 0 1 {name=l217 lab=vicm}
C {lab_pin.sym} 2500 1200 0 1 {name=l218 lab=vss}
T {bottom plate to Vicm, advanced, opens first} 2510 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1200 0 0 {name=M44 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 1170 0 1 {name=l219 lab=yBp}
C {lab_pin.sym} 2720 1200 0 0 {name=l220 lab=e1}
C {lab_pin.sym} 2760 1230 0 1 {name=l221 lab=vgp}
C {lab_pin.sym} 2760 1200 0 1 {name=l222 lab=vss}
T {Y to X in predict, feedback path} 2770 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M45 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l223 lab=yBp}
C {lab_pin.sym} 380 1400 0 0 {name=l224 lab=e2}
C {lab_pin.sym} 420 1430 0 1 {name=l225 lab=ep}
C {lab_pin.sym} 420 1400 0 1 {name=l226 lab=vss}
T {Y to C_e in correct, feedback path} 430 1340 0 0 0.15 0.15 {}
C {zp_cap_sd_cf.sym} 660 1400 0 0 {name=XC24}
C {lab_pin.sym} 660 1430 0 1 {name=l227 lab=fBn}
C {lab_pin.sym} 660 1370 0 1 {name=l228 lab=yBn}
T {set B C_F, reset while sampling} 690 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1400 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1370 0 1 {name=l229 lab=fBn}
C {lab_pin.sym} 900 1400 0 0 {name=l230 lab=o2}
C {lab_pin.sym} 940 1430 0 1 {name=l231 lab=vocm}
C {lab_pin.sym} 940 1400 0 1 {name=l232 lab=vss}
T {C_F reset, 12 ns to settle} 950 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1400 0 0 {name=M47 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l233 lab=fBn}
C {lab_pin.sym} 1160 1400 0 0 {name=l234 lab=te}
C {lab_pin.sym} 1200 1430 0 1 {name=l235 lab=t1n}
C {lab_pin.sym} 1200 1400 0 1 {name=l236 lab=vss}
T {output path, carries the load current} 1210 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=M48 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l237 lab=yBn}
C {lab_pin.sym} 1420 1400 0 0 {name=l238 lab=o2a}
C {lab_pin.sym} 1460 1430 0 1 {name=l239 lab=vicm}
C {lab_pin.sym} 1460 1400 0 1 {name=l240 lab=vss}
T {bottom plate to Vicm, advanced, opens first} 1470 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1400 0 0 {name=M49 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l241 lab=yBn}
C {lab_pin.sym} 1680 1400 0 0 {name=l242 lab=e1}
C {lab_pin.sym} 1720 1430 0 1 {name=l243 lab=vgn}
C {lab_pin.sym} 1720 1400 0 1 {name=l244 lab=vss}
T {Y to X in predict, feedback path} 1730 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1400 0 0 {name=M50 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1370 0 1 {name=l245 lab=yBn}
C {lab_pin.sym} 1940 1400 0 0 {name=l246 lab=e2}
C {lab_pin.sym} 1980 1430 0 1 {name=l247 lab=en}
C {lab_pin.sym} 1980 1400 0 1 {name=l248 lab=vss}
T {Y to C_e in correct, feedback path} 1990 1340 0 0 0.15 0.15 {}
C {zp_cap_sd_ce.sym} 400 1600 0 0 {name=XC25}
C {lab_pin.sym} 400 1630 0 1 {name=l249 lab=ep}
C {lab_pin.sym} 400 1570 0 1 {name=l250 lab=vgp}
T {error capacitor C_e, plate b on the opamp input} 430 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1570 0 1 {name=l251 lab=ep}
C {lab_pin.sym} 640 1600 0 0 {name=l252 lab=p1a}
C {lab_pin.sym} 680 1630 0 1 {name=l253 lab=vicm}
C {lab_pin.sym} 680 1600 0 1 {name=l254 lab=vss}
T {C_e to Vicm in predict, small cap, advanced line} 690 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1600 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1570 0 1 {name=l255 lab=vgp}
C {lab_pin.sym} 900 1600 0 0 {name=l256 lab=rst}
C {lab_pin.sym} 940 1630 0 1 {name=l257 lab=vicm}
C {lab_pin.sym} 940 1600 0 1 {name=l258 lab=vss}
T {reset only, minimum to keep C_p low} 950 1540 0 0 0.15 0.15 {}
C {zp_cap_sd_ce.sym} 1180 1600 0 0 {name=XC26}
C {lab_pin.sym} 1180 1630 0 1 {name=l259 lab=en}
C {lab_pin.sym} 1180 1570 0 1 {name=l260 lab=vgn}
T {error capacitor C_e, plate b on the opamp input} 1210 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l261 lab=en}
C {lab_pin.sym} 1420 1600 0 0 {name=l262 lab=p1a}
C {lab_pin.sym} 1460 1630 0 1 {name=l263 lab=vicm}
C {lab_pin.sym} 1460 1600 0 1 {name=l264 lab=vss}
T {C_e to Vicm in predict, small cap, advanced line} 1470 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1600 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l265 lab=vgn}
C {lab_pin.sym} 1680 1600 0 0 {name=l266 lab=rst}
C {lab_pin.sym} 1720 1630 0 1 {name=l267 lab=vicm}
C {lab_pin.sym} 1720 1600 0 1 {name=l268 lab=vss}
T {reset only, minimum to keep C_p low} 1730 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1600 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1570 0 1 {name=l269 lab=t1p}
C {lab_pin.sym} 1940 1600 0 0 {name=l270 lab=rst}
C {lab_pin.sym} 1980 1630 0 1 {name=l271 lab=t1n}
C {lab_pin.sym} 1980 1600 0 1 {name=l272 lab=vss}
T {reset short of the output, not in a settling path} 1990 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CP1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l273 lab=t1p}
C {lab_pin.sym} 400 1830 0 1 {name=l274 lab=vss}
T {t1 wire to the delay line and accumulator} 430 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 660 1800 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 1770 0 1 {name=l275 lab=vgp}
C {lab_pin.sym} 660 1830 0 1 {name=l276 lab=vss}
T {summing node wire} 690 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 920 1800 0 0 {name=CP3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l277 lab=t1n}
C {lab_pin.sym} 920 1830 0 1 {name=l278 lab=vss}
T {t1 wire to the delay line and accumulator} 950 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1180 1800 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 1 {name=l279 lab=vgn}
C {lab_pin.sym} 1180 1830 0 1 {name=l280 lab=vss}
T {summing node wire} 1210 1740 0 0 0.15 0.15 {}
C {zp_ota.sym} 400 2000 0 0 {name=x1 k=8}
C {lab_pin.sym} 300 1950 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 300 1970 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 300 1990 0 0 {name=l283 lab=vgn}
C {lab_pin.sym} 300 2010 0 0 {name=l284 lab=vgp}
C {lab_pin.sym} 300 2030 0 0 {name=l285 lab=t1p}
C {lab_pin.sym} 300 2050 0 0 {name=l286 lab=t1n}
C {lab_pin.sym} 500 1950 0 1 {name=l287 lab=vocm}
C {lab_pin.sym} 500 1970 0 1 {name=l288 lab=vbn}
C {lab_pin.sym} 500 1990 0 1 {name=l289 lab=vbc}
C {lab_pin.sym} 500 2010 0 1 {name=l290 lab=vbp}
C {lab_pin.sym} 500 2030 0 1 {name=l291 lab=p1}
C {lab_pin.sym} 500 2050 0 1 {name=l292 lab=p2}
T {zp_ota k=8, 2.0 mA for t1 settling} 430 1840 0 0 0.15 0.15 {}
