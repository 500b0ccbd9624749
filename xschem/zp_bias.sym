v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 7 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 7 -100 -20 -80 -20 {}
T {vss} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 7 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=out}
L 7 -100 20 -80 20 {}
T {vbn} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbc dir=out}
L 7 -100 40 -80 40 {}
T {vbc} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=out}
L 7 100 -40 80 -40 {}
T {vbp} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vocm dir=out}
L 7 100 -20 80 -20 {}
T {vocm} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vicm dir=out}
L 7 100 0 80 0 {}
T {vicm} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=bias_ok dir=out}
L 7 100 20 80 20 {}
T {bias_ok} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 64 0 0 0.2 0.2 {}
