v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {# ==================================================} -100 -110 0 0 0.15 0.15 {layer=8}
T {#  zp_acc.sym  time-shared output accumulator} -100 -95 0 0 0.15 0.15 {layer=8}
T {# ==================================================} -100 -80 0 0 0.15 0.15 {layer=8}
P 4 5 -100 -20 100 -20 100 780 -100 780 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pd dir=in}
L 4 -120 40 -100 40 {}
T {pd} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=xp dir=in}
L 4 -120 60 -100 60 {}
T {xp} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=xn dir=in}
L 4 -120 80 -100 80 {}
T {xn} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t1p dir=in}
L 4 -120 100 -100 100 {}
T {t1p} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=t1n dir=in}
L 4 -120 120 -100 120 {}
T {t1n} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=t2p dir=in}
L 4 -120 140 -100 140 {}
T {t2p} -95 135 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=t2n dir=in}
L 4 -120 160 -100 160 {}
T {t2n} -95 155 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=t3p dir=in}
L 4 -120 180 -100 180 {}
T {t3p} -95 175 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=t3n dir=in}
L 4 -120 200 -100 200 {}
T {t3n} -95 195 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=t4p dir=in}
L 4 -120 220 -100 220 {}
T {t4p} -95 215 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=t4n dir=in}
L 4 -120 240 -100 240 {}
T {t4n} -95 235 0 0 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=outp dir=out}
L 4 100 260 120 260 {}
T {outp} 95 255 0 1 0.15 0.15 {}
B 5 117.5 277.5 122.5 282.5 {name=outn dir=out}
L 4 100 280 120 280 {}
T {outn} 95 275 0 1 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=vocm dir=in}
L 4 -120 300 -100 300 {}
T {vocm} -95 295 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=vicm dir=in}
L 4 -120 320 -100 320 {}
T {vicm} -95 315 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=vbn dir=in}
L 4 -120 340 -100 340 {}
T {vbn} -95 335 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=vbc dir=in}
L 4 -120 360 -100 360 {}
T {vbc} -95 355 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=vbp dir=in}
L 4 -120 380 -100 380 {}
T {vbp} -95 375 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=p1 dir=in}
L 4 -120 400 -100 400 {}
T {p1} -95 395 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=p2 dir=in}
L 4 -120 420 -100 420 {}
T {p2} -95 415 0 0 0.15 0.15 {}
B 5 -122.5 437.5 -117.5 442.5 {name=s0 dir=in}
L 4 -120 440 -100 440 {}
T {s0} -95 435 0 0 0.15 0.15 {}
B 5 -122.5 457.5 -117.5 462.5 {name=s0a dir=in}
L 4 -120 460 -100 460 {}
T {s0a} -95 455 0 0 0.15 0.15 {}
B 5 -122.5 477.5 -117.5 482.5 {name=s1 dir=in}
L 4 -120 480 -100 480 {}
T {s1} -95 475 0 0 0.15 0.15 {}
B 5 -122.5 497.5 -117.5 502.5 {name=s1a dir=in}
L 4 -120 500 -100 500 {}
T {s1a} -95 495 0 0 0.15 0.15 {}
B 5 -122.5 517.5 -117.5 522.5 {name=e2 dir=in}
L 4 -120 520 -100 520 {}
T {e2} -95 515 0 0 0.15 0.15 {}
B 5 -122.5 537.5 -117.5 542.5 {name=o2 dir=in}
L 4 -120 540 -100 540 {}
T {o2} -95 535 0 0 0.15 0.15 {}
B 5 -122.5 557.5 -117.5 562.5 {name=e2a dir=in}
L 4 -120 560 -100 560 {}
T {e2a} -95 555 0 0 0.15 0.15 {}
B 5 -122.5 577.5 -117.5 582.5 {name=o2a dir=in}
L 4 -120 580 -100 580 {}
T {o2a} -95 575 0 0 0.15 0.15 {}
B 5 -122.5 597.5 -117.5 602.5 {name=d0 dir=in}
L 4 -120 600 -100 600 {}
T {d0} -95 595 0 0 0.15 0.15 {}
B 5 -122.5 617.5 -117.5 622.5 {name=d1 dir=in}
L 4 -120 620 -100 620 {}
T {d1} -95 615 0 0 0.15 0.15 {}
B 5 -122.5 637.5 -117.5 642.5 {name=d2e dir=in}
L 4 -120 640 -100 640 {}
T {d2e} -95 635 0 0 0.15 0.15 {}
B 5 -122.5 657.5 -117.5 662.5 {name=d2o dir=in}
L 4 -120 660 -100 660 {}
T {d2o} -95 655 0 0 0.15 0.15 {}
B 5 -122.5 677.5 -117.5 682.5 {name=kp dir=in}
L 4 -120 680 -100 680 {}
T {kp} -95 675 0 0 0.15 0.15 {}
B 5 -122.5 697.5 -117.5 702.5 {name=kpa dir=in}
L 4 -120 700 -100 700 {}
T {kpa} -95 695 0 0 0.15 0.15 {}
B 5 -122.5 717.5 -117.5 722.5 {name=kc dir=in}
L 4 -120 720 -100 720 {}
T {kc} -95 715 0 0 0.15 0.15 {}
B 5 -122.5 737.5 -117.5 742.5 {name=rst dir=in}
L 4 -120 740 -100 740 {}
T {rst} -95 735 0 0 0.15 0.15 {}
B 5 -122.5 757.5 -117.5 762.5 {name=rst_b dir=in}
L 4 -120 760 -100 760 {}
T {rst_b} -95 755 0 0 0.15 0.15 {}
T {@symname} -60 785 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
