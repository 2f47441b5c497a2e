v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 205 0 0 0.25 0.25 {hcenter=true}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=inout}
L 4 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=inout}
L 4 -100 80 -80 80 {}
T {outp} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=outp dir=inout}
L 4 -100 100 -80 100 {}
T {outn} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=outn dir=inout}
L 4 -100 120 -80 120 {}
T {vbn} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbn dir=inout}
L 4 -100 140 -80 140 {}
T {vbp} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vbp dir=inout}
L 4 -100 160 -80 160 {}
T {vcmfb} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vcmfb dir=inout}
L 4 80 0 100 0 {}
T {sn_p} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=sn_p dir=inout}
L 4 80 20 100 20 {}
T {sn_n} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=sn_n dir=inout}
L 4 80 40 100 40 {}
T {gn_p} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=gn_p dir=inout}
L 4 80 60 100 60 {}
T {gn_n} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=gn_n dir=inout}
L 4 80 80 100 80 {}
T {sp_p} 75 74 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=sp_p dir=inout}
L 4 80 100 100 100 {}
T {sp_n} 75 94 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=sp_n dir=inout}
L 4 80 120 100 120 {}
T {gp_p} 75 114 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=gp_p dir=inout}
L 4 80 140 100 140 {}
T {gp_n} 75 134 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=gp_n dir=inout}
