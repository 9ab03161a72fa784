v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=b dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=ck dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=ckb dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=avdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {a} -35 -27 0 0 0.15 0.15 {}
T {b} 30 -27 0 0 0.15 0.15 {}
T {ck} -35 -7 0 0 0.15 0.15 {}
T {ckb} -35 13 0 0 0.15 0.15 {}
