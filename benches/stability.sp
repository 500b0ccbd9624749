* zanli-polyphase stability testbench: loop gain of every opamp in its predict and correct states
* ==============================================================================
* stability.sp  Tian loop gain, common-mode loops, opamp gain and window
* ==============================================================================
* Each loop copies its stage's switches and capacitors in one state, with the
* switches on a DC gate at the lowest boosted line level, and breaks the loop at
* the opamp output with a series voltage source and a shunt current source
* (Tian's two injections). The line level comes from a transient of zp_lines,
* fed by this bench's zp_bias as zp_core feeds it, on the lines' gate loads.
* Bench-only 1 Gohm resistors give the floating summing nodes a DC path; they
* are open above a few kHz. The bias lines are held by 1 uF, so the loops share
* one zp_bias without coupling through it.
*
* The opamps are copies whose CMFB node is brought out, split into the sense
* node and the tail-half gate. A bench-only servo through 10 Gohm gives that
* node the DC level that the switched CMFB keeps in steady state, and the
* common-mode loops break between the two halves of the split.
.param vdd=1.2
.include ../spice/zp_core.spice
* von is replaced by the least line level of the transient before the loops are solved
.param von=1.54
.param tlines=0.1u trec=0.7u tstop=1u
.csparam tlines={tlines} trec={trec} tstop={tstop}
.param unit=38.3f
.param ivinj=1
.param iiinj=0

* ------------------------------------------------------------------------------
* Supplies, bias and switch gates
* ------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vss    vss 0 0
vpd    pd 0 0
xbias  vdd vss pd vbn vbc vbp vocm vicm bias_ok zp_bias
cdbn   vbn 0 1u
cdbc   vbc 0 1u
cdbp   vbp vdd 1u
cdcm   vocm 0 1u
cdic   vicm 0 1u
von    on 0 {von}
vhi    hi 0 {vdd}
vlo    lo 0 0

* ------------------------------------------------------------------------------
* Line drivers on their gate loads
* ------------------------------------------------------------------------------
.include blocks/line_drive.inc
.include blocks/line_loads.inc

* ------------------------------------------------------------------------------
* Bench pieces
* ------------------------------------------------------------------------------
* capacitor of n units, one kit MIM cell of that area
.subckt unitcap a b n=1
xc a b cap_cmim w=5u l={5u*n}
.ends

* switch on a DC gate
.subckt onsw a b on vss w=2u
xm a on b vss sg13_lv_nmos w={w} l=0.13u ng={max(1,floor(w/3u))}
.ends

* DC path of a floating node
.subckt dcpath a ref
r a ref 1g
.ends

* Tian injection: driving node x, loaded node y; sign +1 or -1 for the n side
.subckt inject x y sign=1
vt x y dc 0 ac {sign*ivinj}
it 0 x dc 0 ac {sign*iiinj}
.ends

* sampling load: n units through a switch of width w to a bottom plate on vicm
.subckt tapload t vicm on vss n=1 w=4u
xs t a on vss onsw w={w}
xc a b unitcap n={n}
xb b vicm on vss onsw w=4u
.ends


* ------------------------------------------------------------------------------
* Opamp copies with the CMFB node split
* ------------------------------------------------------------------------------
* Each copy holds its cell's devices with the tail-half gate brought out as cmg
* and the CMFB sense node as cmfb; tests/test_stability_copies.py checks that,
* joined again, the copy is the cell. The common-mode loop breaks between them.
.subckt zp_ota_probe vdd vss inp inn outp outn vocm vbn vbc vbp ph1 ph2 ph1b cmfb cmg k=4
XM1 x1 inp tail vss sg13_lv_nmos w={16u*k} l=0.13u ng={2*k} m=1
XM2 x2 inn tail vss sg13_lv_nmos w={16u*k} l=0.13u ng={2*k} m=1
XM3 outn vbc x1 vss sg13_lv_nmos w={32u*k} l=0.5u ng={4*k} m=1
XM4 outp vbc x2 vss sg13_lv_nmos w={32u*k} l=0.5u ng={4*k} m=1
XM5 outn vbp vdd vdd sg13_lv_pmos w={90u*k} l=2u ng={9*k} m=1
XM6 outp vbp vdd vdd sg13_lv_pmos w={90u*k} l=2u ng={9*k} m=1
XM7 tail vbn vss vss sg13_lv_nmos w={100u*k} l=0.5u ng={10*k} m=1
XM8 tail cmg vss vss sg13_lv_nmos w={20u*k} l=0.5u ng={2*k} m=1
XM9 sp ph1b vocm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM10 bp ph1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM11 sp ph2 outp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM12 sp ph1 outp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM13 bp ph2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM14 sn ph1b vocm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM15 bn ph1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM16 sn ph2 outn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM17 sn ph1 outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM18 bn ph2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 outp cmfb cap_cmim w={5.8u*sqrt(k)} l={5.8u*sqrt(k)} m=1
XC2 outn cmfb cap_cmim w={5.8u*sqrt(k)} l={5.8u*sqrt(k)} m=1
XC3 sp bp cap_cmim w={2.9u*sqrt(k)} l={2.9u*sqrt(k)} m=1
XC4 sn bn cap_cmim w={2.9u*sqrt(k)} l={2.9u*sqrt(k)} m=1
.ends

.subckt zp_ota_acc_probe vdd vss inp inn outp outn vocm vbn vbc vbp ph1 ph2 cmfb cmg
XM1 x1 inp tail vss sg13_lv_nmos w=320u l=0.13u ng=40 m=1
XM2 x2 inn tail vss sg13_lv_nmos w=320u l=0.13u ng=40 m=1
XM3 outn vbc x1 vss sg13_lv_nmos w=640u l=0.5u ng=80 m=1
XM4 outp vbc x2 vss sg13_lv_nmos w=640u l=0.5u ng=80 m=1
XM5 outn vbp vdd vdd sg13_lv_pmos w=1800u l=2u ng=180 m=1
XM6 outp vbp vdd vdd sg13_lv_pmos w=1800u l=2u ng=180 m=1
XM7 tail vbn vss vss sg13_lv_nmos w=2000u l=0.5u ng=200 m=1
XM8 tail cmg vss vss sg13_lv_nmos w=400u l=0.5u ng=40 m=1
XM9 sp ph1 vocm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM10 sp ph2 vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM11 sp ph2 outp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM12 sp ph1 outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM13 sn ph1 vocm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM14 sn ph2 vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM15 sn ph2 outn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM16 sn ph1 outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM17 bp ph1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM18 bp ph2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM19 bn ph1 vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM20 bn ph2 cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 outp cmfb cap_cmim w=12u l=12u m=1
XC2 outn cmfb cap_cmim w=12u l=12u m=1
XC3 sp bp cap_cmim w=12u l=12u m=1
XC4 sn bn cap_cmim w=12u l=12u m=1
.ends

* DC servo of a split CMFB node: output common mode to vocm, open above a few Hz
.subckt servo cmfb outp outn vocm vbn
bs s 0 v = v(vbn) + 200*((v(outp) + v(outn))/2 - v(vocm))
r s cmfb 10g
.ends

* ------------------------------------------------------------------------------
* Networks of the summer and delay stages, set A, both sides
* ------------------------------------------------------------------------------
* predict: P_F closes the loop, the predict inputs hang on the shorted top plates
.subckt net_sd_predict yp yn vgp vgn vicm on vss
xfp   yp fp on vss onsw w=8u
xfn   yn fn on vss onsw w=8u
xcfp  fp ymp unitcap n=10
xcfn  fn ymn unitcap n=10
xpfp  fp zp unitcap n=10
xpfn  fn zn unitcap n=10
xtop  tp tn on vss onsw w=14u
xcip  tp ymp unitcap n=19.36
xcin  tn ymn unitcap n=19.36
xpip  tp zp unitcap n=19.36
xpin  tn zn unitcap n=19.36
xzp   zp gp on vss onsw w=4u
xzn   zn gn on vss onsw w=4u
xgp   gp vgp on vss onsw w=3u
xgn   gn vgn on vss onsw w=3u
xcep  ep vgp unitcap n=16
xcen  en vgn unitcap n=16
xep   ep vicm on vss onsw w=2u
xen   en vicm on vss onsw w=2u
xd1   ymp vicm dcpath
xd2   ymn vicm dcpath
xd3   vgp vicm dcpath
xd4   vgn vicm dcpath
xd5   tp vicm dcpath
xd6   tn vicm dcpath
.ends

* correct: C_F through C_e, the main inputs on the shorted top plates
.subckt net_sd_correct yp yn vgp vgn vicm on vss
xfp   yp fp on vss onsw w=8u
xfn   yn fn on vss onsw w=8u
xcfp  fp ymp unitcap n=10
xcfn  fn ymn unitcap n=10
xpfp  fp zp unitcap n=10
xpfn  fn zn unitcap n=10
xtop  tp tn on vss onsw w=14u
xcip  tp ymp unitcap n=19.36
xcin  tn ymn unitcap n=19.36
xpip  tp zp unitcap n=19.36
xpin  tn zn unitcap n=19.36
xyp   ymp ep on vss onsw w=8u
xyn   ymn en on vss onsw w=8u
xcep  ep vgp unitcap n=16
xcen  en vgn unitcap n=16
xd1   zp vicm dcpath
xd2   zn vicm dcpath
xd3   vgp vicm dcpath
xd4   vgn vicm dcpath
xd5   tp vicm dcpath
xd6   tn vicm dcpath
xd7   ep vicm dcpath
xd8   en vicm dcpath
.ends

* delay stage predict: P_s flipped onto the opamp input, C_e to vicm
.subckt net_adb_predict yp yn vgp vgn vicm on vss
xap   yp ap on vss onsw w=6u
xan   yn an on vss onsw w=6u
xcsp  ap ymp unitcap n=10
xcsn  an ymn unitcap n=10
xcpp  ap zp unitcap n=10
xcpn  an zn unitcap n=10
xzp   zp gp on vss onsw w=2u
xzn   zn gn on vss onsw w=2u
xgp   gp vgp on vss onsw w=2u
xgn   gn vgn on vss onsw w=2u
xcep  ep vgp unitcap n=6
xcen  en vgn unitcap n=6
xep   ep vicm on vss onsw w=2u
xen   en vicm on vss onsw w=2u
xd1   ymp vicm dcpath
xd2   ymn vicm dcpath
xd3   vgp vicm dcpath
xd4   vgn vicm dcpath
.ends

* delay stage correct: C_s flipped onto the opamp input through C_e
.subckt net_adb_correct yp yn vgp vgn vicm on vss
xap   yp ap on vss onsw w=6u
xan   yn an on vss onsw w=6u
xcsp  ap ymp unitcap n=10
xcsn  an ymn unitcap n=10
xcpp  ap zp unitcap n=10
xcpn  an zn unitcap n=10
xyp   ymp ep on vss onsw w=4u
xyn   ymn en on vss onsw w=4u
xcep  ep vgp unitcap n=6
xcen  en vgn unitcap n=6
xd1   zp vicm dcpath
xd2   zn vicm dcpath
xd3   vgp vicm dcpath
xd4   vgn vicm dcpath
xd5   ep vicm dcpath
xd6   en vicm dcpath
.ends

* tap loads in phi2: next stage's sampling set, accumulator branches, summer a-tap
.subckt load_t1 tp tn vicm on vss
xnp   tp vicm on vss tapload n=20 w=6u
xnn   tn vicm on vss tapload n=20 w=6u
xbp   tp vicm on vss tapload n=79.3 w=20u
xbn   tn vicm on vss tapload n=79.3 w=20u
xap   tp vicm on vss tapload n=6.7 w=3u
xan   tn vicm on vss tapload n=6.7 w=3u
.ends

.subckt load_t2 tp tn vicm on vss
xnp   tp vicm on vss tapload n=20 w=6u
xnn   tn vicm on vss tapload n=20 w=6u
xbp   tp vicm on vss tapload n=60.4 w=16u
xbn   tn vicm on vss tapload n=60.4 w=16u
xap   tp vicm on vss tapload n=9 w=4u
xan   tn vicm on vss tapload n=9 w=4u
.ends

.subckt load_t3 tp tn vicm on vss
xnp   tp vicm on vss tapload n=20 w=6u
xnn   tn vicm on vss tapload n=20 w=6u
xbp   tp vicm on vss tapload n=16.6 w=6u
xbn   tn vicm on vss tapload n=16.6 w=6u
xap   tp vicm on vss tapload n=4.4 w=2u
xan   tn vicm on vss tapload n=4.4 w=2u
.ends

* ------------------------------------------------------------------------------
* Loops, broken at the opamp outputs xp and xn
* ------------------------------------------------------------------------------
* differential injection: +1 on the p side, -1 on the n side
.subckt loop_sd_predict vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp xp xn vocm vbn vbc vbp hi lo on cm cm zp_ota_probe k=16
vtp   xp yp dc 0 ac {ivinj}
vtn   xn yn dc 0 ac {-ivinj}
itp   0 xp dc 0 ac {iiinj}
itn   0 xn dc 0 ac {-iiinj}
xnet  yp yn gp gn vicm on vss net_sd_predict
xwp   xp vss cparasitic c=70f
xwn   xn vss cparasitic c=70f
xsrv  cm xp xn vocm vbn servo
.ends

.subckt loop_sd_correct vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp xp xn vocm vbn vbc vbp lo hi lo cm cm zp_ota_probe k=16
vtp   xp yp dc 0 ac {ivinj}
vtn   xn yn dc 0 ac {-ivinj}
itp   0 xp dc 0 ac {iiinj}
itn   0 xn dc 0 ac {-iiinj}
xnet  yp yn gp gn vicm on vss net_sd_correct
xload xp xn vicm on vss load_t1
xwp   xp vss cparasitic c=70f
xwn   xn vss cparasitic c=70f
xsrv  cm xp xn vocm vbn servo
.ends

.subckt loop_db2_predict vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp xp xn vocm vbn vbc vbp hi lo on cm cm zp_ota_probe k=8
vtp   xp yp dc 0 ac {ivinj}
vtn   xn yn dc 0 ac {-ivinj}
itp   0 xp dc 0 ac {iiinj}
itn   0 xn dc 0 ac {-iiinj}
xnet  yp yn gp gn vicm on vss net_adb_predict
xwp   xp vss cparasitic c=50f
xwn   xn vss cparasitic c=50f
xsrv  cm xp xn vocm vbn servo
.ends

.subckt loop_db2_correct vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp xp xn vocm vbn vbc vbp lo hi lo cm cm zp_ota_probe k=8
vtp   xp yp dc 0 ac {ivinj}
vtn   xn yn dc 0 ac {-ivinj}
itp   0 xp dc 0 ac {iiinj}
itn   0 xn dc 0 ac {-iiinj}
xnet  yp yn gp gn vicm on vss net_adb_correct
xload xp xn vicm on vss load_t2
xwp   xp vss cparasitic c=50f
xwn   xn vss cparasitic c=50f
xsrv  cm xp xn vocm vbn servo
.ends

.subckt loop_db3_predict vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp xp xn vocm vbn vbc vbp hi lo on cm cm zp_ota_probe k=4
vtp   xp yp dc 0 ac {ivinj}
vtn   xn yn dc 0 ac {-ivinj}
itp   0 xp dc 0 ac {iiinj}
itn   0 xn dc 0 ac {-iiinj}
xnet  yp yn gp gn vicm on vss net_adb_predict
xwp   xp vss cparasitic c=50f
xwn   xn vss cparasitic c=50f
xsrv  cm xp xn vocm vbn servo
.ends

.subckt loop_db3_correct vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp xp xn vocm vbn vbc vbp lo hi lo cm cm zp_ota_probe k=4
vtp   xp yp dc 0 ac {ivinj}
vtn   xn yn dc 0 ac {-ivinj}
itp   0 xp dc 0 ac {iiinj}
itn   0 xn dc 0 ac {-iiinj}
xnet  yp yn gp gn vicm on vss net_adb_correct
xload xp xn vicm on vss load_t3
xwp   xp vss cparasitic c=50f
xwn   xn vss cparasitic c=50f
xsrv  cm xp xn vocm vbn servo
.ends

* common-mode injection, in phase on both sides, correct state with its load
.subckt loop_cm_sd vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp op om vocm vbn vbc vbp lo hi lo xp yp zp_ota_probe k=16
vtp   xp yp dc 0 ac {ivinj}
itp   0 xp dc 0 ac {iiinj}
xnet  op om gp gn vicm on vss net_sd_correct
xload op om vicm on vss load_t1
xwp   op vss cparasitic c=70f
xwn   om vss cparasitic c=70f
xsrv  xp op om vocm vbn servo
.ends

.subckt loop_cm_db2 vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp op om vocm vbn vbc vbp lo hi lo xp yp zp_ota_probe k=8
vtp   xp yp dc 0 ac {ivinj}
itp   0 xp dc 0 ac {iiinj}
xnet  op om gp gn vicm on vss net_adb_correct
xload op om vicm on vss load_t2
xwp   op vss cparasitic c=50f
xwn   om vss cparasitic c=50f
xsrv  xp op om vocm vbn servo
.ends

.subckt loop_cm_db3 vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp op om vocm vbn vbc vbp lo hi lo xp yp zp_ota_probe k=4
vtp   xp yp dc 0 ac {ivinj}
itp   0 xp dc 0 ac {iiinj}
xnet  op om gp gn vicm on vss net_adb_correct
xload op om vicm on vss load_t3
xwp   op vss cparasitic c=50f
xwn   om vss cparasitic c=50f
xsrv  xp op om vocm vbn servo
.ends

* accumulator, branch 0: predict in c0 through its own capacitors, correct in c1
.subckt net_acc_predict yp yn vgp vgn vicm on vss
xfp   yp fp on vss onsw w=20u
xfn   yn fn on vss onsw w=20u
xcfp  fp bp unitcap n=30
xcfn  fn bn unitcap n=30
xtop  tp tn on vss onsw w=20u
xtap  tp bp unitcap n=55.7
xtan  tn bn unitcap n=55.7
xyp   bp sp on vss onsw w=12u
xyn   bn sn on vss onsw w=12u
xkp   sp vgp on vss onsw w=8u
xkn   sn vgn on vss onsw w=8u
xcep  ep vgp unitcap n=24
xcen  en vgn unitcap n=24
xep   ep vicm on vss onsw w=8u
xen   en vicm on vss onsw w=8u
xwb1  bp vss cparasitic c=15f
xwb2  bn vss cparasitic c=15f
xws1  sp vss cparasitic c=20f
xws2  sn vss cparasitic c=20f
xwg1  vgp vss cparasitic c=10f
xwg2  vgn vss cparasitic c=10f
xd1   vgp vicm dcpath
xd2   vgn vicm dcpath
xd3   tp vicm dcpath
xd4   tn vicm dcpath
.ends

.subckt net_acc_correct yp yn vgp vgn vicm on vss
xfp   yp fp on vss onsw w=20u
xfn   yn fn on vss onsw w=20u
xcfp  fp bp unitcap n=30
xcfn  fn bn unitcap n=30
xtop  tp tn on vss onsw w=20u
xtap  tp bp unitcap n=55.7
xtan  tn bn unitcap n=55.7
xyp   bp sp on vss onsw w=12u
xyn   bn sn on vss onsw w=12u
xkp   sp ep on vss onsw w=12u
xkn   sn en on vss onsw w=12u
xcep  ep vgp unitcap n=24
xcen  en vgn unitcap n=24
xwb1  bp vss cparasitic c=15f
xwb2  bn vss cparasitic c=15f
xws1  sp vss cparasitic c=20f
xws2  sn vss cparasitic c=20f
xwg1  vgp vss cparasitic c=10f
xwg2  vgn vss cparasitic c=10f
xd1   vgp vicm dcpath
xd2   vgn vicm dcpath
xd3   tp vicm dcpath
xd4   tn vicm dcpath
xd5   sp vicm dcpath
xd6   sn vicm dcpath
.ends

* output pins in the correct slot: kc switch into 1 pF
.subckt load_pins xp xn on vss
xsp   xp pp on vss onsw w=30u
xsn   xn pn on vss onsw w=30u
cpp   pp 0 1p
cpn   pn 0 1p
xwp   pp vss cparasitic c=20f
xwn   pn vss cparasitic c=20f
.ends

.subckt loop_acc_predict vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp xp xn vocm vbn vbc vbp hi lo cm cm zp_ota_acc_probe
vtp   xp yp dc 0 ac {ivinj}
vtn   xn yn dc 0 ac {-ivinj}
itp   0 xp dc 0 ac {iiinj}
itn   0 xn dc 0 ac {-iiinj}
xnet  yp yn gp gn vicm on vss net_acc_predict
xwp   xp vss cparasitic c=30f
xwn   xn vss cparasitic c=30f
xsrv  cm xp xn vocm vbn servo
.ends

.subckt loop_acc_correct vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp xp xn vocm vbn vbc vbp hi lo cm cm zp_ota_acc_probe
vtp   xp yp dc 0 ac {ivinj}
vtn   xn yn dc 0 ac {-ivinj}
itp   0 xp dc 0 ac {iiinj}
itn   0 xn dc 0 ac {-iiinj}
xnet  yp yn gp gn vicm on vss net_acc_correct
xload xp xn on vss load_pins
xwp   xp vss cparasitic c=30f
xwn   xn vss cparasitic c=30f
xsrv  cm xp xn vocm vbn servo
.ends

* common-mode loop of the accumulator opamp, broken between its CMFB sense node and the tail-half gate
.subckt loop_cm_acc vdd vss vbn vbc vbp vocm vicm on hi lo
xop   vdd vss gn gp op om vocm vbn vbc vbp hi lo xp yp zp_ota_acc_probe
vtp   xp yp dc 0 ac {ivinj}
itp   0 xp dc 0 ac {iiinj}
xnet  op om gp gn vicm on vss net_acc_correct
xload op om on vss load_pins
xwp   op vss cparasitic c=30f
xwn   om vss cparasitic c=30f
xsrv  xp op om vocm vbn servo
.ends

* ------------------------------------------------------------------------------
* Loop instances
* ------------------------------------------------------------------------------
xsd_predict   vdd vss vbn vbc vbp vocm vicm on hi lo loop_sd_predict
xsd_correct   vdd vss vbn vbc vbp vocm vicm on hi lo loop_sd_correct
xdb2_predict vdd vss vbn vbc vbp vocm vicm on hi lo loop_db2_predict
xdb2_correct vdd vss vbn vbc vbp vocm vicm on hi lo loop_db2_correct
xdb3_predict vdd vss vbn vbc vbp vocm vicm on hi lo loop_db3_predict
xdb3_correct vdd vss vbn vbc vbp vocm vicm on hi lo loop_db3_correct
xcm_sd        vdd vss vbn vbc vbp vocm vicm on hi lo loop_cm_sd
xcm_db2      vdd vss vbn vbc vbp vocm vicm on hi lo loop_cm_db2
xcm_db3      vdd vss vbn vbc vbp vocm vicm on hi lo loop_cm_db3
xacc_predict  vdd vss vbn vbc vbp vocm vicm on hi lo loop_acc_predict
xacc_correct  vdd vss vbn vbc vbp vocm vicm on hi lo loop_acc_correct
xcm_acc       vdd vss vbn vbc vbp vocm vicm on hi lo loop_cm_acc

.control
set wr_singlescale
set wr_vecnames

* line levels while running: the least level over each high window, from
* 1.5 ns after the drive falls to 0.3 ns before it rises
save vboost p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc
tran 0.1n $&tstop 0 0.2n
meas tran vboost_v avg v(vboost) from=$&trec to=$&tstop
compose first values 0 0 6 3 9 3 9 3 3 4 4 0 2 4 10 0 0 1
compose width values 3 3 3 3 3 3 3 3 3 2 2 2 2 2 2 1 1 1
compose every values 6 12 12 12 12 12 12 6 6 6 6 6 6 12 12 2 2 2
compose late  values 1 0 0 0 0 1 1 0 1 0 1 0 0 0 0 0 1 0
let level_min = 9
let level_max = 0
let index = 0
foreach line p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc
  let inside = 0*time
  let start = tlines + first[index]*tclk
  let stop = start + width[index]*tclk + normal - late[index]*(normal - advanced)
  while stop < tstop
    if start > trec
      let inside = inside + (time ge start + rise + 1.5n) * (time le stop - 0.3n)
    end
    let start = start + every[index]*tclk
    let stop = stop + every[index]*tclk
  end
  let low = vecmin(v($line)*inside + 9*(1 - inside))
  let high = vecmax(v($line)*inside)
  echo line_{$line}_v = $&low
  let level_min = min(level_min, low)
  let level_max = max(level_max, high)
  let index = index + 1
end
if level_min > 2
  echo Error: a line has no high window in the record
end
echo line_level_min_v = $&level_min
echo line_level_max_v = $&level_max
alter von dc = $&level_min
destroy all
delete all
set loops = ( sd_predict sd_correct db2_predict db2_correct db3_predict db3_correct acc_predict acc_correct )
set splitloops = ( cm_sd cm_db2 cm_db3 cm_acc )

* operating point: every output common mode within 20 mV of vocm
op
let worst_cm = 0
let worst_shift = 0
foreach loop $loops
  let cm = (v(x{$loop}.xp) + v(x{$loop}.xn))/2 - v(vocm)
  if abs(cm) > abs(worst_cm)
    let worst_cm = cm
  end
end
foreach loop $splitloops
  let cm = (v(x{$loop}.op) + v(x{$loop}.om))/2 - v(vocm)
  if abs(cm) > abs(worst_cm)
    let worst_cm = cm
  end
  let shift = v(x{$loop}.xp) - v(vbn)
  if abs(shift) > abs(worst_shift)
    let worst_shift = shift
  end
end
foreach loop $loops
  let shift = v(x{$loop}.cm) - v(vbn)
  if abs(shift) > abs(worst_shift)
    let worst_shift = shift
  end
end
let cmfb_shift_mv = 1000*worst_shift
echo cmfb_shift_mv = $&cmfb_shift_mv
let worst_cm_mv = 1000*worst_cm
echo op_cm_err_mv = $&worst_cm_mv
let vicm_v = v(vicm)
echo vicm_v = $&vicm_v
if abs(worst_cm) > 0.02
  echo Error: an opamp output common mode is more than 20 mV from vocm at the operating point
end

* voltage injection, then current injection
set second = 0
foreach run v i
  if $second > 0
    alterparam ivinj=0
    alterparam iiinj=1
    reset
  end
  set second = 1
  ac dec 20 10k 20g
  foreach loop $loops
    let vx = (v(x{$loop}.xp) - v(x{$loop}.xn))/2
    let ix = (i(v.x{$loop}.vtp) - i(v.x{$loop}.vtn))/2
    let vg = v(x{$loop}.gp) - v(x{$loop}.gn)
    let vy = v(x{$loop}.yp) - v(x{$loop}.yn)
    let vx_re = real(vx)
    let vx_im = imag(vx)
    let ix_re = real(ix)
    let ix_im = imag(ix)
    let vg_re = real(vg)
    let vg_im = imag(vg)
    let vy_re = real(vy)
    let vy_im = imag(vy)
    wrdata {$loop}_{$run}.txt vx_re vx_im ix_re ix_im vg_re vg_im vy_re vy_im
  end
  foreach loop $splitloops
    let vx = v(x{$loop}.xp)
    let ix = i(v.x{$loop}.vtp)
    let vx_re = real(vx)
    let vx_im = imag(vx)
    let ix_re = real(ix)
    let ix_im = imag(ix)
    let vg_re = real(v(x{$loop}.yp))
    let vg_im = imag(v(x{$loop}.yp))
    let vy_re = vx_re
    let vy_im = vx_im
    wrdata {$loop}_{$run}.txt vx_re vx_im ix_re ix_im vg_re vg_im vy_re vy_im
  end
end
.endc

.end
