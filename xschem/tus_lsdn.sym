v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 50 30 -50 30 {}
L 4 -50 30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 70 -10 50 -10 {}
L 4 -20 -50 -20 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 50 0 30 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=a dir=in}
B 5 67.5 -12.5 72.5 -7.5 {name=y dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=dvdd dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=avdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -45 15 0 0 0.2 0.2 {}
T {@name} 55 -45 0 0 0.2 0.2 {}
T {a} -46 -17 0 0 0.15 0.15 {}
T {y} 46 -17 0 1 0.15 0.15 {}
T {dvdd} -28 -28 0 0 0.15 0.15 {}
T {avdd} -8 -28 0 0 0.15 0.15 {}
T {vss} -8 18 0 0 0.15 0.15 {}
