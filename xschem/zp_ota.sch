v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -200 -300 0 0 0.3 0.3 {}
T {zp_ota.sch  telescopic opamp with split-tail SC CMFB} -200 -280 0 0 0.3 0.3 {}
T {============================================================} -200 -260 0 0 0.3 0.3 {}
T {k counts 125 uA of tail current; densities follow the bias contract} -200 -230 0 0 0.2 0.2 {}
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
C {ipin.sym} -200 40 0 0 {name=p12 lab=ph1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=\{16u*k\} ng=\{2*k\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1d sig_type=std_logic lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l1g sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l1s sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l1b sig_type=std_logic lab=vss}
T {input: shortest L at 4 uA/um keeps the gate near 5 fF per k against C_e} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 l=0.13u w=\{16u*k\} ng=\{2*k\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l2d sig_type=std_logic lab=x2}
C {lab_pin.sym} 600 0 0 0 {name=l2g sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 30 0 1 {name=l2s sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 0 0 1 {name=l2b sig_type=std_logic lab=vss}
T {input, equal to M1} 660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.5u w=\{32u*k\} ng=\{4*k\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l3d sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l3g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1060 30 0 1 {name=l3s sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 0 0 1 {name=l3b sig_type=std_logic lab=vss}
T {cascode: 2 uA/um, L 0.5 for gm ro near 20 with 0.15 V of Vds left} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M4 l=0.5u w=\{32u*k\} ng=\{4*k\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l4d sig_type=std_logic lab=outp}
C {lab_pin.sym} 1440 0 0 0 {name=l4g sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1480 30 0 1 {name=l4s sig_type=std_logic lab=x2}
C {lab_pin.sym} 1480 0 0 1 {name=l4b sig_type=std_logic lab=vss}
T {cascode, equal to M3} 1500 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M5 l=2u w=\{90u*k\} ng=\{9*k\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l5d sig_type=std_logic lab=outn}
C {lab_pin.sym} 1860 0 0 0 {name=l5g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1900 -30 0 1 {name=l5s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l5b sig_type=std_logic lab=vdd}
T {load: L 2 at 0.7 uA/um, Vdsat near 0.2 V so the top of the swing holds at 1.08 V} 1920 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M6 l=2u w=\{90u*k\} ng=\{9*k\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l6d sig_type=std_logic lab=outp}
C {lab_pin.sym} 2280 0 0 0 {name=l6g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2320 -30 0 1 {name=l6s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l6b sig_type=std_logic lab=vdd}
T {load, equal to M5} 2340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M7 l=0.5u w=\{100u*k\} ng=\{10*k\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l7d sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 260 0 0 {name=l7g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 290 0 1 {name=l7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l7b sig_type=std_logic lab=vss}
T {fixed tail part, five sixths of the tail at 1 uA/um: saturated at 0.1 V} 240 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M8 l=0.5u w=\{20u*k\} ng=\{2*k\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l8d sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 260 0 0 {name=l8g sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 640 290 0 1 {name=l8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l8b sig_type=std_logic lab=vss}
T {CMFB tail sixth: the replica bias balances it at vbn, so its range need not be wide} 660 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l9d sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 260 0 0 {name=l9g sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 1060 290 0 1 {name=l9s sig_type=std_logic lab=vocm}
C {lab_pin.sym} 1060 260 0 1 {name=l9b sig_type=std_logic lab=vss}
T {refresh to vocm on the boosted phase 1 line: a vdd gate is off at ss_cold} 1080 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l10d sig_type=std_logic lab=bp}
C {lab_pin.sym} 1440 260 0 0 {name=l10g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1480 290 0 1 {name=l10s sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 260 0 1 {name=l10b sig_type=std_logic lab=vss}
T {refresh to vbn, near vss, so plain NMOS} 1500 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l11d sig_type=std_logic lab=sp}
C {lab_pin.sym} 1860 260 0 0 {name=l11g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1900 290 0 1 {name=l11s sig_type=std_logic lab=outp}
C {lab_pin.sym} 1900 260 0 1 {name=l11b sig_type=std_logic lab=vss}
T {to the output on p2, lower half of the swing} 1920 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l12d sig_type=std_logic lab=sp}
C {lab_pin.sym} 2280 260 0 0 {name=l12g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2320 230 0 1 {name=l12s sig_type=std_logic lab=outp}
C {lab_pin.sym} 2320 260 0 1 {name=l12b sig_type=std_logic lab=vdd}
T {upper half of the swing; on while p1 is low, and M9 is off in the gaps} 2340 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l13d sig_type=std_logic lab=bp}
C {lab_pin.sym} 180 520 0 0 {name=l13g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 220 550 0 1 {name=l13s sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 220 520 0 1 {name=l13b sig_type=std_logic lab=vss}
T {to the CMFB gate, near vss} 240 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l14d sig_type=std_logic lab=sn}
C {lab_pin.sym} 600 520 0 0 {name=l14g sig_type=std_logic lab=ph1b}
C {lab_pin.sym} 640 550 0 1 {name=l14s sig_type=std_logic lab=vocm}
C {lab_pin.sym} 640 520 0 1 {name=l14b sig_type=std_logic lab=vss}
T {as M9} 660 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l15d sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 520 0 0 {name=l15g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1060 550 0 1 {name=l15s sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 520 0 1 {name=l15b sig_type=std_logic lab=vss}
T {as M10} 1080 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l16d sig_type=std_logic lab=sn}
C {lab_pin.sym} 1440 520 0 0 {name=l16g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1480 550 0 1 {name=l16s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 520 0 1 {name=l16b sig_type=std_logic lab=vss}
T {as M11} 1500 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 550 0 1 {name=l17d sig_type=std_logic lab=sn}
C {lab_pin.sym} 1860 520 0 0 {name=l17g sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1900 490 0 1 {name=l17s sig_type=std_logic lab=outn}
C {lab_pin.sym} 1900 520 0 1 {name=l17b sig_type=std_logic lab=vdd}
T {as M12} 1920 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l18d sig_type=std_logic lab=bn}
C {lab_pin.sym} 2280 520 0 0 {name=l18g sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2320 550 0 1 {name=l18s sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2320 520 0 1 {name=l18b sig_type=std_logic lab=vss}
T {as M13} 2340 560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=C1 model=cap_cmim w=\{5.8u*sqrt(k)\} l=\{5.8u*sqrt(k)\} m=1 spiceprefix=X}
C {lab_pin.sym} 200 750 0 1 {name=l19a sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 810 0 1 {name=l19b sig_type=std_logic lab=cmfb}
T {sense cap, about 50 fF per k, near the M8 gate, so most of a CM step reaches M8} 240 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 780 0 0 {name=C2 model=cap_cmim w=\{5.8u*sqrt(k)\} l=\{5.8u*sqrt(k)\} m=1 spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l20a sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 810 0 1 {name=l20b sig_type=std_logic lab=cmfb}
T {sense cap, equal to C1} 660 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=C3 model=cap_cmim w=\{2.9u*sqrt(k)\} l=\{2.9u*sqrt(k)\} m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l21a sig_type=std_logic lab=sp}
C {lab_pin.sym} 1040 810 0 1 {name=l21b sig_type=std_logic lab=bp}
T {refresh cap a quarter of the sense cap: it loads the output in every correct slot} 1080 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 780 0 0 {name=C4 model=cap_cmim w=\{2.9u*sqrt(k)\} l=\{2.9u*sqrt(k)\} m=1 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l22a sig_type=std_logic lab=sn}
C {lab_pin.sym} 1460 810 0 1 {name=l22b sig_type=std_logic lab=bn}
T {refresh cap, equal to C3} 1500 820 0 0 0.15 0.15 {}
