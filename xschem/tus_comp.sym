v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 60 -40 40 -40 {}
L 4 -10 -80 -10 -60 {}
L 4 0 80 0 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=swap dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=swapb dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=clk dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=q dir=out}
B 5 -12.5 -82.5 -7.5 -77.5 {name=avdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -35 45 0 0 0.2 0.2 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
T {inp} -36 -47 0 0 0.15 0.15 {}
T {inn} -36 -27 0 0 0.15 0.15 {}
T {swap} -36 -7 0 0 0.15 0.15 {}
T {swapb} -36 13 0 0 0.15 0.15 {}
T {clk} -36 33 0 0 0.15 0.15 {}
T {q} 36 -47 0 1 0.15 0.15 {}
T {avdd} -18 -58 0 0 0.15 0.15 {}
T {vss} -8 48 0 0 0.15 0.15 {}
