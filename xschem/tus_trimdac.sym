v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=trimh5 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=trimh4 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=trimh3 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=trimh2 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trimh1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trimh0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=trimhb5 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=trimhb4 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=trimhb3 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=trimhb2 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=trimhb1 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=trimhb0 dir=in}
B 5 97.5 -112.5 102.5 -107.5 {name=iop dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=ion dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=vcm dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=ib dir=inout}
B 5 -2.5 -152.5 2.5 -147.5 {name=avdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 85 -145 0 0 0.2 0.2 {}
T {trimh5} -75 -117 0 0 0.15 0.15 {}
T {trimh4} -75 -97 0 0 0.15 0.15 {}
T {trimh3} -75 -77 0 0 0.15 0.15 {}
T {trimh2} -75 -57 0 0 0.15 0.15 {}
T {trimh1} -75 -37 0 0 0.15 0.15 {}
T {trimh0} -75 -17 0 0 0.15 0.15 {}
T {trimhb5} -75 3 0 0 0.15 0.15 {}
T {trimhb4} -75 23 0 0 0.15 0.15 {}
T {trimhb3} -75 43 0 0 0.15 0.15 {}
T {trimhb2} -75 63 0 0 0.15 0.15 {}
T {trimhb1} -75 83 0 0 0.15 0.15 {}
T {trimhb0} -75 103 0 0 0.15 0.15 {}
T {iop} 75 -117 0 1 0.15 0.15 {}
T {ion} 75 -97 0 1 0.15 0.15 {}
T {vcm} 75 -77 0 1 0.15 0.15 {}
T {ib} 75 -57 0 1 0.15 0.15 {}
T {avdd} -8 -128 0 0 0.15 0.15 {}
T {vss} -8 115 0 0 0.15 0.15 {}
