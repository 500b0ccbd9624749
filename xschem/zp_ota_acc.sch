v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -320 0 0 0.3 0.3 {}
T {zp_ota_acc.sch  accumulator opamp with SC common-mode feedback} -200 -300 0 0 0.3 0.3 {}
T {============================================================} -200 -280 0 0 0.3 0.3 {}
T {20 units of 125 uA (2.5 mA); every biased device copies its line's density and length from zp_bias} -200 -250 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p4 lab=outp}
C {opin.sym} -200 -100 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=vocm}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=vbn}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=vbc}
C {ipin.sym} -200 -20 0 0 {name=p9 lab=vbp}
C {ipin.sym} -200 0 0 0 {name=p10 lab=ph1}
C {ipin.sym} -200 20 0 0 {name=p11 lab=ph2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=320u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0d sig_type=std_logic lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l0g sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l0s sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l0b sig_type=std_logic lab=vss}
T {input: 20 units of the vicm replica, 4 uA/um at L 0.13; near weak inversion, about 25 mS for 0.1 pF of Cgs} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 l=0.13u w=320u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l1d sig_type=std_logic lab=x2}
C {lab_pin.sym} 600 0 0 0 {name=l1g sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 30 0 1 {name=l1s sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 0 0 1 {name=l1b sig_type=std_logic lab=vss}
T {input: as M1} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.5u w=640u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l2d sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l2g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1060 30 0 1 {name=l2s sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 0 0 1 {name=l2b sig_type=std_logic lab=vss}
T {cascode: vbc density, 2 uA/um at L 0.5} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M4 l=0.5u w=640u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l3d sig_type=std_logic lab=outp}
C {lab_pin.sym} 1440 0 0 0 {name=l3g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1480 30 0 1 {name=l3s sig_type=std_logic lab=x2}
C {lab_pin.sym} 1480 0 0 1 {name=l3b sig_type=std_logic lab=vss}
T {cascode: as M3} 1500 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M5 l=2u w=1800u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l4d sig_type=std_logic lab=outn}
C {lab_pin.sym} 1860 0 0 0 {name=l4g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1900 -30 0 1 {name=l4s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l4b sig_type=std_logic lab=vdd}
T {load: vbp density, 0.7 uA/um at L 2; low Vdsat keeps the 0.8 V top of the swing at 1.08 V, the largest part of the output's own load} 1920 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M6 l=2u w=1800u ng=180 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l5d sig_type=std_logic lab=outp}
C {lab_pin.sym} 2280 0 0 0 {name=l5g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2320 -30 0 1 {name=l5s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l5b sig_type=std_logic lab=vdd}
T {load: as M5} 2340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M7 l=0.5u w=2000u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l6d sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 260 0 0 {name=l6g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 290 0 1 {name=l6s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l6b sig_type=std_logic lab=vss}
T {tail, fixed part on vbn: 1 uA/um at L 0.5, 2.1 mA of the 2.5 mA} 240 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M8 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l7d sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 260 0 0 {name=l7g sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 640 290 0 1 {name=l7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l7b sig_type=std_logic lab=vss}
T {tail, CMFB part: a sixth, at vbn's density when the outputs sit at vocm} 660 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l8d sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 260 0 0 {name=l8g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1060 290 0 1 {name=l8s sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1060 260 0 1 {name=l8b sig_type=std_logic lab=vss}
T {refresh to vocm, NMOS half of a gate pair: ph1 is at VDD, so at 0.6 V each half is weak and the pair passes every level} 1080 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l9d sig_type=std_logic lab=sp}
C {lab_pin.sym} 1440 260 0 0 {name=l9g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1480 230 0 1 {name=l9s sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1480 260 0 1 {name=l9b sig_type=std_logic lab=vdd}
T {PMOS half, on while ph2 is low} 1500 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l10d sig_type=std_logic lab=sp}
C {lab_pin.sym} 1860 260 0 0 {name=l10g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1900 290 0 1 {name=l10s sig_type=std_logic lab=outp}
C {lab_pin.sym} 1900 260 0 1 {name=l10b sig_type=std_logic lab=vss}
T {sense to output, NMOS half} 1920 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l11d sig_type=std_logic lab=sp}
C {lab_pin.sym} 2280 260 0 0 {name=l11g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2320 230 0 1 {name=l11s sig_type=std_logic lab=outp}
C {lab_pin.sym} 2320 260 0 1 {name=l11b sig_type=std_logic lab=vdd}
T {PMOS half, on while ph1 is low; it lets the loop recover from an output near VDD} 2340 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l12d sig_type=std_logic lab=sn}
C {lab_pin.sym} 180 520 0 0 {name=l12g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 220 550 0 1 {name=l12s sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 520 0 1 {name=l12b sig_type=std_logic lab=vss}
T {as M9} 240 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l13d sig_type=std_logic lab=sn}
C {lab_pin.sym} 600 520 0 0 {name=l13g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 640 490 0 1 {name=l13s sig_type=std_logic lab=vocm}
C {lab_pin.sym} 640 520 0 1 {name=l13b sig_type=std_logic lab=vdd}
T {as M10} 660 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l14d sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 520 0 0 {name=l14g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1060 550 0 1 {name=l14s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 520 0 1 {name=l14b sig_type=std_logic lab=vss}
T {as M11} 1080 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 550 0 1 {name=l15d sig_type=std_logic lab=sn}
C {lab_pin.sym} 1440 520 0 0 {name=l15g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1480 490 0 1 {name=l15s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 520 0 1 {name=l15b sig_type=std_logic lab=vdd}
T {as M12} 1500 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l16d sig_type=std_logic lab=bp}
C {lab_pin.sym} 1860 520 0 0 {name=l16g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1900 550 0 1 {name=l16s sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 520 0 1 {name=l16b sig_type=std_logic lab=vss}
T {refresh to vbn: 0.4 V or less, so ph1 at VDD drives it well} 1920 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l17d sig_type=std_logic lab=bp}
C {lab_pin.sym} 2280 520 0 0 {name=l17g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2320 550 0 1 {name=l17s sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2320 520 0 1 {name=l17b sig_type=std_logic lab=vss}
T {refresh onto cmfb, near vbn} 2340 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l18d sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 780 0 0 {name=l18g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 220 810 0 1 {name=l18s sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 780 0 1 {name=l18b sig_type=std_logic lab=vss}
T {as M17} 240 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l19d sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 780 0 0 {name=l19g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 640 810 0 1 {name=l19s sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 640 780 0 1 {name=l19b sig_type=std_logic lab=vss}
T {as M18} 660 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l20a sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 810 0 1 {name=l20b sig_type=std_logic lab=cmfb}
T {sense cap, about 0.22 pF: the common-mode loop gain grows with it, since M8's gate dominates the cmfb node} 1080 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 780 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l21a sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 810 0 1 {name=l21b sig_type=std_logic lab=cmfb}
T {sense cap, as C1} 1500 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1880 780 0 0 {name=C3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 750 0 1 {name=l22a sig_type=std_logic lab=sp}
C {lab_pin.sym} 1880 810 0 1 {name=l22b sig_type=std_logic lab=bp}
T {refresh cap equal to the sense cap; about 20% of a set-point error is removed each period} 1920 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 780 0 0 {name=C4 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 750 0 1 {name=l23a sig_type=std_logic lab=sn}
C {lab_pin.sym} 2300 810 0 1 {name=l23b sig_type=std_logic lab=bn}
T {refresh cap, as C3} 2340 820 0 0 0.15 0.15 {}
