v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname k=@k"
template="name=x1 k=4"
}
V {}
S {}
E {}
T {============================================================} -100 -110 0 0 0.15 0.15 {layer=8}
T {zp_adb.sym  P-CDS flip-around delay stage} -100 -95 0 0 0.15 0.15 {layer=8}
T {============================================================} -100 -80 0 0 0.15 0.15 {layer=8}
P 4 5 -100 -20 100 -20 100 420 -100 420 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inp dir=in}
L 4 -120 40 -100 40 {}
T {inp} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=inn dir=in}
L 4 -120 60 -100 60 {}
T {inn} -95 55 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=outp dir=out}
L 4 100 40 120 40 {}
T {outp} 95 35 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=outn dir=out}
L 4 100 60 120 60 {}
T {outn} 95 55 0 1 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vocm dir=in}
L 4 -120 100 -100 100 {}
T {vocm} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vicm dir=in}
L 4 -120 120 -100 120 {}
T {vicm} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vbn dir=in}
L 4 -120 140 -100 140 {}
T {vbn} -95 135 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vbc dir=in}
L 4 -120 160 -100 160 {}
T {vbc} -95 155 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=vbp dir=in}
L 4 -120 180 -100 180 {}
T {vbp} -95 175 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=p1 dir=in}
L 4 -120 220 -100 220 {}
T {p1} -95 215 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=p2 dir=in}
L 4 -120 240 -100 240 {}
T {p2} -95 235 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=p1a dir=in}
L 4 -120 260 -100 260 {}
T {p1a} -95 255 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=e1 dir=in}
L 4 -120 280 -100 280 {}
T {e1} -95 275 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=o1 dir=in}
L 4 -120 300 -100 300 {}
T {o1} -95 295 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=e2 dir=in}
L 4 -120 320 -100 320 {}
T {e2} -95 315 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=o2 dir=in}
L 4 -120 340 -100 340 {}
T {o2} -95 335 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=e2a dir=in}
L 4 -120 360 -100 360 {}
T {e2a} -95 355 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=o2a dir=in}
L 4 -120 380 -100 380 {}
T {o2a} -95 375 0 0 0.15 0.15 {}
B 5 117.5 357.5 122.5 362.5 {name=rst dir=in}
L 4 100 360 120 360 {}
T {rst} 95 355 0 1 0.15 0.15 {}
B 5 117.5 377.5 122.5 382.5 {name=rst_b dir=in}
L 4 100 380 120 380 {}
T {rst_b} 95 375 0 1 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.2 0.2 {}
T {@name} -60 425 0 0 0.2 0.2 {}
T {k=@k} 20 425 0 0 0.2 0.2 {}
