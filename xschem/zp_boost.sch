v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p_in lab=in}
C {opin.sym} -600 -340 0 0 {name=p_out lab=out}
C {ipin.sym} -600 -320 0 0 {name=p_vicm lab=vicm}
T {============================================================
zp_boost.sch  --  bootstrapped drive of one phase line
============================================================} -600 -600 0 0 0.4 0.4 {}
T {k = load / 100 fF. Out is pre-driven to vdd, then Cb (precharged to vicm) lifts it to about vdd + 0.8 vicm.} -600 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input stage, fixed load on the clock generator} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {input stage} 60 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2 l=0.13u w='max(1u,1u*k)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=n2}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {taper towards the k-scaled drivers} 60 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2 l=0.13u w='max(0.5u,0.5u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=n2}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {taper} 60 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP3 l=0.13u w='max(0.5u,2u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l17 lab=inb}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 20 770 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {drives MEN and MPD gates (8 um*k)} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN3 l=0.13u w='max(0.3u,1u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=inb}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {drives MEN and MPD gates} 60 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l25 lab=d1}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 1170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdd}
T {long L: pre-drive time before the kick} 60 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=d1}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vss}
T {long L delay} 60 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP5 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l33 lab=d2}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 20 1570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=vdd}
T {long L delay, in phase with in} 60 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN5 l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=d2}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=vss}
T {long L delay} 60 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP9 l=0.13u w='max(0.5u,0.25u*k)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l41 lab=d3}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 20 1970 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=vdd}
T {sharpens the slow delayed edge} 60 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN9 l=0.13u w='max(0.3u,0.12u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=d3}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=vss}
T {sharpens the delayed edge} 60 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP10 l=0.13u w='max(0.5u,1.5u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l49 lab=d4}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=d3}
C {lab_pin.sym} 420 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l52 lab=vdd}
T {drives both NAND gates, k-scaled} 460 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN10 l=0.13u w='max(0.3u,0.75u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l53 lab=d4}
C {lab_pin.sym} 380 200 0 0 {name=l54 lab=d3}
C {lab_pin.sym} 420 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l56 lab=vss}
T {drives both NAND gates} 460 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPG1 l=0.13u w='max(0.5u,1u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l57 lab=g}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=n2}
C {lab_pin.sym} 420 370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l60 lab=vdd}
T {NAND: pass gate off two stages after in falls} 460 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPG2 l=0.13u w='max(0.5u,1u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l61 lab=g}
C {lab_pin.sym} 380 600 0 0 {name=l62 lab=d4}
C {lab_pin.sym} 420 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l64 lab=vdd}
T {NAND} 460 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNG1 l=0.13u w='max(0.3u,0.5u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=g}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=d4}
C {lab_pin.sym} 420 830 0 1 {name=l67 lab=gm}
C {lab_pin.sym} 420 800 0 1 {name=l68 lab=vss}
T {keeper: holds g at vicm through long windows} 460 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNG2 l=0.13u w='max(0.3u,0.5u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l69 lab=gm}
C {lab_pin.sym} 380 1000 0 0 {name=l70 lab=n2}
C {lab_pin.sym} 420 1030 0 1 {name=l71 lab=vicm}
C {lab_pin.sym} 420 1000 0 1 {name=l72 lab=vss}
T {NAND stack} 460 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MGC l=0.13u w='max(0.5u,2u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l74 lab=bwb}
C {lab_pin.sym} 420 1170 0 1 {name=l75 lab=g}
C {lab_pin.sym} 420 1200 0 1 {name=l76 lab=vdd}
T {fast pull-down of g that stops near |Vtp|, at every corner} 460 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPW1 l=0.13u w='max(0.5u,1u*k)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 1 {name=l77 lab=bwb}
C {lab_pin.sym} 380 1400 0 0 {name=l78 lab=n2}
C {lab_pin.sym} 420 1370 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 420 1400 0 1 {name=l80 lab=vdd}
T {full-swing copy of g for u and the kick} 460 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPW2 l=0.13u w='max(0.5u,1u*k)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l81 lab=bwb}
C {lab_pin.sym} 380 1600 0 0 {name=l82 lab=d4}
C {lab_pin.sym} 420 1570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 420 1600 0 1 {name=l84 lab=vdd}
T {full-swing NAND} 460 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNW1 l=0.13u w='max(0.5u,1u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l85 lab=bwb}
C {lab_pin.sym} 380 1800 0 0 {name=l86 lab=d4}
C {lab_pin.sym} 420 1830 0 1 {name=l87 lab=bwm}
C {lab_pin.sym} 420 1800 0 1 {name=l88 lab=vss}
T {full-swing NAND} 460 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MNW2 l=0.13u w='max(0.5u,1u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l89 lab=bwm}
C {lab_pin.sym} 380 2000 0 0 {name=l90 lab=n2}
C {lab_pin.sym} 420 2030 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 420 2000 0 1 {name=l92 lab=vss}
T {full-swing NAND} 460 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=MP6 l=0.13u w='max(0.5u,0.5u*k)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2230 0 1 {name=l93 lab=k1}
C {lab_pin.sym} 380 2200 0 0 {name=l94 lab=bwb}
C {lab_pin.sym} 420 2170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 420 2200 0 1 {name=l96 lab=vdd}
T {kick buffer} 460 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN6 l=0.13u w='max(0.3u,0.25u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l97 lab=k1}
C {lab_pin.sym} 780 0 0 0 {name=l98 lab=bwb}
C {lab_pin.sym} 820 30 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l100 lab=vss}
T {kick buffer} 860 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP8 l=0.13u w='max(0.5u,1u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l101 lab=n5}
C {lab_pin.sym} 780 200 0 0 {name=l102 lab=k1}
C {lab_pin.sym} 820 170 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l104 lab=vdd}
T {drives kick inverter and Cs bottom} 860 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN8 l=0.13u w='max(0.3u,0.5u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l105 lab=n5}
C {lab_pin.sym} 780 400 0 0 {name=l106 lab=k1}
C {lab_pin.sym} 820 430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l108 lab=vss}
T {drives kick inverter and Cs bottom} 860 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPB l=0.13u w='max(0.15u,2u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l109 lab=bot}
C {lab_pin.sym} 780 600 0 0 {name=l110 lab=n5}
C {lab_pin.sym} 820 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l112 lab=vdd}
T {kick: lifts Cb bottom while it feeds 0.4 V*Cl to out} 860 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNB l=0.13u w='max(0.15u,1.5u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l113 lab=bot}
C {lab_pin.sym} 780 800 0 0 {name=l114 lab=n5}
C {lab_pin.sym} 820 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l116 lab=vss}
T {Cb bottom low} 860 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CB0 model=cap_cmim w='sqrt(80*k)*1u' l='sqrt(80*k)*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l117 lab=x}
C {lab_pin.sym} 800 1030 0 0 {name=l118 lab=bot}
T {Cb = 4 x 120 fF*k, about 3.6x (load + own): lifts out by 0.8 vicm, below 0.5 V at vicm 0.62 V} 840 980 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CB1 model=cap_cmim w='sqrt(80*k)*1u' l='sqrt(80*k)*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l119 lab=x}
C {lab_pin.sym} 800 1230 0 0 {name=l120 lab=bot}
T {Cb = 4 x 120 fF*k, about 3.6x (load + own): lifts out by 0.8 vicm, below 0.5 V at vicm 0.62 V} 840 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=CB2 model=cap_cmim w='sqrt(80*k)*1u' l='sqrt(80*k)*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l121 lab=x}
C {lab_pin.sym} 800 1430 0 0 {name=l122 lab=bot}
T {Cb = 4 x 120 fF*k, about 3.6x (load + own): lifts out by 0.8 vicm, below 0.5 V at vicm 0.62 V} 840 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CB3 model=cap_cmim w='sqrt(80*k)*1u' l='sqrt(80*k)*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l123 lab=x}
C {lab_pin.sym} 800 1630 0 0 {name=l124 lab=bot}
T {Cb = 4 x 120 fF*k, about 3.6x (load + own): lifts out by 0.8 vicm, below 0.5 V at vicm 0.62 V} 840 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CS model=cap_cmim w='sqrt(12*k)*1u' l='sqrt(12*k)*1u' m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l125 lab=y}
C {lab_pin.sym} 800 1830 0 0 {name=l126 lab=n5}
T {Cs 18 fF*k lifts the precharge gate} 840 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MPX l=0.13u w='max(0.3u,1u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l127 lab=x}
C {lab_pin.sym} 780 2000 0 0 {name=l128 lab=y}
C {lab_pin.sym} 820 2030 0 1 {name=l129 lab=vicm}
C {lab_pin.sym} 820 2000 0 1 {name=l130 lab=vss}
T {recharges Cb within one 8 ns slot, gate at vdd + vicm} 860 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=MPY l=0.13u w='max(0.15u,0.2u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l131 lab=y}
C {lab_pin.sym} 780 2200 0 0 {name=l132 lab=x}
C {lab_pin.sym} 820 2230 0 1 {name=l133 lab=vicm}
C {lab_pin.sym} 820 2200 0 1 {name=l134 lab=vss}
T {recharges Cs while x is high} 860 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPASS l=0.13u w='max(0.15u,2.5u*k)' ng='max(1,floor(2*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l135 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l136 lab=g}
C {lab_pin.sym} 1220 -30 0 1 {name=l137 lab=x}
C {lab_pin.sym} 1220 0 0 1 {name=l138 lab=x}
T {x to out, carries only the boost charge} 1260 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MUX l=0.13u w='max(0.5u,4u*k)' ng='max(1,floor(2*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l139 lab=u}
C {lab_pin.sym} 1180 200 0 0 {name=l140 lab=g}
C {lab_pin.sym} 1220 170 0 1 {name=l141 lab=x}
C {lab_pin.sym} 1220 200 0 1 {name=l142 lab=x}
T {takes MUP gate to x ahead of out, X - u below vdd} 1260 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MEN l=0.13u w='max(0.15u,6u*k)' ng='max(1,floor(3*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l143 lab=nup}
C {lab_pin.sym} 1180 400 0 0 {name=l144 lab=inb}
C {lab_pin.sym} 1220 370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l146 lab=vdd}
T {series enable: pre-drive of 100 fF*k in 0.2 ns} 1260 380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MUP l=0.13u w='max(0.15u,6u*k)' ng='max(1,floor(3*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l147 lab=out}
C {lab_pin.sym} 1180 600 0 0 {name=l148 lab=u}
C {lab_pin.sym} 1220 570 0 1 {name=l149 lab=nup}
C {lab_pin.sym} 1220 600 0 1 {name=l150 lab=wl}
T {pre-drive, gate at x blocks out > vdd} 1260 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MWS1 l=0.13u w='max(0.5u,1.5u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l151 lab=wl}
C {lab_pin.sym} 1180 800 0 0 {name=l152 lab=out}
C {lab_pin.sym} 1220 770 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l154 lab=wl}
T {well of MUP back to vdd as fast as out falls} 1260 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MWS2 l=0.13u w='max(0.3u,0.4u*k)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l155 lab=wl}
C {lab_pin.sym} 1180 1000 0 0 {name=l156 lab=g}
C {lab_pin.sym} 1220 970 0 1 {name=l157 lab=out}
C {lab_pin.sym} 1220 1000 0 1 {name=l158 lab=wl}
T {well of MUP follows out while boosted} 1260 980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MUC l=0.13u w='max(0.5u,1.5u*k)' ng='max(1,floor(1*k))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l159 lab=um}
C {lab_pin.sym} 1180 1200 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l161 lab=u}
C {lab_pin.sym} 1220 1200 0 1 {name=l162 lab=vss}
T {cascode 3x MUD, u reaches vdd + 0.5 V} 1260 1180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MUD l=0.13u w='max(0.3u,0.5u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l164 lab=n5}
C {lab_pin.sym} 1220 1430 0 1 {name=l165 lab=um}
C {lab_pin.sym} 1220 1400 0 1 {name=l166 lab=vss}
T {u low while Cb bottom is low, so u falls with x} 1260 1380 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MUCB l=0.13u w='max(0.2u,0.2u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l167 lab=um}
C {lab_pin.sym} 1180 1600 0 0 {name=l168 lab=k1}
C {lab_pin.sym} 1220 1630 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1220 1600 0 1 {name=l170 lab=vss}
T {holds um near vdd - Vth in the window} 1260 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPB2 l=0.13u w='max(0.5u,0.5u*k)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l171 lab=b2}
C {lab_pin.sym} 1180 1800 0 0 {name=l172 lab=n5}
C {lab_pin.sym} 1220 1770 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l174 lab=vdd}
T {copy of the Cb bottom phase for MUV} 1260 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNB2 l=0.13u w='max(0.3u,0.25u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l175 lab=b2}
C {lab_pin.sym} 1180 2000 0 0 {name=l176 lab=n5}
C {lab_pin.sym} 1220 2030 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1220 2000 0 1 {name=l178 lab=vss}
T {copy of the Cb bottom phase} 1260 1980 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MUV l=0.13u w='max(0.3u,1u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l179 lab=u}
C {lab_pin.sym} 1180 2200 0 0 {name=l180 lab=b2}
C {lab_pin.sym} 1220 2230 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1220 2200 0 1 {name=l182 lab=vss}
T {lifts u to vdd - Vth with the kick, gate high until u falls} 1260 2180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MPC l=0.13u w='max(0.15u,6u*k)' ng='max(1,floor(3*k))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l183 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l185 lab=pdm}
C {lab_pin.sym} 1620 0 0 1 {name=l186 lab=vss}
T {cascode 3x MPD: pdm stays up while out falls, so Vds < vdd} 1660 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MPD l=0.13u w='max(0.15u,2u*k)' ng='max(1,floor(2*k))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l187 lab=pdm}
C {lab_pin.sym} 1580 200 0 0 {name=l188 lab=inb}
C {lab_pin.sym} 1620 230 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l190 lab=vss}
T {pull-down, fall of 100 fF*k in 0.15 ns} 1660 180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MPCB l=0.13u w='max(0.3u,0.3u*k)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l191 lab=pdm}
C {lab_pin.sym} 1580 400 0 0 {name=l192 lab=n2}
C {lab_pin.sym} 1620 430 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l194 lab=vss}
T {holds pdm near vdd - Vth while out is high} 1660 380 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=CWX model=cparasitic C='2f+1f*k' spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l195 lab=x}
C {lab_pin.sym} 1600 630 0 0 {name=l196 lab=vss}
T {estimated top-plate wire} 1640 580 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=CWB model=cparasitic C='2f+25f*k' spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l197 lab=bot}
C {lab_pin.sym} 1600 830 0 0 {name=l198 lab=vss}
T {Cb bottom plate to substrate and wire, about 6%} 1640 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=CWO model=cparasitic C='2f+1f*k' spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l199 lab=out}
C {lab_pin.sym} 1600 1030 0 0 {name=l200 lab=vss}
T {estimated wire inside the cell} 1640 980 0 0 0.18 0.18 {}
