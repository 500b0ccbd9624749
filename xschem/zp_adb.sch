v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {# ============================================================} -400 -400 0 0 0.3 0.3 {}
T {#  zp_adb.sch  --  P-CDS flip-around delay block} -400 -380 0 0 0.3 0.3 {}
T {# ============================================================} -400 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -180 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -160 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 -140 0 0 {name=p7 lab=vocm}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=vicm}
C {ipin.sym} -300 -100 0 0 {name=p9 lab=vbn}
C {ipin.sym} -300 -80 0 0 {name=p10 lab=vbc}
C {ipin.sym} -300 -60 0 0 {name=p11 lab=vbp}
C {ipin.sym} -300 -40 0 0 {name=p12 lab=p1}
C {ipin.sym} -300 -20 0 0 {name=p13 lab=p2}
C {ipin.sym} -300 0 0 0 {name=p14 lab=p1a}
C {ipin.sym} -300 20 0 0 {name=p15 lab=e1}
C {ipin.sym} -300 40 0 0 {name=p16 lab=o1}
C {ipin.sym} -300 60 0 0 {name=p17 lab=e2}
C {ipin.sym} -300 80 0 0 {name=p18 lab=o2}
C {ipin.sym} -300 100 0 0 {name=p19 lab=e2a}
C {ipin.sym} -300 120 0 0 {name=p20 lab=o2a}
C {ipin.sym} -300 140 0 0 {name=p21 lab=te}
C {ipin.sym} -300 160 0 0 {name=p22 lab=to}
C {ipin.sym} -300 180 0 0 {name=p23 lab=rst}
C {zp_cap_adb_cs.sym} 400 0 0 0 {name=XC1}
C {lab_pin.sym} 400 30 0 1 {name=l1 lab=aAp}
C {lab_pin.sym} 400 -30 0 1 {name=l2 lab=yAp}
T {set A C_s, flips around the opamp} 430 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l3 lab=aAp}
C {lab_pin.sym} 640 0 0 0 {name=l4 lab=e2}
C {lab_pin.sym} 680 30 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=vss}
T {samples 0.38 pF, tau 0.1 ns, light load on the source} 690 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l7 lab=yAp}
C {lab_pin.sym} 900 0 0 0 {name=l8 lab=e2a}
C {lab_pin.sym} 940 30 0 1 {name=l9 lab=vicm}
C {lab_pin.sym} 940 0 0 1 {name=l10 lab=vss}
T {bottom plate to Vicm, advanced, opens first} 950 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 lab=aAp}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=to}
C {lab_pin.sym} 1200 30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1200 0 0 1 {name=l14 lab=vss}
T {in the output path, 8u keeps its pole far out} 1210 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l15 lab=yAp}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=o1}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=vgp}
C {lab_pin.sym} 1460 0 0 1 {name=l18 lab=vss}
T {Y to X in predict, in the feedback path} 1470 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l19 lab=yAp}
C {lab_pin.sym} 1680 0 0 0 {name=l20 lab=o2}
C {lab_pin.sym} 1720 30 0 1 {name=l21 lab=ep}
C {lab_pin.sym} 1720 0 0 1 {name=l22 lab=vss}
T {Y to C_e in correct, in the feedback path} 1730 -60 0 0 0.15 0.15 {}
C {zp_cap_adb_cs.sym} 1960 0 0 0 {name=XC2}
C {lab_pin.sym} 1960 30 0 1 {name=l23 lab=aAn}
C {lab_pin.sym} 1960 -30 0 1 {name=l24 lab=yAn}
T {set A C_s, flips around the opamp} 1990 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 1 {name=l25 lab=aAn}
C {lab_pin.sym} 2200 0 0 0 {name=l26 lab=e2}
C {lab_pin.sym} 2240 30 0 1 {name=l27 lab=inn}
C {lab_pin.sym} 2240 0 0 1 {name=l28 lab=vss}
T {samples 0.38 pF, tau 0.1 ns, light load on the source} 2250 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 0 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l29 lab=yAn}
C {lab_pin.sym} 2460 0 0 0 {name=l30 lab=e2a}
C {lab_pin.sym} 2500 30 0 1 {name=l31 lab=vicm}
C {lab_pin.sym} 2500 0 0 1 {name=l32 lab=vss}
T {bottom plate to Vicm, advanced, opens first} 2510 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 0 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -30 0 1 {name=l33 lab=aAn}
C {lab_pin.sym} 2720 0 0 0 {name=l34 lab=to}
C {lab_pin.sym} 2760 30 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 2760 0 0 1 {name=l36 lab=vss}
T {in the output path, 8u keeps its pole far out} 2770 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=yAn}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=vgn}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=vss}
T {Y to X in predict, in the feedback path} 430 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l41 lab=yAn}
C {lab_pin.sym} 640 200 0 0 {name=l42 lab=o2}
C {lab_pin.sym} 680 230 0 1 {name=l43 lab=en}
C {lab_pin.sym} 680 200 0 1 {name=l44 lab=vss}
T {Y to C_e in correct, in the feedback path} 690 140 0 0 0.15 0.15 {}
C {zp_cap_adb_cs.sym} 400 400 0 0 {name=XC3}
C {lab_pin.sym} 400 430 0 1 {name=l45 lab=aBp}
C {lab_pin.sym} 400 370 0 1 {name=l46 lab=yBp}
T {set B C_s, flips around the opamp} 430 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 1 {name=l47 lab=aBp}
C {lab_pin.sym} 640 400 0 0 {name=l48 lab=o2}
C {lab_pin.sym} 680 430 0 1 {name=l49 lab=inp}
C {lab_pin.sym} 680 400 0 1 {name=l50 lab=vss}
T {samples 0.38 pF, tau 0.1 ns, light load on the source} 690 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l51 lab=yBp}
C {lab_pin.sym} 900 400 0 0 {name=l52 lab=o2a}
C {lab_pin.sym} 940 430 0 1 {name=l53 lab=vicm}
C {lab_pin.sym} 940 400 0 1 {name=l54 lab=vss}
T {bottom plate to Vicm, advanced, opens first} 950 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 400 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l55 lab=aBp}
C {lab_pin.sym} 1160 400 0 0 {name=l56 lab=te}
C {lab_pin.sym} 1200 430 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1200 400 0 1 {name=l58 lab=vss}
T {in the output path, 8u keeps its pole far out} 1210 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l59 lab=yBp}
C {lab_pin.sym} 1420 400 0 0 {name=l60 lab=e1}
C {lab_pin.sym} 1460 430 0 1 {name=l61 lab=vgp}
C {lab_pin.sym} 1460 400 0 1 {name=l62 lab=vss}
T {Y to X in predict, in the feedback path} 1470 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l63 lab=yBp}
C {lab_pin.sym} 1680 400 0 0 {name=l64 lab=e2}
C {lab_pin.sym} 1720 430 0 1 {name=l65 lab=ep}
C {lab_pin.sym} 1720 400 0 1 {name=l66 lab=vss}
T {Y to C_e in correct, in the feedback path} 1730 340 0 0 0.15 0.15 {}
C {zp_cap_adb_cs.sym} 1960 400 0 0 {name=XC4}
C {lab_pin.sym} 1960 430 0 1 {name=l67 lab=aBn}
C {lab_pin.sym} 1960 370 0 1 {name=l68 lab=yBn}
T {set B C_s, flips around the opamp} 1990 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 400 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 370 0 1 {name=l69 lab=aBn}
C {lab_pin.sym} 2200 400 0 0 {name=l70 lab=o2}
C {lab_pin.sym} 2240 430 0 1 {name=l71 lab=inn}
C {lab_pin.sym} 2240 400 0 1 {name=l72 lab=vss}
T {samples 0.38 pF, tau 0.1 ns, light load on the source} 2250 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 400 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 370 0 1 {name=l73 lab=yBn}
C {lab_pin.sym} 2460 400 0 0 {name=l74 lab=o2a}
C {lab_pin.sym} 2500 430 0 1 {name=l75 lab=vicm}
C {lab_pin.sym} 2500 400 0 1 {name=l76 lab=vss}
T {bottom plate to Vicm, advanced, opens first} 2510 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 400 0 0 {name=M18 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 370 0 1 {name=l77 lab=aBn}
C {lab_pin.sym} 2720 400 0 0 {name=l78 lab=te}
C {lab_pin.sym} 2760 430 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 2760 400 0 1 {name=l80 lab=vss}
T {in the output path, 8u keeps its pole far out} 2770 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l81 lab=yBn}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=e1}
C {lab_pin.sym} 420 630 0 1 {name=l83 lab=vgn}
C {lab_pin.sym} 420 600 0 1 {name=l84 lab=vss}
T {Y to X in predict, in the feedback path} 430 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 1 {name=l85 lab=yBn}
C {lab_pin.sym} 640 600 0 0 {name=l86 lab=e2}
C {lab_pin.sym} 680 630 0 1 {name=l87 lab=en}
C {lab_pin.sym} 680 600 0 1 {name=l88 lab=vss}
T {Y to C_e in correct, in the feedback path} 690 540 0 0 0.15 0.15 {}
C {zp_cap_adb_ce.sym} 400 800 0 0 {name=XC5}
C {lab_pin.sym} 400 830 0 1 {name=l89 lab=ep}
C {lab_pin.sym} 400 770 0 1 {name=l90 lab=vgp}
T {error capacitor C_e, plate b on the opamp input} 430 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 800 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 1 {name=l91 lab=ep}
C {lab_pin.sym} 640 800 0 0 {name=l92 lab=p1a}
C {lab_pin.sym} 680 830 0 1 {name=l93 lab=vicm}
C {lab_pin.sym} 680 800 0 1 {name=l94 lab=vss}
T {C_e to Vicm in predict, small cap, advanced line} 690 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 800 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l95 lab=vgp}
C {lab_pin.sym} 900 800 0 0 {name=l96 lab=rst}
C {lab_pin.sym} 940 830 0 1 {name=l97 lab=vicm}
C {lab_pin.sym} 940 800 0 1 {name=l98 lab=vss}
T {reset only, minimum to keep C_p low} 950 740 0 0 0.15 0.15 {}
C {zp_cap_adb_ce.sym} 1180 800 0 0 {name=XC6}
C {lab_pin.sym} 1180 830 0 1 {name=l99 lab=en}
C {lab_pin.sym} 1180 770 0 1 {name=l100 lab=vgn}
T {error capacitor C_e, plate b on the opamp input} 1210 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l101 lab=en}
C {lab_pin.sym} 1420 800 0 0 {name=l102 lab=p1a}
C {lab_pin.sym} 1460 830 0 1 {name=l103 lab=vicm}
C {lab_pin.sym} 1460 800 0 1 {name=l104 lab=vss}
T {C_e to Vicm in predict, small cap, advanced line} 1470 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l105 lab=vgn}
C {lab_pin.sym} 1680 800 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 1720 830 0 1 {name=l107 lab=vicm}
C {lab_pin.sym} 1720 800 0 1 {name=l108 lab=vss}
T {reset only, minimum to keep C_p low} 1730 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 800 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 770 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 1940 800 0 0 {name=l110 lab=rst}
C {lab_pin.sym} 1980 830 0 1 {name=l111 lab=outn}
C {lab_pin.sym} 1980 800 0 1 {name=l112 lab=vss}
T {reset short of the output, not in a settling path} 1990 740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 400 1030 0 1 {name=l114 lab=vss}
T {output wire to the next stage, summer and accumulator} 430 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 660 1000 0 0 {name=CP2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l115 lab=vgp}
C {lab_pin.sym} 660 1030 0 1 {name=l116 lab=vss}
T {summing node wire} 690 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 920 1000 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l117 lab=outn}
C {lab_pin.sym} 920 1030 0 1 {name=l118 lab=vss}
T {output wire to the next stage, summer and accumulator} 950 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1180 1000 0 0 {name=CP4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1180 970 0 1 {name=l119 lab=vgn}
C {lab_pin.sym} 1180 1030 0 1 {name=l120 lab=vss}
T {summing node wire} 1210 940 0 0 0.15 0.15 {}
C {zp_ota.sym} 400 1200 0 0 {name=x1 k=\{k\}}
C {lab_pin.sym} 300 1150 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 300 1170 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 300 1190 0 0 {name=l123 lab=vgn}
C {lab_pin.sym} 300 1210 0 0 {name=l124 lab=vgp}
C {lab_pin.sym} 300 1230 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 300 1250 0 0 {name=l126 lab=outn}
C {lab_pin.sym} 500 1150 0 1 {name=l127 lab=vocm}
C {lab_pin.sym} 500 1170 0 1 {name=l128 lab=vbn}
C {lab_pin.sym} 500 1190 0 1 {name=l129 lab=vbc}
C {lab_pin.sym} 500 1210 0 1 {name=l130 lab=vbp}
C {lab_pin.sym} 500 1230 0 1 {name=l131 lab=p1}
C {lab_pin.sym} 500 1250 0 1 {name=l132 lab=p2}
T {zp_ota, k fingers: 1.0 mA for t2, 0.5 mA for t3 and t4} 430 1040 0 0 0.15 0.15 {}
