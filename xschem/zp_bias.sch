v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -300 0 0 0.3 0.3 {}
T {zp_bias.sch  beta-multiplier bias, start-up, power-down and levels} -200 -280 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0d sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l0g sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 -30 0 1 {name=l0s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l0b sig_type=std_logic lab=vdd}
T {mirror top, L 1 for matching and output resistance} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l1d sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 0 0 0 {name=l1g sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 -30 0 1 {name=l1s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l1b sig_type=std_logic lab=vdd}
T {mirror diode, equal to MP1} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l2d sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 0 0 0 {name=l2g sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 30 0 1 {name=l2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l2b sig_type=std_logic lab=vss}
T {beta multiplier unit device} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l3d sig_type=std_logic lab=pg}
C {lab_pin.sym} 1440 0 0 0 {name=l3g sig_type=std_logic lab=n1}
C {lab_pin.sym} 1480 30 0 1 {name=l3s sig_type=std_logic lab=rs}
C {lab_pin.sym} 1480 0 0 1 {name=l3b sig_type=std_logic lab=vss}
T {four units, K = 4} 1500 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1880 0 0 0 {name=R1 w=1e-6 l=15.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l4a sig_type=std_logic lab=rs}
C {lab_pin.sym} 1880 30 0 1 {name=l4b sig_type=std_logic lab=vss}
T {sets 25 uA at typical, rppd tracks the other resistors} 1920 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MS1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l5d sig_type=std_logic lab=st}
C {lab_pin.sym} 2280 0 0 0 {name=l5g sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 -30 0 1 {name=l5s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l5b sig_type=std_logic lab=vdd}
T {weak pull-up, off in power-down} 2340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l6d sig_type=std_logic lab=st}
C {lab_pin.sym} 180 260 0 0 {name=l6g sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 290 0 1 {name=l6s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l6b sig_type=std_logic lab=vss}
T {pulls the start node low once MN1 conducts} 240 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l7d sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 260 0 0 {name=l7g sig_type=std_logic lab=st}
C {lab_pin.sym} 640 290 0 1 {name=l7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l7b sig_type=std_logic lab=vss}
T {kicks the mirror gate low while the core is dead} 660 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l8d sig_type=std_logic lab=st}
C {lab_pin.sym} 1020 260 0 0 {name=l8g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 290 0 1 {name=l8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l8b sig_type=std_logic lab=vss}
T {holds the start node low in power-down} 1080 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l9d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1440 260 0 0 {name=l9g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 290 0 1 {name=l9s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l9b sig_type=std_logic lab=vss}
T {pd inverter} 1500 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l10d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1860 260 0 0 {name=l10g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1900 230 0 1 {name=l10s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 260 0 1 {name=l10b sig_type=std_logic lab=vdd}
T {pd inverter} 1920 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l11d sig_type=std_logic lab=pg}
C {lab_pin.sym} 2280 260 0 0 {name=l11g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2320 230 0 1 {name=l11s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 260 0 1 {name=l11b sig_type=std_logic lab=vdd}
T {turns the PMOS mirrors off} 2340 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l12d sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 520 0 0 {name=l12g sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 550 0 1 {name=l12s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l12b sig_type=std_logic lab=vss}
T {turns the NMOS side off} 240 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l13d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 520 0 0 {name=l13g sig_type=std_logic lab=pd}
C {lab_pin.sym} 640 550 0 1 {name=l13s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l13b sig_type=std_logic lab=vss}
T {vbn to vss} 660 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l14d sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1020 520 0 0 {name=l14g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 550 0 1 {name=l14s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 520 0 1 {name=l14b sig_type=std_logic lab=vss}
T {vbc to vss} 1080 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l15d sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1440 520 0 0 {name=l15g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 550 0 1 {name=l15s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l15b sig_type=std_logic lab=vss}
T {vicm to vss} 1500 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=MD8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l16d sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1860 520 0 0 {name=l16g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1900 550 0 1 {name=l16s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 520 0 1 {name=l16b sig_type=std_logic lab=vss}
T {vocm to vss} 1920 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 520 0 0 {name=MD9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 550 0 1 {name=l17d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2280 520 0 0 {name=l17g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2320 490 0 1 {name=l17s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 520 0 1 {name=l17b sig_type=std_logic lab=vdd}
T {vbp to vdd} 2340 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MD10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l18d sig_type=std_logic lab=va}
C {lab_pin.sym} 180 780 0 0 {name=l18g sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 750 0 1 {name=l18s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 1 {name=l18b sig_type=std_logic lab=vdd}
T {cuts the vocm divider from vdd} 240 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 780 0 0 {name=MP3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 810 0 1 {name=l19d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 780 0 0 {name=l19g sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 750 0 1 {name=l19s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 780 0 1 {name=l19b sig_type=std_logic lab=vdd}
T {reference copy, 1:1} 660 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MN3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l20d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 780 0 0 {name=l20g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 810 0 1 {name=l20s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 780 0 1 {name=l20b sig_type=std_logic lab=vss}
T {tail unit: one fifth of a zp_ota tail half at k=1} 1080 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 780 0 0 {name=MP4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 810 0 1 {name=l21d sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1440 780 0 0 {name=l21g sig_type=std_logic lab=pg}
C {lab_pin.sym} 1480 750 0 1 {name=l21s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 780 0 1 {name=l21b sig_type=std_logic lab=vdd}
T {reference copy, 1:1} 1500 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 780 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 750 0 1 {name=l22d sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1860 780 0 0 {name=l22g sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1900 810 0 1 {name=l22s sig_type=std_logic lab=ti}
C {lab_pin.sym} 1900 780 0 1 {name=l22b sig_type=std_logic lab=vss}
T {input device replica, one fifth of the zp_ota input at k=1} 1920 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=MNS l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l23d sig_type=std_logic lab=ti}
C {lab_pin.sym} 2280 780 0 0 {name=l23g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 810 0 1 {name=l23s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 780 0 1 {name=l23b sig_type=std_logic lab=vss}
T {tail copy, four units: sinks the replica branches and the follower} 2340 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MNF l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l24d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1040 0 0 {name=l24g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 1070 0 1 {name=l24s sig_type=std_logic lab=ti}
C {lab_pin.sym} 220 1040 0 1 {name=l24b sig_type=std_logic lab=vss}
T {follower at low density: ti sits at the tail Vdsat plus a small margin} 240 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=MP5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l25d sig_type=std_logic lab=vbc}
C {lab_pin.sym} 600 1040 0 0 {name=l25g sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 1010 0 1 {name=l25s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1040 0 1 {name=l25b sig_type=std_logic lab=vdd}
T {reference copy, 1:1} 660 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MN5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l26d sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1020 1040 0 0 {name=l26g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1060 1070 0 1 {name=l26s sig_type=std_logic lab=tx}
C {lab_pin.sym} 1060 1040 0 1 {name=l26b sig_type=std_logic lab=vss}
T {cascode replica, one fifth of the zp_ota cascode at k=1} 1080 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1460 1040 0 0 {name=R3 w=1e-6 l=36.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 1010 0 1 {name=l27a sig_type=std_logic lab=tx}
C {lab_pin.sym} 1460 1070 0 1 {name=l27b sig_type=std_logic lab=ti}
T {input device headroom, I*R follows its Vdsat} 1500 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1040 0 0 {name=MP6 l=4u w=38u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=l28d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1860 1040 0 0 {name=l28g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1900 1010 0 1 {name=l28s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1040 0 1 {name=l28b sig_type=std_logic lab=vdd}
T {load replica, 5% under one fifth of a zp_ota load: centres the output common mode on vocm} 1920 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1040 0 0 {name=MN6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 1 {name=l29d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2280 1040 0 0 {name=l29g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2320 1070 0 1 {name=l29s sig_type=std_logic lab=yc}
C {lab_pin.sym} 2320 1040 0 1 {name=l29b sig_type=std_logic lab=vss}
T {cascode replica} 2340 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l30d sig_type=std_logic lab=yc}
C {lab_pin.sym} 180 1300 0 0 {name=l30g sig_type=std_logic lab=vicm}
C {lab_pin.sym} 220 1330 0 1 {name=l30s sig_type=std_logic lab=yt}
C {lab_pin.sym} 220 1300 0 1 {name=l30b sig_type=std_logic lab=vss}
T {input replica} 240 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1300 0 0 {name=MN8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l31d sig_type=std_logic lab=yt}
C {lab_pin.sym} 600 1300 0 0 {name=l31g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 1330 0 1 {name=l31s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1300 0 1 {name=l31b sig_type=std_logic lab=vss}
T {tail copy at the opamp tail Vds, so the load matches the tail} 660 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=MP7 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 1 {name=l32d sig_type=std_logic lab=vx}
C {lab_pin.sym} 1020 1300 0 0 {name=l32g sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 1270 0 1 {name=l32s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1300 0 1 {name=l32b sig_type=std_logic lab=vdd}
T {reference copy, 1:1} 1080 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1300 0 0 {name=MN9 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l33d sig_type=std_logic lab=vx}
C {lab_pin.sym} 1440 1300 0 0 {name=l33g sig_type=std_logic lab=vx}
C {lab_pin.sym} 1480 1330 0 1 {name=l33s sig_type=std_logic lab=vx2}
C {lab_pin.sym} 1480 1300 0 1 {name=l33b sig_type=std_logic lab=vss}
T {two wide diodes near Vth: 2 Vth rises at ss_cold where vdd falls} 1500 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1300 0 0 {name=MN10 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 1 {name=l34d sig_type=std_logic lab=vx2}
C {lab_pin.sym} 1860 1300 0 0 {name=l34g sig_type=std_logic lab=vx2}
C {lab_pin.sym} 1900 1330 0 1 {name=l34s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1300 0 1 {name=l34b sig_type=std_logic lab=vss}
T {lower diode of the pair} 1920 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 1300 0 0 {name=R4 w=1e-6 l=153.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1270 0 1 {name=l35a sig_type=std_logic lab=va}
C {lab_pin.sym} 2300 1330 0 1 {name=l35b sig_type=std_logic lab=vocm}
T {vdd share of the divider} 2340 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1560 0 0 {name=R5 w=1e-6 l=128.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1530 0 1 {name=l36a sig_type=std_logic lab=vx}
C {lab_pin.sym} 200 1590 0 1 {name=l36b sig_type=std_logic lab=vocm}
T {2 Vth share of the divider} 240 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 620 1560 0 0 {name=R6 w=1e-6 l=163.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1530 0 1 {name=l37a sig_type=std_logic lab=vocm}
C {lab_pin.sym} 620 1590 0 1 {name=l37b sig_type=std_logic lab=vss}
T {ground leg of the divider} 660 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=MP8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 1 {name=l38d sig_type=std_logic lab=okc}
C {lab_pin.sym} 1020 1560 0 0 {name=l38g sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 1530 0 1 {name=l38s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1560 0 1 {name=l38b sig_type=std_logic lab=vdd}
T {small mirror charging the delay capacitor} 1080 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1560 0 0 {name=MD11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 1 {name=l39d sig_type=std_logic lab=okc}
C {lab_pin.sym} 1440 1560 0 0 {name=l39g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 1590 0 1 {name=l39s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1560 0 1 {name=l39b sig_type=std_logic lab=vss}
T {clears the delay in power-down} 1500 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1560 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 1530 0 1 {name=l40a sig_type=std_logic lab=okc}
C {lab_pin.sym} 1880 1590 0 1 {name=l40b sig_type=std_logic lab=vss}
T {delay capacitor unit: eight cells give about 0.45 us at ss_cold} 1920 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1560 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1530 0 1 {name=l41a sig_type=std_logic lab=okc}
C {lab_pin.sym} 2300 1590 0 1 {name=l41b sig_type=std_logic lab=vss}
T {delay capacitor unit: eight cells give about 0.45 us at ss_cold} 2340 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1820 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1790 0 1 {name=l42a sig_type=std_logic lab=okc}
C {lab_pin.sym} 200 1850 0 1 {name=l42b sig_type=std_logic lab=vss}
T {delay capacitor unit: eight cells give about 0.45 us at ss_cold} 240 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 1820 0 0 {name=C4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l43a sig_type=std_logic lab=okc}
C {lab_pin.sym} 620 1850 0 1 {name=l43b sig_type=std_logic lab=vss}
T {delay capacitor unit: eight cells give about 0.45 us at ss_cold} 660 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1820 0 0 {name=C5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l44a sig_type=std_logic lab=okc}
C {lab_pin.sym} 1040 1850 0 1 {name=l44b sig_type=std_logic lab=vss}
T {delay capacitor unit: eight cells give about 0.45 us at ss_cold} 1080 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1820 0 0 {name=C6 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l45a sig_type=std_logic lab=okc}
C {lab_pin.sym} 1460 1850 0 1 {name=l45b sig_type=std_logic lab=vss}
T {delay capacitor unit: eight cells give about 0.45 us at ss_cold} 1500 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1820 0 0 {name=C7 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 1790 0 1 {name=l46a sig_type=std_logic lab=okc}
C {lab_pin.sym} 1880 1850 0 1 {name=l46b sig_type=std_logic lab=vss}
T {delay capacitor unit: eight cells give about 0.45 us at ss_cold} 1920 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1820 0 0 {name=C8 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1790 0 1 {name=l47a sig_type=std_logic lab=okc}
C {lab_pin.sym} 2300 1850 0 1 {name=l47b sig_type=std_logic lab=vss}
T {delay capacitor unit: eight cells give about 0.45 us at ss_cold} 2340 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=MK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l48d sig_type=std_logic lab=okb}
C {lab_pin.sym} 180 2080 0 0 {name=l48g sig_type=std_logic lab=okc}
C {lab_pin.sym} 220 2110 0 1 {name=l48s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2080 0 1 {name=l48b sig_type=std_logic lab=vss}
T {threshold inverter} 240 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2080 0 0 {name=MK2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2110 0 1 {name=l49d sig_type=std_logic lab=okb}
C {lab_pin.sym} 600 2080 0 0 {name=l49g sig_type=std_logic lab=okc}
C {lab_pin.sym} 640 2050 0 1 {name=l49s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 2080 0 1 {name=l49b sig_type=std_logic lab=vdd}
T {threshold inverter, weak pull-up} 660 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l50d sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1020 2080 0 0 {name=l50g sig_type=std_logic lab=okb}
C {lab_pin.sym} 1060 2110 0 1 {name=l50s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2080 0 1 {name=l50b sig_type=std_logic lab=vss}
T {output inverter} 1080 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2080 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2110 0 1 {name=l51d sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 1440 2080 0 0 {name=l51g sig_type=std_logic lab=okb}
C {lab_pin.sym} 1480 2050 0 1 {name=l51s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 2080 0 1 {name=l51b sig_type=std_logic lab=vdd}
T {output inverter} 1500 2120 0 0 0.15 0.15 {}
