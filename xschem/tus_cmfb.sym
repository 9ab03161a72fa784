v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 100 {}
L 4 70 100 -70 100 {}
L 4 -70 100 -70 -100 {}
L 4 -90 -70 -70 -70 {}
T {outp} -65 -77 0 0 0.15 0.15 {}
L 4 -90 -50 -70 -50 {}
T {outn} -65 -57 0 0 0.15 0.15 {}
L 4 -90 -30 -70 -30 {}
T {vcm} -65 -37 0 0 0.15 0.15 {}
L 4 -90 -10 -70 -10 {}
T {vbref} -65 -17 0 0 0.15 0.15 {}
L 4 -90 10 -70 10 {}
T {phi1} -65 3 0 0 0.15 0.15 {}
L 4 -90 30 -70 30 {}
T {phi1b} -65 23 0 0 0.15 0.15 {}
L 4 -90 50 -70 50 {}
T {phi2} -65 43 0 0 0.15 0.15 {}
L 4 -90 70 -70 70 {}
T {phi2b} -65 63 0 0 0.15 0.15 {}
L 4 70 -70 90 -70 {}
T {cmfb} 65 -77 0 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
T {avdd} 3 -97 0 0 0.15 0.15 {}
L 4 0 100 0 120 {}
T {vss} 3 85 0 0 0.15 0.15 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=outp dir=in}
B 5 -92.5 -52.5 -87.5 -47.5 {name=outn dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vcm dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vbref dir=in}
B 5 87.5 -72.5 92.5 -67.5 {name=cmfb dir=out}
B 5 -92.5 7.5 -87.5 12.5 {name=phi1 dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=phi1b dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=phi2 dir=in}
B 5 -92.5 67.5 -87.5 72.5 {name=phi2b dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=avdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -40 -8 0 0 0.25 0.25 {}
T {@name} 75 -115 0 0 0.2 0.2 {}
