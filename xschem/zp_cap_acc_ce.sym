v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {# ==================================================} -60 -90 0 0 0.15 0.15 {layer=8}
T {#  zp_cap_acc_ce.sym  --  zp_acc capacitor C_e} -60 -75 0 0 0.15 0.15 {layer=8}
T {# ==================================================} -60 -60 0 0 0.15 0.15 {layer=8}
L 4 0 -30 0 -5 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
L 4 0 5 0 30 {}
B 5 -2.5 27.5 2.5 32.5 {name=a dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=b dir=inout}
T {a} 5 18.75 0 0 0.15 0.15 {}
T {b} 5 -27.5 0 0 0.15 0.15 {}
T {@name} 15 -20 0 0 0.2 0.2 {}
T {@symname} 15 0 0 0 0.2 0.2 {}
T {24.000 u} 15 10 0 0 0.2 0.2 {}
