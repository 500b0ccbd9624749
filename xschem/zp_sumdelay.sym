v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {============================================================} -100 -110 0 0 0.15 0.15 {layer=8}
T {zp_sumdelay.sym  P-CDS summer and first delay} -100 -95 0 0 0.15 0.15 {layer=8}
T {============================================================} -100 -80 0 0 0.15 0.15 {layer=8}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=xp dir=in}
L 4 -120 40 -100 40 {}
T {xp} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=xn dir=in}
L 4 -120 60 -100 60 {}
T {xn} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t1p dir=out}
L 4 -120 80 -100 80 {}
T {t1p} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t1n dir=out}
L 4 -120 100 -100 100 {}
T {t1n} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=t2p dir=in}
L 4 -120 120 -100 120 {}
T {t2p} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=t2n dir=in}
L 4 -120 140 -100 140 {}
T {t2n} -95 135 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=t3p dir=in}
L 4 -120 160 -100 160 {}
T {t3p} -95 155 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=t3n dir=in}
L 4 -120 180 -100 180 {}
T {t3n} -95 175 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=t4p dir=in}
L 4 -120 200 -100 200 {}
T {t4p} -95 195 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=t4n dir=in}
L 4 -120 220 -100 220 {}
T {t4n} -95 215 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=vocm dir=in}
L 4 -120 240 -100 240 {}
T {vocm} -95 235 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=vicm dir=in}
L 4 -120 260 -100 260 {}
T {vicm} -95 255 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=vbn dir=in}
L 4 -120 280 -100 280 {}
T {vbn} -95 275 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=vbc dir=in}
L 4 -120 300 -100 300 {}
T {vbc} -95 295 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=vbp dir=in}
L 4 -120 320 -100 320 {}
T {vbp} -95 315 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=p1 dir=in}
L 4 -120 340 -100 340 {}
T {p1} -95 335 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=p2 dir=in}
L 4 -120 360 -100 360 {}
T {p2} -95 355 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=p1a dir=in}
L 4 -120 380 -100 380 {}
T {p1a} -95 375 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=e1 dir=in}
L 4 -120 400 -100 400 {}
T {e1} -95 395 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=o1 dir=in}
L 4 -120 420 -100 420 {}
T {o1} -95 415 0 0 0.15 0.15 {}
B 5 -122.5 437.5 -117.5 442.5 {name=e2 dir=in}
L 4 -120 440 -100 440 {}
T {e2} -95 435 0 0 0.15 0.15 {}
B 5 -122.5 457.5 -117.5 462.5 {name=o2 dir=in}
L 4 -120 460 -100 460 {}
T {o2} -95 455 0 0 0.15 0.15 {}
B 5 -122.5 477.5 -117.5 482.5 {name=e2a dir=in}
L 4 -120 480 -100 480 {}
T {e2a} -95 475 0 0 0.15 0.15 {}
B 5 -122.5 497.5 -117.5 502.5 {name=o2a dir=in}
L 4 -120 500 -100 500 {}
T {o2a} -95 495 0 0 0.15 0.15 {}
B 5 -122.5 517.5 -117.5 522.5 {name=rst dir=in}
L 4 -120 520 -100 520 {}
T {rst} -95 515 0 0 0.15 0.15 {}
B 5 -122.5 537.5 -117.5 542.5 {name=rst_b dir=in}
L 4 -120 540 -100 540 {}
T {rst_b} -95 535 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.2 0.2 {}
T {@name} -60 565 0 0 0.2 0.2 {}
