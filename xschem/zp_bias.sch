v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -300 0 0 0.3 0.3 {}
T {zp_bias.sch  bias lines, references, power-down and bias_ok} -200 -280 0 0 0.3 0.3 {}
T {============================================================} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=pd}
C {opin.sym} -200 -140 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 -120 0 0 {name=p4 lab=vbc}
C {opin.sym} -200 -100 0 0 {name=p5 lab=vbp}
C {opin.sym} -200 -80 0 0 {name=p6 lab=vocm}
C {opin.sym} -200 -60 0 0 {name=p7 lab=vicm}
C {opin.sym} -200 -40 0 0 {name=p8 lab=bias_ok}
T {beta multiplier} 160 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1d sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l1g sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 -30 0 1 {name=l1s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l1b sig_type=std_logic lab=vdd}
T {unit mirror, L 1 keeps pg light so the reference starts in 0.1 us} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l2d sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 0 0 0 {name=l2g sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 -30 0 1 {name=l2s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l2b sig_type=std_logic lab=vdd}
T {mirror diode, equal to MP1} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l3d sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 0 0 0 {name=l3g sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 30 0 1 {name=l3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l3b sig_type=std_logic lab=vss}
T {0.25 uA/um: weak inversion, so I R_B follows kT/q more than the process} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MN2 l=1u w=640u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l4d sig_type=std_logic lab=pg}
C {lab_pin.sym} 1440 0 0 0 {name=l4g sig_type=std_logic lab=n1}
C {lab_pin.sym} 1480 30 0 1 {name=l4s sig_type=std_logic lab=rs0}
C {lab_pin.sym} 1480 0 0 1 {name=l4b sig_type=std_logic lab=vss}
T {K = 8} 1500 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=ME1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l5d sig_type=std_logic lab=rs0}
C {lab_pin.sym} 1860 0 0 0 {name=l5g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1900 30 0 1 {name=l5s sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1900 0 0 1 {name=l5b sig_type=std_logic lab=vss}
T {opens in power-down: MN2 alone leaks 6.7 uA at ff_hot} 1920 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=RB w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 1 {name=l6a sig_type=std_logic lab=rs1}
C {lab_pin.sym} 2300 30 0 1 {name=l6b sig_type=std_logic lab=vss}
T {about 4.2 kohm: I_ref near 20 uA at tt} 2340 40 0 0 0.15 0.15 {}
T {start-up} 160 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l7d sig_type=std_logic lab=sd}
C {lab_pin.sym} 180 260 0 0 {name=l7g sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 230 0 1 {name=l7s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 1 {name=l7b sig_type=std_logic lab=vdd}
T {senses current in the mirror; no static pull-down fights it} 240 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l8d sig_type=std_logic lab=sd}
C {lab_pin.sym} 600 260 0 0 {name=l8g sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 290 0 1 {name=l8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l8b sig_type=std_logic lab=vss}
T {clears the sense node in power-down} 660 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l9d sig_type=std_logic lab=sx}
C {lab_pin.sym} 1020 260 0 0 {name=l9g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 230 0 1 {name=l9s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 260 0 1 {name=l9b sig_type=std_logic lab=vdd}
T {NOR of pd and sd, minimum size} 1080 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 1 {name=l10d sig_type=std_logic lab=st}
C {lab_pin.sym} 1440 260 0 0 {name=l10g sig_type=std_logic lab=sd}
C {lab_pin.sym} 1480 230 0 1 {name=l10s sig_type=std_logic lab=sx}
C {lab_pin.sym} 1480 260 0 1 {name=l10b sig_type=std_logic lab=vdd}
T {NOR} 1500 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=MS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l11d sig_type=std_logic lab=st}
C {lab_pin.sym} 1860 260 0 0 {name=l11g sig_type=std_logic lab=sd}
C {lab_pin.sym} 1900 290 0 1 {name=l11s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l11b sig_type=std_logic lab=vss}
T {NOR} 1920 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 260 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l12d sig_type=std_logic lab=st}
C {lab_pin.sym} 2280 260 0 0 {name=l12g sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 290 0 1 {name=l12s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 260 0 1 {name=l12b sig_type=std_logic lab=vss}
T {NOR} 2340 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 260 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 230 0 1 {name=l13d sig_type=std_logic lab=pg}
C {lab_pin.sym} 2700 260 0 0 {name=l13g sig_type=std_logic lab=st}
C {lab_pin.sym} 2740 290 0 1 {name=l13s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 260 0 1 {name=l13b sig_type=std_logic lab=vss}
T {strong kick: the lines overshoot toward their values and settle sooner} 2760 300 0 0 0.15 0.15 {}
T {power-down} 160 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l14d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 180 520 0 0 {name=l14g sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 550 0 1 {name=l14s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l14b sig_type=std_logic lab=vss}
T {pd inverter} 240 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l15d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 600 520 0 0 {name=l15g sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 490 0 1 {name=l15s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 520 0 1 {name=l15b sig_type=std_logic lab=vdd}
T {pd inverter} 660 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l16d sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 520 0 0 {name=l16g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1060 490 0 1 {name=l16s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 520 0 1 {name=l16b sig_type=std_logic lab=vdd}
T {turns every mirror off} 1080 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l17d sig_type=std_logic lab=n1}
C {lab_pin.sym} 1440 520 0 0 {name=l17g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 550 0 1 {name=l17s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l17b sig_type=std_logic lab=vss}
T {line clamp} 1500 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l18d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1860 520 0 0 {name=l18g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1900 550 0 1 {name=l18s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 520 0 1 {name=l18b sig_type=std_logic lab=vss}
T {line clamp} 1920 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=MD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l19d sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2280 520 0 0 {name=l19g sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 550 0 1 {name=l19s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 520 0 1 {name=l19b sig_type=std_logic lab=vss}
T {line clamp} 2340 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 520 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 490 0 1 {name=l20d sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2700 520 0 0 {name=l20g sig_type=std_logic lab=pd}
C {lab_pin.sym} 2740 550 0 1 {name=l20s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 520 0 1 {name=l20b sig_type=std_logic lab=vss}
T {line clamp} 2760 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 520 0 0 {name=MD8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 490 0 1 {name=l21d sig_type=std_logic lab=ve}
C {lab_pin.sym} 3120 520 0 0 {name=l21g sig_type=std_logic lab=pd}
C {lab_pin.sym} 3160 550 0 1 {name=l21s sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 520 0 1 {name=l21b sig_type=std_logic lab=vss}
T {emitter clamp, vocm follows through R2} 3180 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 520 0 0 {name=MD9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 550 0 1 {name=l22d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3540 520 0 0 {name=l22g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3580 490 0 1 {name=l22s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 520 0 1 {name=l22b sig_type=std_logic lab=vdd}
T {holds the opamp loads off} 3600 560 0 0 0.15 0.15 {}
T {tail line vbn: 1 uA/um at L 0.5} 160 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MP4 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l23d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 780 0 0 {name=l23g sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 750 0 1 {name=l23s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 1 {name=l23b sig_type=std_logic lab=vdd}
T {2 I_ref} 240 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MN4 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l24d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 780 0 0 {name=l24g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 810 0 1 {name=l24s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l24b sig_type=std_logic lab=vss}
T {tail replica at the tail density} 660 820 0 0 0.15 0.15 {}
T {load line vbp: half-opamp replica} 1000 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MP5 l=2u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l25d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 780 0 0 {name=l25g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 750 0 1 {name=l25s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 780 0 1 {name=l25b sig_type=std_logic lab=vdd}
T {load replica, four k units of one side: vbp carries about 150 pF of load gates} 1080 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=MN5 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l26d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1440 780 0 0 {name=l26g sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1480 810 0 1 {name=l26s sig_type=std_logic lab=tr}
C {lab_pin.sym} 1480 780 0 1 {name=l26b sig_type=std_logic lab=vss}
T {input replica at vicm: the loads then carry what the tail really passes at its own Vds} 1500 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 780 0 0 {name=MN8 l=0.5u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 750 0 1 {name=l27d sig_type=std_logic lab=tr}
C {lab_pin.sym} 1860 780 0 0 {name=l27g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 810 0 1 {name=l27s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 780 0 1 {name=l27b sig_type=std_logic lab=vss}
T {tail replica, both tail halves at vbn, so the CMFB sits at vbn; stacked under MN5 it leaks little in power-down} 1920 820 0 0 0.15 0.15 {}
T {cascode line vbc: 2 uA/um at L 0.5} 2260 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 780 0 0 {name=MP6 l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l28d sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2280 780 0 0 {name=l28g sig_type=std_logic lab=pg}
C {lab_pin.sym} 2320 750 0 1 {name=l28s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 780 0 1 {name=l28b sig_type=std_logic lab=vdd}
T {6 I_ref, for the 10 pF of cascode gates} 2340 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 780 0 0 {name=MN6 l=0.5u w=54u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 750 0 1 {name=l29d sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2700 780 0 0 {name=l29g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2740 810 0 1 {name=l29s sig_type=std_logic lab=rc}
C {lab_pin.sym} 2740 780 0 1 {name=l29b sig_type=std_logic lab=vss}
T {cascode replica; its source sits where the cascode sources sit} 2760 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3140 780 0 0 {name=RC w=3e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3140 750 0 1 {name=l30a sig_type=std_logic lab=rc}
C {lab_pin.sym} 3140 810 0 1 {name=l30b sig_type=std_logic lab=vss}
T {input drains near 0.24 V at tt: 0.15 V across the input pair} 3180 820 0 0 0.15 0.15 {}
T {input replica vicm: 4 uA/um at L 0.13} 160 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MP7 l=1u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l31d sig_type=std_logic lab=vicm}
C {lab_pin.sym} 180 1040 0 0 {name=l31g sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 1010 0 1 {name=l31s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1040 0 1 {name=l31b sig_type=std_logic lab=vdd}
T {5 I_ref: about 100 uA keeps vicm stiff under the bottom-plate charge} 240 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1040 0 0 {name=MN7 l=0.13u w=22.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l32d sig_type=std_logic lab=vicm}
C {lab_pin.sym} 600 1040 0 0 {name=l32g sig_type=std_logic lab=vicm}
C {lab_pin.sym} 640 1070 0 1 {name=l32s sig_type=std_logic lab=rt}
C {lab_pin.sym} 640 1040 0 1 {name=l32b sig_type=std_logic lab=vss}
T {input-pair replica, body on vss like the pair} 660 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 1040 0 0 {name=RT w=2e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1010 0 1 {name=l33a sig_type=std_logic lab=rt}
C {lab_pin.sym} 1040 1070 0 1 {name=l33b sig_type=std_logic lab=vss}
T {tail node near 0.1 V at tt, the edge of saturation of the tail at 1 uA/um} 1080 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1040 0 0 {name=MC7 l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l34d sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 1040 0 0 {name=l34g sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1480 1070 0 1 {name=l34s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1040 0 1 {name=l34b sig_type=std_logic lab=vss}
T {decoupling, about 1.5 pF} 1500 1080 0 0 0.15 0.15 {}
T {vocm reference} 1840 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1040 0 0 {name=MP3 l=1u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=l35d sig_type=std_logic lab=ve}
C {lab_pin.sym} 1860 1040 0 0 {name=l35g sig_type=std_logic lab=pg}
C {lab_pin.sym} 1900 1010 0 1 {name=l35s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1040 0 1 {name=l35b sig_type=std_logic lab=vdd}
T {9 I_ref, 150 uA at tt: the PNP keeps about 90 uA of it at tt and 30 uA at ss_cold} 1920 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 2300 1040 0 0 {name=Q1 model=pnpMPA w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 1 {name=l36e sig_type=std_logic lab=ve}
C {lab_pin.sym} 2280 1040 0 0 {name=l36b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1070 0 1 {name=l36c sig_type=std_logic lab=vss}
T {unit PNP: Vbe holds its value over process, so vocm does not follow the MOS corners} 2340 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1040 0 0 {name=MP9 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1070 0 1 {name=l37d sig_type=std_logic lab=vocm}
C {lab_pin.sym} 2700 1040 0 0 {name=l37g sig_type=std_logic lab=pg}
C {lab_pin.sym} 2740 1010 0 1 {name=l37s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1040 0 1 {name=l37b sig_type=std_logic lab=vdd}
T {4 I_ref of PTAT current into the tap: its rise with temperature cancels the PNP's fall} 2760 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3140 1040 0 0 {name=R1 w=2e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3140 1010 0 1 {name=l38a sig_type=std_logic lab=ve}
C {lab_pin.sym} 3140 1070 0 1 {name=l38b sig_type=std_logic lab=vocm}
T {3.8 kohm from the emitter} 3180 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3560 1040 0 0 {name=R2 w=2e-6 l=34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 1010 0 1 {name=l39a sig_type=std_logic lab=vocm}
C {lab_pin.sym} 3560 1070 0 1 {name=l39b sig_type=std_logic lab=vss}
T {4.4 kohm: vocm is 0.54 Vbe plus 2.0 kohm times the PTAT current, a 2.0 kohm source} 3600 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 1040 0 0 {name=MC3 l=10u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 1010 0 1 {name=l40d sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 1040 0 0 {name=l40g sig_type=std_logic lab=vocm}
C {lab_pin.sym} 4000 1070 0 1 {name=l40s sig_type=std_logic lab=vss}
C {lab_pin.sym} 4000 1040 0 1 {name=l40b sig_type=std_logic lab=vss}
T {about 6 pF against the CMFB and C_F refresh charge} 4020 1080 0 0 0.15 0.15 {}
T {bias_ok timer} 160 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MT1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l41d sig_type=std_logic lab=tm}
C {lab_pin.sym} 180 1300 0 0 {name=l41g sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 1270 0 1 {name=l41s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1300 0 1 {name=l41b sig_type=std_logic lab=vdd}
T {I_ref/32 charges the timer} 240 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1300 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l42d sig_type=std_logic lab=tm}
C {lab_pin.sym} 600 1300 0 0 {name=l42g sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 1330 0 1 {name=l42s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1300 0 1 {name=l42b sig_type=std_logic lab=vss}
T {clears the timer in power-down} 660 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=MT3 l=10u w=9.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 1 {name=l43d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1300 0 0 {name=l43g sig_type=std_logic lab=tm}
C {lab_pin.sym} 1060 1270 0 1 {name=l43s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1300 0 1 {name=l43b sig_type=std_logic lab=vdd}
T {timer cap, about 1 pF while the ramp is below mid-supply: trips 1.0 us after pd at tt} 1080 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1300 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l44d sig_type=std_logic lab=okb}
C {lab_pin.sym} 1440 1300 0 0 {name=l44g sig_type=std_logic lab=tm}
C {lab_pin.sym} 1480 1330 0 1 {name=l44s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1300 0 1 {name=l44b sig_type=std_logic lab=vss}
T {trip inverter near mid-supply} 1500 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1300 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1330 0 1 {name=l45d sig_type=std_logic lab=okb}
C {lab_pin.sym} 1860 1300 0 0 {name=l45g sig_type=std_logic lab=tm}
C {lab_pin.sym} 1900 1270 0 1 {name=l45s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1300 0 1 {name=l45b sig_type=std_logic lab=vdd}
T {trip inverter} 1920 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1300 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l46d sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 2280 1300 0 0 {name=l46g sig_type=std_logic lab=okb}
C {lab_pin.sym} 2320 1330 0 1 {name=l46s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1300 0 1 {name=l46b sig_type=std_logic lab=vss}
T {output buffer} 2340 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1300 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1330 0 1 {name=l47d sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 2700 1300 0 0 {name=l47g sig_type=std_logic lab=okb}
C {lab_pin.sym} 2740 1270 0 1 {name=l47s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1300 0 1 {name=l47b sig_type=std_logic lab=vdd}
T {output buffer} 2760 1340 0 0 0.15 0.15 {}
