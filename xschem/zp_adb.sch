v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -300 0 0 0.3 0.3 {}
T {zp_adb.sch  flip-around delay with predictive CDS} -200 -280 0 0 0.3 0.3 {}
T {============================================================} -200 -260 0 0 0.3 0.3 {}
T {set A samples on e2, predicts through P_s on o1, corrects through C_s on o2; set B uses o2, e1, e2} -200 -230 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=inn}
C {opin.sym} -200 -120 0 0 {name=p4 lab=outp}
C {opin.sym} -200 -100 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=vocm}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=vicm}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=vbn}
C {ipin.sym} -200 -20 0 0 {name=p9 lab=vbc}
C {ipin.sym} -200 0 0 0 {name=p10 lab=vbp}
C {ipin.sym} -200 20 0 0 {name=p11 lab=p1}
C {ipin.sym} -200 40 0 0 {name=p12 lab=p2}
C {ipin.sym} -200 60 0 0 {name=p13 lab=p1a}
C {ipin.sym} -200 80 0 0 {name=p14 lab=e1}
C {ipin.sym} -200 100 0 0 {name=p15 lab=o1}
C {ipin.sym} -200 120 0 0 {name=p16 lab=e2}
C {ipin.sym} -200 140 0 0 {name=p17 lab=o2}
C {ipin.sym} -200 160 0 0 {name=p18 lab=e2a}
C {ipin.sym} -200 180 0 0 {name=p19 lab=o2a}
C {ipin.sym} -200 200 0 0 {name=p20 lab=rst}
C {ipin.sym} -200 220 0 0 {name=p21 lab=rst_b}
T {set A, side p} 160 310 0 0 0.25 0.25 {}
C {zp_cap_adb_cs.sym} 200 400 0 0 {name=XCAp}
C {lab_pin.sym} 200 430 0 1 {name=lcApa lab=aAp}
C {lab_pin.sym} 200 370 0 1 {name=lcApb lab=yAp}
T {C_s, main} 240 440 0 0 0.15 0.15 {}
C {zp_cap_adb_cp.sym} 480 400 0 0 {name=XPAp}
C {lab_pin.sym} 480 430 0 1 {name=lpApa lab=aAp}
C {lab_pin.sym} 480 370 0 1 {name=lpApb lab=zAp}
T {P_s, predict copy on the same top plate} 520 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MAp1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=lAp1d sig_type=std_logic lab=aAp}
C {lab_pin.sym} 820 400 0 0 {name=lAp1g sig_type=std_logic lab=e2}
C {lab_pin.sym} 860 430 0 1 {name=lAp1s sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 400 0 1 {name=lAp1b sig_type=std_logic lab=vss}
T {sample: full swing into 570 fF, 0.6 ns at 0.8 V and ss_cold} 880 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MAp2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=lAp2d sig_type=std_logic lab=aAp}
C {lab_pin.sym} 1240 400 0 0 {name=lAp2g sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 430 0 1 {name=lAp2s sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 400 0 1 {name=lAp2b sig_type=std_logic lab=vss}
T {flip to the output in predict, full swing} 1300 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MAp3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=lAp3d sig_type=std_logic lab=aAp}
C {lab_pin.sym} 1660 400 0 0 {name=lAp3g sig_type=std_logic lab=o2}
C {lab_pin.sym} 1700 430 0 1 {name=lAp3s sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 400 0 1 {name=lAp3b sig_type=std_logic lab=vss}
T {flip in correct; sized so its RC stays under a tenth of the loop tau} 1720 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MAp4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=lAp4d sig_type=std_logic lab=yAp}
C {lab_pin.sym} 2080 400 0 0 {name=lAp4g sig_type=std_logic lab=e2a}
C {lab_pin.sym} 2120 430 0 1 {name=lAp4s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2120 400 0 1 {name=lAp4b sig_type=std_logic lab=vss}
T {bottom plate, opens first; vicm only, so 4 um is enough} 2140 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 400 0 0 {name=MAp5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 370 0 1 {name=lAp5d sig_type=std_logic lab=yAp}
C {lab_pin.sym} 2500 400 0 0 {name=lAp5g sig_type=std_logic lab=o2}
C {lab_pin.sym} 2540 430 0 1 {name=lAp5s sig_type=std_logic lab=ep}
C {lab_pin.sym} 2540 400 0 1 {name=lAp5b sig_type=std_logic lab=vss}
T {main plate to the error node in correct} 2560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 400 0 0 {name=MAp6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 370 0 1 {name=lAp6d sig_type=std_logic lab=zAp}
C {lab_pin.sym} 2920 400 0 0 {name=lAp6g sig_type=std_logic lab=e2a}
C {lab_pin.sym} 2960 430 0 1 {name=lAp6s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2960 400 0 1 {name=lAp6b sig_type=std_logic lab=vss}
T {predict plate to vicm, half the main switch} 2980 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 400 0 0 {name=MAp7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 370 0 1 {name=lAp7d sig_type=std_logic lab=zAp}
C {lab_pin.sym} 3340 400 0 0 {name=lAp7g sig_type=std_logic lab=o1}
C {lab_pin.sym} 3380 430 0 1 {name=lAp7s sig_type=std_logic lab=gp}
C {lab_pin.sym} 3380 400 0 1 {name=lAp7b sig_type=std_logic lab=vss}
T {predict plate to the predict bus} 3400 440 0 0 0.15 0.15 {}
T {set A, side n} 160 610 0 0 0.25 0.25 {}
C {zp_cap_adb_cs.sym} 200 700 0 0 {name=XCAn}
C {lab_pin.sym} 200 730 0 1 {name=lcAna lab=aAn}
C {lab_pin.sym} 200 670 0 1 {name=lcAnb lab=yAn}
T {as in set A, side p} 240 740 0 0 0.15 0.15 {}
C {zp_cap_adb_cp.sym} 480 700 0 0 {name=XPAn}
C {lab_pin.sym} 480 730 0 1 {name=lpAna lab=aAn}
C {lab_pin.sym} 480 670 0 1 {name=lpAnb lab=zAn}
T {as in set A, side p} 520 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=MAn1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=lAn1d sig_type=std_logic lab=aAn}
C {lab_pin.sym} 820 700 0 0 {name=lAn1g sig_type=std_logic lab=e2}
C {lab_pin.sym} 860 730 0 1 {name=lAn1s sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 700 0 1 {name=lAn1b sig_type=std_logic lab=vss}
T {as in set A, side p} 880 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 700 0 0 {name=MAn2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=lAn2d sig_type=std_logic lab=aAn}
C {lab_pin.sym} 1240 700 0 0 {name=lAn2g sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 730 0 1 {name=lAn2s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 700 0 1 {name=lAn2b sig_type=std_logic lab=vss}
T {as in set A, side p} 1300 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 700 0 0 {name=MAn3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=lAn3d sig_type=std_logic lab=aAn}
C {lab_pin.sym} 1660 700 0 0 {name=lAn3g sig_type=std_logic lab=o2}
C {lab_pin.sym} 1700 730 0 1 {name=lAn3s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 700 0 1 {name=lAn3b sig_type=std_logic lab=vss}
T {as in set A, side p} 1720 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MAn4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=lAn4d sig_type=std_logic lab=yAn}
C {lab_pin.sym} 2080 700 0 0 {name=lAn4g sig_type=std_logic lab=e2a}
C {lab_pin.sym} 2120 730 0 1 {name=lAn4s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2120 700 0 1 {name=lAn4b sig_type=std_logic lab=vss}
T {as in set A, side p} 2140 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 700 0 0 {name=MAn5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 670 0 1 {name=lAn5d sig_type=std_logic lab=yAn}
C {lab_pin.sym} 2500 700 0 0 {name=lAn5g sig_type=std_logic lab=o2}
C {lab_pin.sym} 2540 730 0 1 {name=lAn5s sig_type=std_logic lab=en}
C {lab_pin.sym} 2540 700 0 1 {name=lAn5b sig_type=std_logic lab=vss}
T {as in set A, side p} 2560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 700 0 0 {name=MAn6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 670 0 1 {name=lAn6d sig_type=std_logic lab=zAn}
C {lab_pin.sym} 2920 700 0 0 {name=lAn6g sig_type=std_logic lab=e2a}
C {lab_pin.sym} 2960 730 0 1 {name=lAn6s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2960 700 0 1 {name=lAn6b sig_type=std_logic lab=vss}
T {as in set A, side p} 2980 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 700 0 0 {name=MAn7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 670 0 1 {name=lAn7d sig_type=std_logic lab=zAn}
C {lab_pin.sym} 3340 700 0 0 {name=lAn7g sig_type=std_logic lab=o1}
C {lab_pin.sym} 3380 730 0 1 {name=lAn7s sig_type=std_logic lab=gn}
C {lab_pin.sym} 3380 700 0 1 {name=lAn7b sig_type=std_logic lab=vss}
T {as in set A, side p} 3400 740 0 0 0.15 0.15 {}
T {set B, side p} 160 910 0 0 0.25 0.25 {}
C {zp_cap_adb_cs.sym} 200 1000 0 0 {name=XCBp}
C {lab_pin.sym} 200 1030 0 1 {name=lcBpa lab=aBp}
C {lab_pin.sym} 200 970 0 1 {name=lcBpb lab=yBp}
T {as in set A, side p} 240 1040 0 0 0.15 0.15 {}
C {zp_cap_adb_cp.sym} 480 1000 0 0 {name=XPBp}
C {lab_pin.sym} 480 1030 0 1 {name=lpBpa lab=aBp}
C {lab_pin.sym} 480 970 0 1 {name=lpBpb lab=zBp}
T {as in set A, side p} 520 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MBp1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=lBp1d sig_type=std_logic lab=aBp}
C {lab_pin.sym} 820 1000 0 0 {name=lBp1g sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 1030 0 1 {name=lBp1s sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 1000 0 1 {name=lBp1b sig_type=std_logic lab=vss}
T {as in set A, side p} 880 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=MBp2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=lBp2d sig_type=std_logic lab=aBp}
C {lab_pin.sym} 1240 1000 0 0 {name=lBp2g sig_type=std_logic lab=e1}
C {lab_pin.sym} 1280 1030 0 1 {name=lBp2s sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 1000 0 1 {name=lBp2b sig_type=std_logic lab=vss}
T {as in set A, side p} 1300 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MBp3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=lBp3d sig_type=std_logic lab=aBp}
C {lab_pin.sym} 1660 1000 0 0 {name=lBp3g sig_type=std_logic lab=e2}
C {lab_pin.sym} 1700 1030 0 1 {name=lBp3s sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1000 0 1 {name=lBp3b sig_type=std_logic lab=vss}
T {as in set A, side p} 1720 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MBp4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=lBp4d sig_type=std_logic lab=yBp}
C {lab_pin.sym} 2080 1000 0 0 {name=lBp4g sig_type=std_logic lab=o2a}
C {lab_pin.sym} 2120 1030 0 1 {name=lBp4s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2120 1000 0 1 {name=lBp4b sig_type=std_logic lab=vss}
T {as in set A, side p} 2140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1000 0 0 {name=MBp5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 970 0 1 {name=lBp5d sig_type=std_logic lab=yBp}
C {lab_pin.sym} 2500 1000 0 0 {name=lBp5g sig_type=std_logic lab=e2}
C {lab_pin.sym} 2540 1030 0 1 {name=lBp5s sig_type=std_logic lab=ep}
C {lab_pin.sym} 2540 1000 0 1 {name=lBp5b sig_type=std_logic lab=vss}
T {as in set A, side p} 2560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1000 0 0 {name=MBp6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 970 0 1 {name=lBp6d sig_type=std_logic lab=zBp}
C {lab_pin.sym} 2920 1000 0 0 {name=lBp6g sig_type=std_logic lab=o2a}
C {lab_pin.sym} 2960 1030 0 1 {name=lBp6s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2960 1000 0 1 {name=lBp6b sig_type=std_logic lab=vss}
T {as in set A, side p} 2980 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1000 0 0 {name=MBp7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 970 0 1 {name=lBp7d sig_type=std_logic lab=zBp}
C {lab_pin.sym} 3340 1000 0 0 {name=lBp7g sig_type=std_logic lab=e1}
C {lab_pin.sym} 3380 1030 0 1 {name=lBp7s sig_type=std_logic lab=gp}
C {lab_pin.sym} 3380 1000 0 1 {name=lBp7b sig_type=std_logic lab=vss}
T {as in set A, side p} 3400 1040 0 0 0.15 0.15 {}
T {set B, side n} 160 1210 0 0 0.25 0.25 {}
C {zp_cap_adb_cs.sym} 200 1300 0 0 {name=XCBn}
C {lab_pin.sym} 200 1330 0 1 {name=lcBna lab=aBn}
C {lab_pin.sym} 200 1270 0 1 {name=lcBnb lab=yBn}
T {as in set A, side p} 240 1340 0 0 0.15 0.15 {}
C {zp_cap_adb_cp.sym} 480 1300 0 0 {name=XPBn}
C {lab_pin.sym} 480 1330 0 1 {name=lpBna lab=aBn}
C {lab_pin.sym} 480 1270 0 1 {name=lpBnb lab=zBn}
T {as in set A, side p} 520 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MBn1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=lBn1d sig_type=std_logic lab=aBn}
C {lab_pin.sym} 820 1300 0 0 {name=lBn1g sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 1330 0 1 {name=lBn1s sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 1300 0 1 {name=lBn1b sig_type=std_logic lab=vss}
T {as in set A, side p} 880 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MBn2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=lBn2d sig_type=std_logic lab=aBn}
C {lab_pin.sym} 1240 1300 0 0 {name=lBn2g sig_type=std_logic lab=e1}
C {lab_pin.sym} 1280 1330 0 1 {name=lBn2s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 1300 0 1 {name=lBn2b sig_type=std_logic lab=vss}
T {as in set A, side p} 1300 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MBn3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=lBn3d sig_type=std_logic lab=aBn}
C {lab_pin.sym} 1660 1300 0 0 {name=lBn3g sig_type=std_logic lab=e2}
C {lab_pin.sym} 1700 1330 0 1 {name=lBn3s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 1300 0 1 {name=lBn3b sig_type=std_logic lab=vss}
T {as in set A, side p} 1720 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MBn4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=lBn4d sig_type=std_logic lab=yBn}
C {lab_pin.sym} 2080 1300 0 0 {name=lBn4g sig_type=std_logic lab=o2a}
C {lab_pin.sym} 2120 1330 0 1 {name=lBn4s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2120 1300 0 1 {name=lBn4b sig_type=std_logic lab=vss}
T {as in set A, side p} 2140 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1300 0 0 {name=MBn5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1270 0 1 {name=lBn5d sig_type=std_logic lab=yBn}
C {lab_pin.sym} 2500 1300 0 0 {name=lBn5g sig_type=std_logic lab=e2}
C {lab_pin.sym} 2540 1330 0 1 {name=lBn5s sig_type=std_logic lab=en}
C {lab_pin.sym} 2540 1300 0 1 {name=lBn5b sig_type=std_logic lab=vss}
T {as in set A, side p} 2560 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1300 0 0 {name=MBn6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1270 0 1 {name=lBn6d sig_type=std_logic lab=zBn}
C {lab_pin.sym} 2920 1300 0 0 {name=lBn6g sig_type=std_logic lab=o2a}
C {lab_pin.sym} 2960 1330 0 1 {name=lBn6s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2960 1300 0 1 {name=lBn6b sig_type=std_logic lab=vss}
T {as in set A, side p} 2980 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1300 0 0 {name=MBn7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1270 0 1 {name=lBn7d sig_type=std_logic lab=zBn}
C {lab_pin.sym} 3340 1300 0 0 {name=lBn7g sig_type=std_logic lab=e1}
C {lab_pin.sym} 3380 1330 0 1 {name=lBn7s sig_type=std_logic lab=gn}
C {lab_pin.sym} 3380 1300 0 1 {name=lBn7b sig_type=std_logic lab=vss}
T {as in set A, side p} 3400 1340 0 0 0.15 0.15 {}
T {as in set A, side p} 160 1510 0 0 0.25 0.25 {}
C {zp_cap_adb_ce.sym} 200 1600 0 0 {name=XEp}
C {lab_pin.sym} 200 1630 0 1 {name=lEpa lab=ep}
C {lab_pin.sym} 200 1570 0 1 {name=lEpb lab=vgp}
T {as in set A, side p} 240 1640 0 0 0.15 0.15 {}
C {zp_cap_adb_ce.sym} 480 1600 0 0 {name=XEn}
C {lab_pin.sym} 480 1630 0 1 {name=lEna lab=en}
C {lab_pin.sym} 480 1570 0 1 {name=lEnb lab=vgn}
T {as in set A, side p} 520 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=lE1d sig_type=std_logic lab=ep}
C {lab_pin.sym} 820 1600 0 0 {name=lE1g sig_type=std_logic lab=p1a}
C {lab_pin.sym} 860 1630 0 1 {name=lE1s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 860 1600 0 1 {name=lE1b sig_type=std_logic lab=vss}
T {as in set A, side p} 880 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=ME2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=lE2d sig_type=std_logic lab=en}
C {lab_pin.sym} 1240 1600 0 0 {name=lE2g sig_type=std_logic lab=p1a}
C {lab_pin.sym} 1280 1630 0 1 {name=lE2s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1280 1600 0 1 {name=lE2b sig_type=std_logic lab=vss}
T {as in set A, side p} 1300 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1600 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=lR1d sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1660 1600 0 0 {name=lR1g sig_type=std_logic lab=rst}
C {lab_pin.sym} 1700 1630 0 1 {name=lR1s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 1700 1600 0 1 {name=lR1b sig_type=std_logic lab=vss}
T {as in set A, side p} 1720 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MR2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=lR2d sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2080 1600 0 0 {name=lR2g sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2120 1570 0 1 {name=lR2s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2120 1600 0 1 {name=lR2b sig_type=std_logic lab=vdd}
T {as in set A, side p} 2140 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1600 0 0 {name=MR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1570 0 1 {name=lR3d sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2500 1600 0 0 {name=lR3g sig_type=std_logic lab=rst}
C {lab_pin.sym} 2540 1630 0 1 {name=lR3s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2540 1600 0 1 {name=lR3b sig_type=std_logic lab=vss}
T {as in set A, side p} 2560 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1600 0 0 {name=MR4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1630 0 1 {name=lR4d sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2920 1600 0 0 {name=lR4g sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2960 1570 0 1 {name=lR4s sig_type=std_logic lab=vicm}
C {lab_pin.sym} 2960 1600 0 1 {name=lR4b sig_type=std_logic lab=vdd}
T {as in set A, side p} 2980 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1600 0 0 {name=MR5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1570 0 1 {name=lR5d sig_type=std_logic lab=outp}
C {lab_pin.sym} 3340 1600 0 0 {name=lR5g sig_type=std_logic lab=rst}
C {lab_pin.sym} 3380 1630 0 1 {name=lR5s sig_type=std_logic lab=outn}
C {lab_pin.sym} 3380 1600 0 1 {name=lR5b sig_type=std_logic lab=vss}
T {as in set A, side p} 3400 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1600 0 0 {name=MR6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1630 0 1 {name=lR6d sig_type=std_logic lab=outp}
C {lab_pin.sym} 3760 1600 0 0 {name=lR6g sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 3800 1570 0 1 {name=lR6s sig_type=std_logic lab=outn}
C {lab_pin.sym} 3800 1600 0 1 {name=lR6b sig_type=std_logic lab=vdd}
T {as in set A, side p} 3820 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1600 0 0 {name=MG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 1 {name=lG1d sig_type=std_logic lab=gp}
C {lab_pin.sym} 4180 1600 0 0 {name=lG1g sig_type=std_logic lab=p1a}
C {lab_pin.sym} 4220 1630 0 1 {name=lG1s sig_type=std_logic lab=vgp}
C {lab_pin.sym} 4220 1600 0 1 {name=lG1b sig_type=std_logic lab=vss}
T {predict bus to the opamp input on the advanced edge: it opens with C_e, before the predict top plate injects} 4240 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 1600 0 0 {name=MG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 1570 0 1 {name=lG2d sig_type=std_logic lab=gn}
C {lab_pin.sym} 4600 1600 0 0 {name=lG2g sig_type=std_logic lab=p1a}
C {lab_pin.sym} 4640 1630 0 1 {name=lG2s sig_type=std_logic lab=vgn}
C {lab_pin.sym} 4640 1600 0 1 {name=lG2b sig_type=std_logic lab=vss}
T {as MG1} 4660 1640 0 0 0.15 0.15 {}
C {zp_ota.sym} 400 1900 0 0 {name=x1 k=\{k\}}
C {lab_pin.sym} 300 1850 0 0 {name=lo1 lab=vdd}
C {lab_pin.sym} 300 1870 0 0 {name=lo2 lab=vss}
C {lab_pin.sym} 300 1890 0 0 {name=lo3 lab=vgn}
C {lab_pin.sym} 300 1910 0 0 {name=lo4 lab=vgp}
C {lab_pin.sym} 300 1930 0 0 {name=lo5 lab=outp}
C {lab_pin.sym} 300 1950 0 0 {name=lo6 lab=outn}
C {lab_pin.sym} 500 1850 0 1 {name=lo7 lab=vocm}
C {lab_pin.sym} 500 1870 0 1 {name=lo8 lab=vbn}
C {lab_pin.sym} 500 1890 0 1 {name=lo9 lab=vbc}
C {lab_pin.sym} 500 1910 0 1 {name=lo10 lab=vbp}
C {lab_pin.sym} 500 1930 0 1 {name=lo11 lab=p1}
C {lab_pin.sym} 500 1950 0 1 {name=lo12 lab=p2}
C {lab_pin.sym} 500 1970 0 1 {name=lo13 lab=p1a}
T {as in set A, side p} 560 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1900 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 1870 0 1 {name=lW1a lab=outp}
C {lab_pin.sym} 1260 1930 0 1 {name=lW1b lab=vss}
T {as in set A, side p} 1300 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1900 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1680 1870 0 1 {name=lW2a lab=outn}
C {lab_pin.sym} 1680 1930 0 1 {name=lW2b lab=vss}
T {as in set A, side p} 1720 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1900 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 1870 0 1 {name=lW3a lab=vgp}
C {lab_pin.sym} 2100 1930 0 1 {name=lW3b lab=vss}
T {as in set A, side p} 2140 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1900 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2520 1870 0 1 {name=lW4a lab=vgn}
C {lab_pin.sym} 2520 1930 0 1 {name=lW4b lab=vss}
T {as in set A, side p} 2560 1940 0 0 0.15 0.15 {}
