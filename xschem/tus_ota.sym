v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
L 4 -90 -50 -70 -50 {}
T {inp} -65 -57 0 0 0.15 0.15 {}
L 4 -90 -30 -70 -30 {}
T {inn} -65 -37 0 0 0.15 0.15 {}
L 4 -90 -10 -70 -10 {}
T {cmfb} -65 -17 0 0 0.15 0.15 {}
L 4 -90 10 -70 10 {}
T {trp} -65 3 0 0 0.15 0.15 {}
L 4 -90 30 -70 30 {}
T {trn} -65 23 0 0 0.15 0.15 {}
L 4 -90 50 -70 50 {}
T {ib} -65 43 0 0 0.15 0.15 {}
L 4 70 -50 90 -50 {}
T {outp} 65 -57 0 1 0.15 0.15 {}
L 4 70 -30 90 -30 {}
T {outn} 65 -37 0 1 0.15 0.15 {}
L 4 70 -10 90 -10 {}
T {vbref} 65 -17 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
T {avdd} 3 -77 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
T {vss} 3 65 0 0 0.15 0.15 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=inp dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=inn dir=in}
B 5 87.5 -52.5 92.5 -47.5 {name=outp dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=outn dir=out}
B 5 -92.5 -12.5 -87.5 -7.5 {name=cmfb dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=vbref dir=out}
B 5 -92.5 7.5 -87.5 12.5 {name=trp dir=inout}
B 5 -92.5 27.5 -87.5 32.5 {name=trn dir=inout}
B 5 -92.5 47.5 -87.5 52.5 {name=ib dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=avdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} 75 -95 0 0 0.2 0.2 {}
