v {xschem version=3.4.8RC file_version=1.3}
K {type=subcircuit
format="@name @pinlist @symname k=@k"
template="name=x1 k=1"
}
G {}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 80 100 80 {}
L 4 -100 -20 -100 80 {}
L 4 100 -20 100 80 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
T {vdd} -95 -6 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
T {vss} -95 14 0 0 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inb dir=in}
T {inb} -95 34 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vboost dir=in}
T {vboost} -95 54 0 0 0.15 0.15 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
T {out} 95 -6 0 1 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
