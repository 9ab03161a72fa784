v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {L = 0.6u: the kit rates hv gates at VGS <= 3.3 V from this length up;
ck swings 0 to avdd = 3.6 V at fast_hot (DR8).
W = 1u: R_on ~ 3 kOhm at mid-rail (vcm = 1.5 V) against <= 5 pF,
tau = 15 ns << 3.9 us half period; small for charge injection} 110 -75 0 0 0.20 0.20 {}
T {L = 0.5u: the same VGS rating (DR8).
W = 2u: twice the NMOS, evens out the mid-rail conductance} 110 55 0 0 0.20 0.20 {}
C {iopin.sym} -180 -60 0 0 {name=p1 lab=a}
C {iopin.sym} -180 -30 0 0 {name=p2 lab=b}
C {ipin.sym} -180 0 0 0 {name=p3 lab=ck}
C {ipin.sym} -180 30 0 0 {name=p4 lab=ckb}
C {iopin.sym} -180 60 0 0 {name=p5 lab=avdd}
C {iopin.sym} -180 90 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -40 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -70 0 1 {name=p7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -40 0 0 {name=p8 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 -10 0 1 {name=p9 sig_type=std_logic lab=b}
C {lab_pin.sym} 60 -40 0 1 {name=p10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 80 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 50 0 1 {name=p11 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 80 0 0 {name=p12 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 110 0 1 {name=p13 sig_type=std_logic lab=b}
C {lab_pin.sym} 60 80 0 1 {name=p14 sig_type=std_logic lab=avdd}
