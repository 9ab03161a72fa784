v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 60 -30 40 -30 {}
L 4 60 -10 40 -10 {}
L 4 60 10 40 10 {}
L 4 60 30 40 30 {}
L 4 -10 -70 -10 -50 {}
L 4 0 70 0 50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ph1 dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ph2 dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=phi1 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=phi1b dir=out}
B 5 57.5 7.5 62.5 12.5 {name=phi2 dir=out}
B 5 57.5 27.5 62.5 32.5 {name=phi2b dir=out}
B 5 -12.5 -72.5 -7.5 -67.5 {name=avdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -35 35 0 0 0.2 0.2 {}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {ph1} -36 -37 0 0 0.15 0.15 {}
T {ph2} -36 -17 0 0 0.15 0.15 {}
T {phi1} 36 -37 0 1 0.15 0.15 {}
T {phi1b} 36 -17 0 1 0.15 0.15 {}
T {phi2} 36 3 0 1 0.15 0.15 {}
T {phi2b} 36 23 0 1 0.15 0.15 {}
T {avdd} -18 -48 0 0 0.15 0.15 {}
T {vss} -8 38 0 0 0.15 0.15 {}
