v {xschem version=3.4.8RC file_version=1.3}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 480 100 480 {}
L 4 -100 -20 -100 480 {}
L 4 100 -20 100 480 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
T {vdd} -95 -6 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
T {vss} -95 14 0 0 0.15 0.15 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
T {clk} -95 34 0 0 0.15 0.15 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pd dir=in}
T {pd} -95 54 0 0 0.15 0.15 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=bias_ok dir=in}
T {bias_ok} -95 74 0 0 0.15 0.15 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=dl_rst dir=in}
T {dl_rst} -95 94 0 0 0.15 0.15 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=p1 dir=out}
T {p1} 95 -6 0 1 0.15 0.15 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=p2 dir=out}
T {p2} 95 14 0 1 0.15 0.15 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=dac_clk dir=out}
T {dac_clk} 95 34 0 1 0.15 0.15 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=rst dir=out}
T {rst} 95 54 0 1 0.15 0.15 {}
L 7 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=rst_b dir=out}
T {rst_b} 95 74 0 1 0.15 0.15 {}
L 7 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=p1a_b dir=out}
T {p1a_b} 95 94 0 1 0.15 0.15 {}
L 7 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=e1_b dir=out}
T {e1_b} 95 114 0 1 0.15 0.15 {}
L 7 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=o1_b dir=out}
T {o1_b} 95 134 0 1 0.15 0.15 {}
L 7 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=e2_b dir=out}
T {e2_b} 95 154 0 1 0.15 0.15 {}
L 7 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=o2_b dir=out}
T {o2_b} 95 174 0 1 0.15 0.15 {}
L 7 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=e2a_b dir=out}
T {e2a_b} 95 194 0 1 0.15 0.15 {}
L 7 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=o2a_b dir=out}
T {o2a_b} 95 214 0 1 0.15 0.15 {}
L 7 100 240 120 240 {}
B 5 117.5 237.5 122.5 242.5 {name=p2_b dir=out}
T {p2_b} 95 234 0 1 0.15 0.15 {}
L 7 100 260 120 260 {}
B 5 117.5 257.5 122.5 262.5 {name=s0a_b dir=out}
T {s0a_b} 95 254 0 1 0.15 0.15 {}
L 7 100 280 120 280 {}
B 5 117.5 277.5 122.5 282.5 {name=s1_b dir=out}
T {s1_b} 95 274 0 1 0.15 0.15 {}
L 7 100 300 120 300 {}
B 5 117.5 297.5 122.5 302.5 {name=s1a_b dir=out}
T {s1a_b} 95 294 0 1 0.15 0.15 {}
L 7 100 320 120 320 {}
B 5 117.5 317.5 122.5 322.5 {name=d0_b dir=out}
T {d0_b} 95 314 0 1 0.15 0.15 {}
L 7 100 340 120 340 {}
B 5 117.5 337.5 122.5 342.5 {name=d1_b dir=out}
T {d1_b} 95 334 0 1 0.15 0.15 {}
L 7 100 360 120 360 {}
B 5 117.5 357.5 122.5 362.5 {name=d2o_b dir=out}
T {d2o_b} 95 354 0 1 0.15 0.15 {}
L 7 100 380 120 380 {}
B 5 117.5 377.5 122.5 382.5 {name=d2e_b dir=out}
T {d2e_b} 95 374 0 1 0.15 0.15 {}
L 7 100 400 120 400 {}
B 5 117.5 397.5 122.5 402.5 {name=kp_b dir=out}
T {kp_b} 95 394 0 1 0.15 0.15 {}
L 7 100 420 120 420 {}
B 5 117.5 417.5 122.5 422.5 {name=kpa_b dir=out}
T {kpa_b} 95 414 0 1 0.15 0.15 {}
L 7 100 440 120 440 {}
B 5 117.5 437.5 122.5 442.5 {name=kc_b dir=out}
T {kc_b} 95 434 0 1 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 485 0 0 0.2 0.2 {hcenter=true}
