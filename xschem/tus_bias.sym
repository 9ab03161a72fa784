v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ib1 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=ib2 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=ib3 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=ibd dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=avdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 85 -65 0 0 0.2 0.2 {}
T {ib1} 75 -37 0 1 0.15 0.15 {}
T {ib2} 75 -17 0 1 0.15 0.15 {}
T {ib3} 75 3 0 1 0.15 0.15 {}
T {ibd} 75 23 0 1 0.15 0.15 {}
T {avdd} -8 -48 0 0 0.15 0.15 {}
T {vss} -8 35 0 0 0.15 0.15 {}
