v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {# ==================================================} -80 -130 0 0 0.15 0.15 {layer=8}
T {#  zp_ota_acc.sym  accumulator opamp} -80 -115 0 0 0.15 0.15 {layer=8}
T {# ==================================================} -80 -100 0 0 0.15 0.15 {layer=8}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
L 7 -100 -50 -80 -50 {}
T {vdd} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
L 7 -100 -30 -80 -30 {}
T {vss} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inp dir=in}
L 7 -100 -10 -80 -10 {}
T {inp} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=in}
L 7 -100 10 -80 10 {}
T {inn} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=outp dir=out}
L 7 -100 30 -80 30 {}
T {outp} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=outn dir=out}
L 7 -100 50 -80 50 {}
T {outn} -75 44 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vocm dir=in}
L 7 100 -50 80 -50 {}
T {vocm} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbn dir=in}
L 7 100 -30 80 -30 {}
T {vbn} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbc dir=in}
L 7 100 -10 80 -10 {}
T {vbc} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vbp dir=in}
L 7 100 10 80 10 {}
T {vbp} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=ph1 dir=in}
L 7 100 30 80 30 {}
T {ph1} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=ph2 dir=in}
L 7 100 50 80 50 {}
T {ph2} 75 44 0 1 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 74 0 0 0.2 0.2 {}
